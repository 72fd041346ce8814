# nominal tt loop at N = 32, bands from the tt fit run (runs/fit-tt.log, schematic)
# C2 and C3 as the loop loads them (pump output, ring tuning input), R3 from the filter, in the fit run
n = 32                      # divider ratio
fref = 25000000.0           # reference, Hz
icp = 2e-05                 # up current at pump code 12, A
mismatch = 0.0              # (Idn - Iup) / Iup at the lock point
leak = 0.0                  # current into vctrl with up and down off, A
r2 = 35000.0                # ohm
c1 = 3e-11                  # F
c2 = 2.760e-13              # F, with the pump's output
r3 = 3884                   # ohm, 0 for no third pole
c3 = 8.540e-13              # F, with the oscillator's tuning input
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
  [914.1, 1043.3, 1168.4],
  [786.3, 901.2, 1013.3],
  [673.5, 775.5, 875.8],
  [593.8, 686.2, 777.5],
  [519.9, 602.2, 684.3],
  [469.7, 545.2, 620.7],
  [424.7, 493.6, 563.0],
  [390.0, 453.9, 518.3],
  [353.8, 412.2, 471.4],
  [329.4, 383.9, 439.4],
  [306.3, 357.3, 409.3],
  [287.6, 335.7, 384.8],
  [268.6, 313.7, 359.8],
  [254.1, 296.9, 340.6],
  [240.1, 280.6, 322.1],
  [228.4, 267.0, 306.6],
]
