.subckt feedback_chopper vdda vssa outp outn fp fn c1 c1b c2 c2b rsts rstsb

* PHASE 1 SWITCHES
Xcross_n_n outn c1 fp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 84k worst Ron
Xcross_n_p outn c1b fp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt closes the mid-rail Ron gap
Xcross_p_n outp c1 fn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 84k worst Ron
Xcross_p_p outp c1b fn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt closes the mid-rail Ron gap

* PHASE 2 SWITCHES
Xdirect_p_n outp c2 fp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 84k worst Ron
Xdirect_p_p outp c2b fp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt closes the mid-rail Ron gap
Xdirect_n_n outn c2 fn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 84k worst Ron
Xdirect_n_p outn c2b fn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt closes the mid-rail Ron gap

* RESET SHORT
Xshort_n fp rsts fn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as chopper switch
Xshort_p fp rstsb fn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as chopper switch

* ESTIMATED WIRE LOADS, REMOVE ONCE DRAWN
Cwire_outp outp vssa 10f
Cwire_outn outn vssa 10f
Cwire_fp fp vssa 5f
Cwire_fn fn vssa 5f

.ends feedback_chopper
