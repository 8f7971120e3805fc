.subckt input_chopper vdda vssa inp inn ap an i1 i1b i2 i2b rsts rstsb

* PHASE 1 SWITCHES
Xdirect_p_n inp i1 ap vssa sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ lvt, 0.97k worst Ron at ss_hot
Xdirect_p_p inp i1b ap vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ matches nfet overlap
Xdirect_n_n inn i1 an vssa sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ lvt, 0.97k worst Ron at ss_hot
Xdirect_n_p inn i1b an vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ matches nfet overlap

* PHASE 2 SWITCHES
Xcross_p_n inp i2 an vssa sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ lvt, 0.97k worst Ron at ss_hot
Xcross_p_p inp i2b an vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ matches nfet overlap
Xcross_n_n inn i2 ap vssa sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ lvt, 0.97k worst Ron at ss_hot
Xcross_n_p inn i2b ap vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ matches nfet overlap

* RESET SHORT
Xshort_n ap rsts an vssa sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ same cell as chopper switch
Xshort_p ap rstsb an vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ same cell as chopper switch

* ESTIMATED WIRE LOADS, REMOVE ONCE DRAWN
Cwire_inp inp vssa 10f
Cwire_inn inn vssa 10f
Cwire_ap ap vssa 5f
Cwire_an an vssa 5f

.ends input_chopper
