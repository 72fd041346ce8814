* alsring oscillator bias noise bench
.include spice/vco.spice
.param vt=0.825 b3=0 b2=0 b1=1 b0=0 kvco=0.45 fout=800e6

* KLU breaks .noise
.option sparse

Vdd vdda 0 {vdd}

* band bits as static logic levels, vtune carries the small signal for the gain
Vtune vtune 0 dc {vt} ac 1
Vband3 band3 0 {b3*vdd}
Vband2 band2 0 {b2*vdd}
Vband1 band1 0 {b1*vdd}
Vband0 band0 0 {b0*vdd}

Xvco vtune band3 band2 band1 band0 0 outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 vpreset vdda 0 vco

* Kvco/f (1/V) and the output frequency that turn the noise into dBc, read back in the control block
Vkvco kvco 0 {kvco}
Vfout fout 0 {fout}

* The ring sits at its balanced operating point here, so this is the bias path alone.
.control
op
set kvcoval = "$&v(kvco)"
set foutval = "$&v(fout)"

* vtune to tailbias at 1 MHz
ac lin 1 1e6 1e6
let tailbias_gain = abs(v(xvco.tailbias))
set gainval = "$&tailbias_gain"

* noise on tailbias at 1 MHz, then the ring's phase noise from it through Kvco over that gain
noise v(xvco.tailbias) vtune lin 1 1e6 1e6
let tailbias_nv_1mhz = onoise_spectrum * 1e9
let ktail_mhz_per_v = $kvcoval * $foutval / $gainval / 1e6
let bias_dbc_1mhz = 10 * log10((ktail_mhz_per_v * tailbias_nv_1mhz * 1e-3 / 1e6)^2 / 2)
echo "tailbias_gain = $gainval"
echo "tailbias_nv_1mhz = $&tailbias_nv_1mhz"
echo "ktail_mhz_per_v = $&ktail_mhz_per_v"
echo "bias_dbc_1mhz = $&bias_dbc_1mhz"
.endc
.end
