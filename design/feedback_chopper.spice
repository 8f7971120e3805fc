.subckt feedback_chopper vdda vssa outp outn fp fn c1 c1b c2 c2b rsts rstsb

* PHASE 1 SWITCHES
Xcross_n_n outn c1 fsp vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, halves the Ron whose swing with the output sets thd
Xcross_n_p outn c1b fsp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt closes the mid-rail Ron gap, width as the nfet
Xcross_p_n outp c1 fsn vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, halves the Ron whose swing with the output sets thd
Xcross_p_p outp c1b fsn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt closes the mid-rail Ron gap, width as the nfet

* PHASE 2 SWITCHES
Xdirect_p_n outp c2 fsp vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, halves the Ron whose swing with the output sets thd
Xdirect_p_p outp c2b fsp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt closes the mid-rail Ron gap, width as the nfet
Xdirect_n_n outn c2 fsn vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, halves the Ron whose swing with the output sets thd
Xdirect_n_p outn c2b fsn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt closes the mid-rail Ron gap, width as the nfet

* SETTLING RESISTORS
* The input charge reaches vg through the detector's 5 kOhm against about 15 pF, some 76 ns after
* the feedback charge. These resistors delay the feedback charge by the same time constant, together
* with the wiring capacitance on fp and fn, about 20 fF to ground in the drawn core, so their length is
* set on the extracted core.
XRp fsp fp vssa sky130_fd_pr__res_high_po_0p35 l=420 $ about 385 kOhm, set on the extracted core where the output has settled 1 us after each edge
XRn fsn fn vssa sky130_fd_pr__res_high_po_0p35 l=420

* RESET SHORT
Xshort_n fp rsts fn vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as chopper switch
Xshort_p fp rstsb fn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as chopper switch

.ends feedback_chopper
