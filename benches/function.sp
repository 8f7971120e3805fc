* function: wake-up with the sequencer, DC gain at +2 mV and -2 mV, power and ripple
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

* en rises 0.5 us after the phase edge at 20.02 us
.param t_en=20.52u

Vdd vdda 0 {vdd}
Xclock phi1 phi2 0 chopper_clock vhigh={vdd}
Ven en 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
Vrrl rrl_en 0 {vdd}

* +2 mV until 200 us, then -2 mV
Vcm cm 0 0.5
Vsp sp cm pwl(0 1m 200u 1m 200.1u -1m)
Vsn sn cm pwl(0 -1m 200u -1m 200.1u 1m)
Xdet sp sn inp inn 0 detector

Xdut vdda 0 inp inn outp outn phi1 phi2 en rst rrl_en clk2x chopamp
Xload outp outn 0 output_load

* SEQUENCER
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
* One threshold: a level between two thresholds reaches the logic as unknown.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
Aen [en clk2x] [en_d clk_d] to_logic
Aseq [en_d clk_d] [rst_d rdy_d] seq
Aout [rst_d rdy_d] [rst rdy] to_analog
Rrdy rdy 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 300u 0 500n
let vd = v(outp) - v(outn)
let p = -v(vdda)*i(Vdd)
let vg_cm = (v(xdut.vgp) + v(xdut.vgn))/2 - v(xdut.vcm_in)
let en = v(en)
let rst = v(rst)
let rdy = v(rdy)
wrdata function.dat vd p vg_cm en rst rdy
.endc
.end
