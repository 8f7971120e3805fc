* powerdown: analog supply current with en low and the clock running
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

Vdd vdda 0 {vdd}
Xclock phi1 phi2 0 chopper_clock vhigh={vdd}
Ven en 0 0
Vrst rst 0 {vdd}
Vrrl rrl_en 0 {vdd}
Vcm cm 0 0.5
Xdet cm cm inp inn 0 detector

Xdut vdda 0 inp inn outp outn phi1 phi2 en rst rrl_en clk2x chopamp
Xload outp outn 0 output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 60u 0 200n
let idd = -i(Vdd)
wrdata powerdown.dat idd
.endc
.end
