.include input_chopper.spice
.include capacitor_array.spice
.include feedback_chopper.spice
.include ota.spice

.subckt core vdda vssa inp inn outp outn o1p o1n vgp vgn c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb
+ ibn_ota ibn_cas ibp_ota ibp_cas vcm_in
Xin vdda vssa inp inn ap an i1 i1b i2 i2b rsts rstsb input_chopper
Xcap vdda vssa ap an fp fn vgp vgn vcm_in rstv capacitor_array
Xfb vdda vssa outp outn fp fn c1 c1b c2 c2b rsts rstsb feedback_chopper
Xota vdda vssa vgp vgn o1p o1n c1 c1b c2 c2b ibn_ota ibn_cas ibp_ota ibp_cas ota
Xant_rsts vssa rsts sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8    $ kit minimum, rsts crosses the core to single switch fingers
.ends
