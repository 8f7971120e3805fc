* offset: residual offset and chopper ripple with the input at zero
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

.param clock_period=20u

Vdd vdda 0 {vdd}
Xclock phi1 phi2 0 chopper_clock vhigh={vdd} period={clock_period}
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Vrst rst 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
Vcm cm 0 0.5
Xdet cm cm inp inn 0 detector

Xdut vdda 0 inp inn outp outn phi1 phi2 en rst clk2x chopamp
Xload outp outn 0 output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 100u 0 500n
let vd = v(outp) - v(outn)
let phi1 = v(phi1)
wrdata offset.dat vd phi1
.endc
.end
