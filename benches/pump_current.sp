* alsring pump current at the middle of the window, code 12
.include spice/pump.spice

Vdd vdda 0 {vdd}

* up on, down off, the grade's default code 12
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven pump_en 0 {vdd}
Vpreset preset 0 0
Vpresetlevel vpreset 0 0.825
Vicp3 icp3 0 {vdd}
Vicp2 icp2 0 {vdd}
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Xpump up upb dn dnb icp3 icp2 icp1 icp0 pump_en preset vpreset vctrl vc1 vdda 0 pump

* both filter nodes held at the window's middle
Vhold vctrl 0 0.825
Vhold1 vc1 0 0.825

* one unit of the filter's R2 at 1 V
Xr2_copy r2_copy 0 0 sky130_fd_pr__res_high_po w=1 l=106
Vr2_copy r2_copy 0 1

.control
set num_threads=1
op
let iup_ua = i(vhold) * 1e6
let icp_r2_v = i(vhold) / abs(i(vr2_copy))
echo "iup_ua = $&iup_ua"
echo "icp_r2_v = $&icp_r2_v"
.endc
.end
