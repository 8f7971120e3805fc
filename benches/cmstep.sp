* cmstep: CMFB1 step response, a common-mode current step into o1p and o1n
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

* The reset stays asserted, so vg is held at vcm_in and the differential loop is quiet, and the
* choppers are static in phase 1. Only CMFB1 acts on the step.

Vdd vdda 0 {vdd}
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Vrst rst 0 {vdd}
Vrrl rrl_en 0 0
Vcm cm 0 0.5
Xdet cm cm inp inn 0 detector

* AMPLIFIER, AS IN chopamp
Xclk vdda 0 phi1 phi2 en rst rrl_en c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb hold clk2x pd clock_driver
Xbias vdda 0 pd ibn_ota ibn_cas ibn_s2 ibn_rrl ibp_ota ibp_cas vcm_in vcm_out bias
Xcore vdda 0 inp inn outp outn o1p o1n vgp vgn c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb
+ ibn_ota ibn_cas ibp_ota ibp_cas vcm_in core
Xs2 vdda 0 o1p o1n outp outn vcm_out ibn_s2 rsts rstsb stage2
* The ripple loop is held (rrl_en low) with Gm3 biased. With static choppers it would close a DC
* feedback of Gm3 Cs / Cint around the second stage and wreck the figures.
Xrrl vdda 0 outp outn o1p o1n c1 c1b c2 c2b hold ibn_rrl ripple_loop
Xload outp outn 0 output_load

* 100 nA into each side at 20 us
Istep_p 0 o1p pwl(0 0 20u 0 20.01u 100n)
Istep_n 0 o1n pwl(0 0 20u 0 20.01u 100n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 35u 0 50n
let o1_cm = (v(o1p) + v(o1n))/2
wrdata cmstep.dat o1_cm
.endc
.end
