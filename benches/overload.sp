* overload: ripple recovery after a 50 mV overload of 100 us, and the ripple-reduction loop switched off and on, at a DC input vin
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

Vdd vdda 0 {vdd}
Xclock phi1 phi2 0 chopper_clock vhigh={vdd}
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Vrst rst 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)

* 50 mV differential from 100 us to 200 us on top of the detector's DC level vin
.param vin=2m
Vcm cm 0 0.5
Vdp sp0 cm {vin/2}
Vdn cm sn0 {vin/2}
Vsp sp sp0 pwl(0 0 100u 0 100.1u 25m 200u 25m 200.1u 0)
Vsn sn sn0 pwl(0 0 100u 0 100.1u -25m 200u -25m 200.1u 0)
Xdet sp sn inp inn 0 detector

* loop off from 300 us to 400 us, off and on 5 us after a phase edge
Vrrl rrl_en 0 pwl(0 {vdd} 305u {vdd} 305.002u 0 405u 0 405.002u {vdd})

Xdut vdda 0 inp inn outp outn phi1 phi2 en rst rrl_en clk2x chopamp
Xload outp outn 0 output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 500u 0 500n
let vd = v(outp) - v(outn)
let vin = v(sp) - v(sn)
let rrl_in = v(rrl_en)
let phi1_in = v(phi1)
wrdata overload.dat vd vin rrl_in phi1_in
.endc
.end
