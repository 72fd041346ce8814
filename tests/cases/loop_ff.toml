# ff loop at N = 32: bands and pump current scaled from the ff fit run (runs/fit-ff.log, schematic),
# MIM caps -11%, resistors scaled so that Icp*R2 stays at its tt value
# C2 and C3 as the loop loads them (pump output, ring tuning input), R3 from the filter, in the fit run
n = 32                      # divider ratio
fref = 25000000.0           # reference, Hz
icp = 2.4914e-05            # up current at pump code 12, A
mismatch = 0.0              # (Idn - Iup) / Iup at the lock point
leak = 0.0                  # current into vctrl with up and down off, A
r2 = 28097                  # ohm
c1 = 2.67e-11               # F
c2 = 2.490e-13              # F, with the pump's output
r3 = 3118                   # ohm, 0 for no third pole
c3 = 8.440e-13              # F, with the oscillator's tuning input
kvco = 300000000.0          # output frequency gain at the lock point, Hz/V
f0 = 800000000.0            # output frequency at vtune0, Hz
vtune0 = 0.825              # V
overlap = 3e-10             # both currents on at the end of a comparison, s
delay = 0.0                 # detector edge to pump current, s
trim_lsb = 8e-12            # duty trim step, s
duty0 = 0.536               # clk_out duty at trim code 16
cmp_offset = 0.0            # comparator offset, share of a period
vdd = 1.8                   # V
# MHz at vtune 0.45, 0.825 and 1.20 V, band 0 fastest
bands = [
  [1208.5, 1358.7, 1520.4],
  [1060.6, 1196.0, 1342.6],
  [923.8, 1045.8, 1178.4],
  [827.8, 939.6, 1061.7],
  [727.3, 827.6, 937.7],
  [665.0, 757.9, 860.0],
  [606.0, 691.5, 785.9],
  [561.5, 641.5, 729.8],
  [503.8, 576.0, 655.9],
  [472.8, 540.8, 616.2],
  [441.9, 505.8, 576.8],
  [417.6, 478.2, 545.6],
  [389.7, 446.6, 509.9],
  [370.6, 424.8, 485.2],
  [351.3, 402.8, 460.3],
  [335.6, 385.0, 440.0],
]
