* psrr: 20 mV peak of 1 kHz on vdda, output at 1 kHz referred to the input
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

* The output moves by microvolts, so the voltage tolerance is cut from 1 uV.
.option vntol=1n

Vdd vdda 0 sin({vdd} 20m 1k)
Xclock phi1 phi2 0 chopper_clock vhigh={vdd}
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Vrst rst 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
Vrrl rrl_en 0 {vdd}
Vcm cm 0 0.5
Xdet cm cm inp inn 0 detector

Xdut vdda 0 inp inn outp outn phi1 phi2 en rst rrl_en clk2x chopamp
Xload outp outn 0 output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* one fixed draw of device mismatch: a matched circuit rejects supply ripple by symmetry alone
alterparam MC_MM_SWITCH=1
reset
tran 20n 1.1m 0 500n
let vd = v(outp) - v(outn)
wrdata psrr.dat vd
.endc
.end
