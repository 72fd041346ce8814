# ss loop at N = 32: bands and pump current scaled from the ss fit run (runs/fit-ss.log, schematic),
# MIM caps +11%, resistors scaled so that Icp*R2 stays at its tt value
# C2 and C3 as the loop loads them (pump output, ring tuning input), R3 from the filter, in the fit run
n = 32                      # divider ratio
fref = 25000000.0           # reference, Hz
icp = 1.6191e-05            # up current at pump code 12, A
mismatch = 0.0              # (Idn - Iup) / Iup at the lock point
leak = 0.0                  # current into vctrl with up and down off, A
r2 = 43233                  # ohm
c1 = 3.33e-11               # F
c2 = 3.040e-13              # F, with the pump's output
r3 = 4798                   # ohm, 0 for no third pole
c3 = 8.120e-13              # F, with the oscillator's tuning input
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
  [693.0, 798.7, 883.8],
  [587.6, 681.0, 756.2],
  [495.9, 577.8, 644.7],
  [431.2, 504.6, 565.0],
  [376.7, 441.7, 496.0],
  [336.9, 395.9, 445.5],
  [302.7, 356.2, 401.6],
  [275.8, 325.1, 367.1],
  [251.6, 296.7, 335.5],
  [232.8, 274.7, 310.9],
  [215.8, 254.8, 288.6],
  [201.6, 238.2, 270.0],
  [188.7, 223.1, 253.0],
  [177.7, 210.2, 238.5],
  [167.6, 198.3, 225.1],
  [158.8, 188.0, 213.5],
]
