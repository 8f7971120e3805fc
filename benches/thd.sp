* thd: harmonic distortion at 1 kHz, 8 mV peak
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

Vdd vdda 0 {vdd}
Xclock phi1 phi2 0 chopper_clock vhigh={vdd}
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Vrst rst 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
Vrrl rrl_en 0 {vdd}

* 8 mV peak at 1 kHz
Vcm cm 0 0.5
Bsp sp 0 v=v(cm)+0.5*v(sig)
Bsn sn 0 v=v(cm)-0.5*v(sig)
Vsig sig 0 sin(0 8m 1k)
Xdet sp sn inp inn 0 detector

Xdut vdda 0 inp inn outp outn phi1 phi2 en rst rrl_en clk2x chopamp
Xload outp outn 0 output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 1.2m 0 500n
let vd = v(outp) - v(outn)
wrdata thd.dat vd
.endc
.end
