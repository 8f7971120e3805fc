* cmgain: DC gain with +-2 mV steps at a chosen detector common mode
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

.param vcm=0.5

Vdd vdda 0 {vdd}
Xclock phi1 phi2 0 chopper_clock vhigh={vdd}
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Vrst rst 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
Vrrl rrl_en 0 {vdd}

* +2 mV until 100 us, then -2 mV
Vcm cm 0 {vcm}
Vsp sp cm pwl(0 1m 100u 1m 100.1u -1m)
Vsn sn cm pwl(0 -1m 100u -1m 100.1u 1m)
Xdet sp sn inp inn 0 detector

Xdut vdda 0 inp inn outp outn phi1 phi2 en rst rrl_en clk2x chopamp
Xload outp outn 0 output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 180u 0 500n
let vd = v(outp) - v(outn)
wrdata cmgain.dat vd
.endc
.end
