.subckt feedback_chopper vdda vssa outp outn fp fn c1 c1b c2 c2b rsts rstsb

* PHASE 1 SWITCHES
Xcross_n_n outn c1 fsp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 84k worst Ron
Xcross_n_p outn c1b fsp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt closes the mid-rail Ron gap
Xcross_p_n outp c1 fsn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 84k worst Ron
Xcross_p_p outp c1b fsn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt closes the mid-rail Ron gap

* PHASE 2 SWITCHES
Xdirect_p_n outp c2 fsp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 84k worst Ron
Xdirect_p_p outp c2b fsp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt closes the mid-rail Ron gap
Xdirect_n_n outn c2 fsn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 84k worst Ron
Xdirect_n_p outn c2b fsn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt closes the mid-rail Ron gap

* SETTLING RESISTORS
* The input charge reaches vg through the detector's 5 kOhm against about 15 pF, some 76 ns after
* the feedback charge. These resistors delay the feedback charge by the same time constant.
XRp fsp fp vssa sky130_fd_pr__res_high_po_0p35 l=450 $ about 410 kOhm, length set where the gain centres
XRn fsn fn vssa sky130_fd_pr__res_high_po_0p35 l=450

* RESET SHORT
Xshort_n fp rsts fn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as chopper switch
Xshort_p fp rstsb fn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as chopper switch

.ends feedback_chopper
