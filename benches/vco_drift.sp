* alsring ring oscillator drift bench
.include spice/vco.spice
.include spice/d2s.spice
.param vt=0.915 b3=0 b2=0 b1=1 b0=0 kvco=0.361
.option method=trap

Vdd vdda 0 {vdd}

* vtune held fixed, band bits as static logic levels
Vtune tunesource 0 {vt}
Rtune tunesource vtune 300
Vband3 bandsource3 0 {b3*vdd}
Vband2 bandsource2 0 {b2*vdd}
Vband1 bandsource1 0 {b1*vdd}
Vband0 bandsource0 0 {b0*vdd}
Rband3 bandsource3 band3 50
Rband2 bandsource2 band2 50
Rband1 bandsource1 band1 50
Rband0 bandsource0 band0 50

Xvco vtune band3 band2 band1 band0 0 outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 vpreset vdda 0 vco

* a converter on every tap, as in the band sweep
Xd2s0 outp0 outn0 out0 vdda 0 d2s
Xd2s1 outp1 outn1 out1 vdda 0 d2s
Xd2s2 outp2 outn2 out2 vdda 0 d2s
Xd2s3 outp3 outn3 out3 vdda 0 d2s
Cout0 out0 0 10f
Cout1 out1 0 10f
Cout2 out2 0 10f
Cout3 out3 0 10f

* fitted Kvco/f at the lock point (1/V), read back in the control block
Vgain gain 0 {kvco}

* the loop's start, so the drift seen here is the one the loop sees
.ic v(outp0)={vdd} v(outn0)={vdd-0.8}

.save v(gain) v(outp3) v(outn3) v(xvco.tailbias) v(xvco.replica) v(xvco.copy)
+ v(xvco.plate0p0) v(xvco.plate1p0) v(xvco.plate3p0)

.control
* 50 steps a cycle at 800 MHz
let stop = 5u
let start = 50n
let tail = 1.5u
let span = 200
tran 5p $&stop 0 25p
let tapdiff = v(outp3) - v(outn3)

* windows of 200 rising edges from the first edge after 50 ns, as many as fit at the slowest period
meas tran early1 when tapdiff=0 rise=1 td=$&start
meas tran early2 when tapdiff=0 rise=2 td=$&start
let late = stop - 20n
meas tran late1 when tapdiff=0 rise=1 td=$&late
meas tran late2 when tapdiff=0 rise=2 td=$&late
let period = early2 - early1
if late2 - late1 > period
  let period = late2 - late1
end
let windows = floor((stop - early1 - 10 * period) / (span * period))
let edge = vector(windows + 1)
let freq = vector(windows)
let middle = vector(windows)
let tailbias = vector(windows)
let replica = vector(windows)
let copy = vector(windows)
let plateoff = vector(windows)
let plateon = vector(windows)
let plateoffbig = vector(windows)

let k = 0
let previous = 0
let ordered = 1
while k < windows + 1
  let rise = k * span + 1
  let found = -1
  meas tran found when tapdiff=0 rise=$&rise td=$&start
  if found le previous
    let ordered = 0
  end
  let edge[k] = found
  let previous = found
  let k = k + 1
end
if ordered eq 0
  echo "drift bench: window edges out of order"
  quit 1
end

* frequency and bias levels in each window, sums for the fit over the last 1.5 us
let k = 0
let count = 0
let sumt = 0
let sumf = 0
let sumtt = 0
let sumtf = 0
while k < windows
  let a = edge[k]
  let b = edge[k + 1]
  let freq[k] = span / (b - a) / 1e6
  let middle[k] = (a + b) / 2
  meas tran level avg v(xvco.tailbias) from=$&a to=$&b
  let tailbias[k] = level
  meas tran level avg v(xvco.replica) from=$&a to=$&b
  let replica[k] = level
  meas tran level avg v(xvco.copy) from=$&a to=$&b
  let copy[k] = level
  meas tran level avg v(xvco.plate0p0) from=$&a to=$&b
  let plateoff[k] = level
  meas tran level avg v(xvco.plate3p0) from=$&a to=$&b
  let plateoffbig[k] = level
  meas tran level avg v(xvco.plate1p0) from=$&a to=$&b
  let plateon[k] = level
  if a ge stop - tail
    let tus = middle[k] * 1e6
    let fk = freq[k]
    let count = count + 1
    let sumt = sumt + tus
    let sumf = sumf + fk
    let sumtt = sumtt + tus * tus
    let sumtf = sumtf + tus * fk
  end
  let k = k + 1
end
if count < 3
  echo "drift bench: fewer than three windows in the last 1.5 us"
  quit 1
end

* table against the last window
let reference = freq[windows - 1]
echo "window middle (us), frequency (MHz), offset (ppm), tailbias, replica, copy, plate 0p0, plate 3p0, plate 1p0 (mV)"
let k = 0
while k < windows
  let tus = middle[k] * 1e6
  let fk = freq[k]
  let ppm = (freq[k] / reference - 1) * 1e6
  let vb = tailbias[k] * 1e3
  let vr = replica[k] * 1e3
  let vc = copy[k] * 1e3
  let vp0 = plateoff[k] * 1e3
  let vp3 = plateoffbig[k] * 1e3
  let vp1 = plateon[k] * 1e3
  echo "$&tus $&fk $&ppm $&vb $&vr $&vc $&vp0 $&vp3 $&vp1"
  let k = k + 1
end

* least-squares slope over the last 1.5 us, and the vtune rate that a loop needs to cancel it
let slope = (count * sumtf - sumt * sumf) / (count * sumtt - sumt * sumt)
let fmean = sumf / count
let drift_ppm_per_us = slope / fmean * 1e6
let vtune_drift_mv_per_us = abs(drift_ppm_per_us) / 1e3 / v(gain)[0]
let freq_mhz = reference
let fit_windows = count
echo "freq_mhz = $&freq_mhz"
echo "drift_ppm_per_us = $&drift_ppm_per_us"
echo "vtune_drift_mv_per_us = $&vtune_drift_mv_per_us"
echo "fit_windows = $&fit_windows"
.endc
.end
