.include clock_driver.spice
.include bias.spice
.include core.spice
.include stage2.spice
.include ripple_loop.spice

.subckt chopamp vdda vssa inp inn outp outn phi1 phi2 en rst rrl_en clk2x
Xclk vdda vssa phi1 phi2 en rst rrl_en c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb hold clk2x pd clock_driver
Xbias vdda vssa pd ibn_ota ibn_cas ibn_s2 ibn_rrl ibp_ota ibp_cas vcm_in vcm_out bias
Xcore vdda vssa inp inn outp outn o1p o1n vgp vgn c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb
+ ibn_ota ibn_cas ibp_ota ibp_cas vcm_in core
Xs2 vdda vssa o1p o1n outp outn vcm_out ibn_s2 rsts rstsb stage2
Xrrl vdda vssa outp outn o1p o1n c1 c1b c2 c2b hold ibn_rrl ripple_loop
.ends
