* gain: closed-loop gain at 1 kHz, 2 mV peak sine
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

.param clock_period=20u
.param rsource=5k

Vdd vdda 0 {vdd}
Xclock phi1 phi2 0 chopper_clock vhigh={vdd} period={clock_period}
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Vrst rst 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
Vrrl rrl_en 0 {vdd}

* 2 mV peak at 1 kHz
Vcm cm 0 0.5
Bsp sp 0 v=v(cm)+0.5*v(sig)
Bsn sn 0 v=v(cm)-0.5*v(sig)
Vsig sig 0 sin(0 2m 1k)
Xdet sp sn inp inn 0 detector rsource={rsource}

Xdut vdda 0 inp inn outp outn phi1 phi2 en rst rrl_en clk2x chopamp
Xload outp outn 0 output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 1.1m 0 500n
let vd = v(outp) - v(outn)
wrdata gain.dat vd
.endc
.end
