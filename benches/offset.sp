* offset: residual offset, chopper ripple and ripple-loop settling, DC input vin (zero unless a row sets it)
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

.param clock_period=20u vin=0 rrl=1

Vdd vdda 0 {vdd}
Xclock phi1 phi2 0 chopper_clock vhigh={vdd} period={clock_period}
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Vrst rst 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
Vrrl rrl_en 0 {rrl*vdd}
Vcm cm 0 0.5
Vin sp cm {vin}
Xdet sp cm inp inn 0 detector

Xdut vdda 0 inp inn outp outn phi1 phi2 en rst rrl_en clk2x chopamp
Xload outp outn 0 output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 100u 0 500n
let vd = v(outp) - v(outn)
let rst_in = v(rst)
let rrl_in = v(rrl_en)
let phi1_in = v(phi1)
wrdata offset.dat vd rst_in rrl_in phi1_in
.endc
.end
