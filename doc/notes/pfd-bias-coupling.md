# pfd: reset ramp slowed by coupling into its own bias

With many source units on the reset ramp, four times the current shortened the ramp by only a third. A probe of the reset loop at tt (the circuit of benches/pfd.sp with 10 fF loads) showed the gate bias vbn dipping while the ramp fell. The gate-drain and gate-source capacitance of the sources coupled the ramp into vbn, which only had its diode and wiring to hold it, so the current dropped during the very edge it was timing. vbn now carries an 8 um by 8 um gate capacitor, and the source switch sits below the sources so their source node stays near ground.
