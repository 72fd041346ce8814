* alsring charge pump: currents over the control window, leakage, preset and locked state
.include spice/pump.spice
.include spice/filter.spice

* stimulus settings, changed between analyses with alterparam
.param upon=0 dnon=0 enable=1 code3=1 code2=1 code1=0 code0=0
.param presetlevel=0 presetpulse=0 rhold=1m vhold=0.825 start=0.825
.param lockdelay=1e-3 dnshift=0

* two kit inverters, sized like the detector's output drivers
.subckt drive in out vdrv vss
Xpa mid in vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xna mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xpb out mid vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cmid mid vss 1f
Cout out vss 3f
.ends drive

Vdd vdda 0 {vdd}
Vdrv vdrv 0 {vdd}

* up and down: static levels, or 300 ps pulses every 40 ns from lockdelay on
Vup upin 0 pulse({upon*vdd} {vdd} {lockdelay} 50p 50p 300p 40n)
Vupb upbin 0 pulse({(1-upon)*vdd} 0 {lockdelay} 50p 50p 300p 40n)
Vdn dnin 0 pulse({dnon*vdd} {vdd} {lockdelay+dnshift} 50p 50p 300p 40n)
Vdnb dnbin 0 pulse({(1-dnon)*vdd} 0 {lockdelay+dnshift} 50p 50p 300p 40n)
Xdup upin up vdrv 0 drive
Xdupb upbin upb vdrv 0 drive
Xddn dnin dn vdrv 0 drive
Xddnb dnbin dnb vdrv 0 drive

* preset held at presetlevel, or high from 10 ns to 1.5 us; pump_en rises at 10 ns when enable is 0
Vset setin 0 pwl(0 {presetlevel*vdd} 10n {presetlevel*vdd} 10.05n {presetpulse*vdd} 1.5u {presetpulse*vdd} 1.50005u {presetlevel*vdd})
Xdset setin preset vdrv 0 drive
Ven enin 0 pwl(0 {enable*vdd} 10n {enable*vdd} 10.05n {vdd})
Xden enin pump_en vdrv 0 drive

* current code, static logic levels
Vicp3 icp3 0 {code3*vdd}
Vicp2 icp2 0 {code2*vdd}
Vicp1 icp1 0 {code1*vdd}
Vicp0 icp0 0 {code0*vdd}

* the preset voltage that the ring's bias gives at the window's middle
Vpresetlevel vpreset 0 0.825
Xpump up upb dn dnb icp3 icp2 icp1 icp0 pump_en preset vpreset vctrl vc1 vdda 0 pump
Xfilter vctrl vc1 vtune vdda 0 filter

* stand-in for the oscillator's tuning input: the gate of its lvt follower, plus wiring
Xvco_input 0 vtune 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cvco_input vtune 0 5f

* vctrl held by a source for the current figures, released (rhold=1e15) for the free filter
Rhold vctrl hold {rhold}
Vhold hold 0 {vhold}

* one filter-resistor unit, to report Icp*R2
Xr2_copy r2_copy 0 0 sky130_fd_pr__res_high_po w=1 l=106
Vr2_copy r2_copy 0 1

.ic v(vctrl)={start} v(vc1)={start} v(vtune)={start}
.options reltol=1e-4 abstol=1e-14

.control
* code 12: up, down and both off, from 0.1 V to 0.1 V under the supply
op
let sweep_top = v(vdda) - 0.1
set top = "$&sweep_top"
alterparam upon=1
reset
dc Vhold 0.1 $top 0.005
let iup = i(vhold)
let vsweep = v(hold)
alterparam upon=0
alterparam dnon=1
reset
dc Vhold 0.1 $top 0.005
let idn = -i(vhold)
alterparam dnon=0
reset
dc Vhold 0.1 $top 0.005
let ileak = i(vhold)
let idle_error = v(xpump.idle) - v(hold)

* figures at mid-window
let vs = dc1.vsweep
let mid = 0
let k = 0
while k lt length(vs)
  if abs(vs[k] - 0.825) lt abs(vs[mid] - 0.825)
    let mid = k
  end
  let k = k + 1
end
let iup_mid = dc1.iup[mid]
let idn_mid = dc2.idn[mid]
let icp = (iup_mid + idn_mid) / 2
let iup_ua = iup_mid * 1e6
let idn_ua = idn_mid * 1e6
let icp_ua = icp * 1e6
let iunit_ua = icp_ua / 13
let icp_r2_v = icp / abs(i(vr2_copy)[0])
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "icp_ua = $&icp_ua"
echo "iunit_ua = $&iunit_ua"
echo "icp_r2_v = $&icp_r2_v"

* mismatch, leakage and follower error over 0.45 to 1.20 V; window where the mismatch stays within 5 %
let mismatch = abs(dc1.iup - dc2.idn) / icp * 100
let worst = 0
let leak = 0
let idle_worst = 0
let k = 0
while k lt length(vs)
  if vs[k] gt 0.449
    if vs[k] lt 1.201
      if mismatch[k] gt worst
        let worst = mismatch[k]
      end
      if abs(ileak[k]) gt leak
        let leak = abs(ileak[k])
      end
      if abs(idle_error[k]) gt idle_worst
        let idle_worst = abs(idle_error[k])
      end
    end
  end
  let k = k + 1
end
let low = mid
while low gt 0
  if mismatch[low - 1] gt 5
    break
  end
  let low = low - 1
end
let high = mid
while high lt length(vs) - 1
  if mismatch[high + 1] gt 5
    break
  end
  let high = high + 1
