.subckt input_chopper vdda vssa inp inn ap an i1 i1b i2 i2b rsts rstsb

* PHASE 1 SWITCHES
Xdirect_p_n inp i1 ap vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ lvt, wide for Ron at a 0.8 V common mode at ss_cold
Xdirect_p_p inp i1b ap vdda sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.35 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ lvt, off near mid-rail at 1.62 V as a standard pfet
Xdirect_n_n inn i1 an vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ lvt, wide for Ron at a 0.8 V common mode at ss_cold
Xdirect_n_p inn i1b an vdda sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.35 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ lvt, off near mid-rail at 1.62 V as a standard pfet

* PHASE 2 SWITCHES
Xcross_p_n inp i2 an vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ lvt, wide for Ron at a 0.8 V common mode at ss_cold
Xcross_p_p inp i2b an vdda sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.35 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ lvt, off near mid-rail at 1.62 V as a standard pfet
Xcross_n_n inn i2 ap vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ lvt, wide for Ron at a 0.8 V common mode at ss_cold
Xcross_n_p inn i2b ap vdda sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.35 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ lvt, off near mid-rail at 1.62 V as a standard pfet

* RESET SHORT
Xshort_n ap rsts an vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ same as the chopper switch
Xshort_p ap rstsb an vdda sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.35 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ same as the chopper switch

.ends input_chopper
