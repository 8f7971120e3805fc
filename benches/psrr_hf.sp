* psrr_hf: 20 mV pp square wave at 10 MHz on vdda from 100 us
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

* The output moves by microvolts, so the voltage tolerance is cut from 1 uV.
.option vntol=1n

Vdd vdda 0 pulse({vdd} {vdd+20m} 100u 2n 2n 48n 100n)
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
alterparam MC_MM_SWITCH=1
reset
tran 10n 160u 0 20n
let vd = v(outp) - v(outn)
wrdata psrr_hf.dat vd
.endc
.end