end
* window edges interpolated between the last point inside and the first outside
let window_low_v = vs[low]
if low gt 0
  let window_low_v = vs[low] - (vs[low] - vs[low - 1]) * (5 - mismatch[low]) / (mismatch[low - 1] - mismatch[low])
end
let window_high_v = vs[high]
if high lt length(vs) - 1
  let window_high_v = vs[high] + (vs[high + 1] - vs[high]) * (5 - mismatch[high]) / (mismatch[high + 1] - mismatch[high])
end
let leak_na = leak * 1e9
let idle_error_mv = idle_worst * 1e3
echo "mismatch_pct = $&worst"
echo "window_low_v = $&window_low_v"
echo "window_high_v = $&window_high_v"
echo "leak_na = $&leak_na"
echo "idle_error_mv = $&idle_error_mv"

* idle supply power at code 12, pump alone
alterparam vhold=0.825
reset
op
let power_mw = -i(vdd) * v(vdda) * 1e3
echo "power_mw = $&power_mw"

* codes 0 and 15 at mid-window
alterparam code3=0
alterparam code2=0
alterparam upon=1
reset
op
let iup0_ua = i(vhold) * 1e6
echo "iup0_ua = $&iup0_ua"
alterparam upon=0
alterparam dnon=1
reset
op
let idn0_ua = -i(vhold) * 1e6
echo "idn0_ua = $&idn0_ua"
alterparam code3=1
alterparam code2=1
alterparam code1=1
alterparam code0=1
reset
op
let idn15_ua = -i(vhold) * 1e6
echo "idn15_ua = $&idn15_ua"
alterparam dnon=0
alterparam upon=1
reset
op
let iup15_ua = i(vhold) * 1e6
echo "iup15_ua = $&iup15_ua"

* pump disabled, up and then down asserted
alterparam code1=0
alterparam code0=0
alterparam enable=0
reset
op
let disabled_up_na = abs(i(vhold)) * 1e9
echo "disabled_up_na = $&disabled_up_na"
alterparam upon=0
alterparam dnon=1
reset
op
let disabled_dn_na = abs(i(vhold)) * 1e9
echo "disabled_dn_na = $&disabled_dn_na"

* start-up after pump_en rises at 10 ns with up asserted, to within 1 % of the up current
alterparam enable=0
alterparam upon=1
alterparam dnon=0
reset
tran 1n 1.4u 0 0.5n
let i_edge = abs(i(vhold) - dc3.iup_mid) - 0.01 * dc3.iup_mid
meas tran t_on when i_edge=0 fall=last
let enable_us = (t_on - 10n) * 1e6
echo "enable_us = $&enable_us"

* locked state with vctrl held: net charge of a cycle as a phase offset (positive: up)
* the edges need a 50 ps step limit, so each run covers one cycle after 40 ns of settling
alterparam enable=1
alterparam upon=0
alterparam lockdelay=10e-9
alterparam vhold=0.45
alterparam start=0.45
reset
tran 10p 90n 0 50p
meas tran q_low integ i(vhold) from=49n to=89n
let lock_offset_low_ps = q_low / dc3.icp * 1e12
echo "lock_offset_low_ps = $&lock_offset_low_ps"
alterparam vhold=0.825
alterparam start=0.825
reset
tran 10p 90n 0 50p
meas tran q_mid integ i(vhold) from=49n to=89n
let lock_offset_mid_ps = q_mid / dc3.icp * 1e12
echo "lock_offset_mid_ps = $&lock_offset_mid_ps"
alterparam vhold=1.2
alterparam start=1.2
reset
tran 10p 90n 0 50p
meas tran q_high integ i(vhold) from=49n to=89n
let lock_offset_high_ps = q_high / dc3.icp * 1e12
echo "lock_offset_high_ps = $&lock_offset_high_ps"

* up alone and down alone, 20 ns apart: charge of each 300 ps pulse as a width
alterparam vhold=0.825
alterparam start=0.825
alterparam dnshift=20e-9
reset
tran 10p 90n 0 50p
meas tran q_up integ i(vhold) from=49n to=69n
meas tran q_dn integ i(vhold) from=69n to=89n
let up_pulse_ps = q_up / dc3.icp * 1e12
let dn_pulse_ps = -q_dn / dc3.icp * 1e12
echo "up_pulse_ps = $&up_pulse_ps"
echo "dn_pulse_ps = $&dn_pulse_ps"
alterparam dnshift=0

* locked state with the filter free: vctrl sampled 1 ns before a pulse, four cycles apart
alterparam rhold=1e15
reset
tran 10p 290n 0 50p
meas tran v_start find v(vctrl) at=129n
meas tran v_stop find v(vctrl) at=289n
let drift_mv_us = (v_stop - v_start) * 1e3 / 0.16
echo "drift_mv_us = $&drift_mv_us"

* preset from 0 V with the filter attached and free
alterparam lockdelay=1e-3
alterparam presetpulse=1
alterparam start=0
reset
tran 100p 1.5u 0 1n
meas tran vc1_final find v(vc1) at=1.49u
meas tran vctrl_final find v(vctrl) at=1.49u
let vc1_error = abs(v(vc1) - vc1_final)
let vctrl_error = abs(v(vctrl) - vctrl_final)
meas tran t_vc1 when vc1_error=0.01 fall=last from=10n to=1.49u
meas tran t_vctrl when vctrl_error=0.01 fall=last from=10n to=1.49u
let preset_us = ((t_vc1 gt t_vctrl ? t_vc1 : t_vctrl) - 10n) * 1e6
echo "preset_us = $&preset_us"
echo "preset_v = $&vctrl_final"
.endc
.end
