* swing: DC gain and output common mode with +-10 mV steps at the detector
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

Vdd vdda 0 {vdd}
Xclock phi1 phi2 0 chopper_clock vhigh={vdd}
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Vrst rst 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
Vrrl rrl_en 0 {vdd}

* +10 mV until 100 us, 0 until 180 us, then -10 mV
Vcm cm 0 0.5
Vsp sp cm pwl(0 5m 100u 5m 100.1u 0 180u 0 180.1u -5m)
Vsn sn cm pwl(0 -5m 100u -5m 100.1u 0 180u 0 180.1u 5m)
Xdet sp sn inp inn 0 detector

Xdut vdda 0 inp inn outp outn phi1 phi2 en rst rrl_en clk2x chopamp
Xload outp outn 0 output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 260u 0 500n
let vd = v(outp) - v(outn)
let vo_cm = (v(outp) + v(outn))/2
wrdata swing.dat vd vo_cm
.endc
.end
