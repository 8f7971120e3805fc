.subckt clock_driver vdda vssa phi1 phi2 en rst rrl_en c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb hold clk2x pd

* All pfets have l=0.25. At 0.15 a pfet leaks about 60 nA/um at ff_hot, which
* would take most of the power-down budget with en low.

* ENABLE AND POWER-DOWN
Xenb_n enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two gate loads
Xenb_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ balances the nfet
Xenp_n enp enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two gate loads
Xenp_p enp enb vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ balances the nfet
Xpd_n pd enp vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a few bias power-down gates
Xpd_p pd enp vdda vdda sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ a few bias power-down gates

* SEQUENCER CLOCK
Xclkn_na clkn phi1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load
Xclkn_nb clkn phi2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load
Xclkn_pa clkn phi1 clkn_s vdda sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ series pair, rise near the fall
Xclkn_pb clkn_s phi2 vdda vdda sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ series pair, rise near the fall
Xclk2x_n clk2x clkn vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bridge input and wire
Xclk2x_p clk2x clkn vdda vdda sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ bridge input and wire

* PHASE GATING
Xu1_na u1 phi1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ fall matched to u2
Xu1_nb u1 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ fall matched to u2
Xu1_pa u1 phi1 u1_s vdda sky130_fd_pr__pfet_01v8 w=4.08 l=0.25 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ series pair, rise matched to u2
Xu1_pb u1_s enb vdda vdda sky130_fd_pr__pfet_01v8 w=4.08 l=0.25 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ series pair, rise matched to u2
Xu2_na u2 phi2 u2_s vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, fall matched to u1
Xu2_nb u2_s enp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, fall matched to u1
Xu2_pa u2 phi2 vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.25 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ rise matched to u1
Xu2_pb u2 enp vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.25 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ rise matched to u1

* LINE GATES
* The c gates carry a tied input so that they load u and switch like the i gates.
Xgc1_na gc1 u1 gc1_s vssa sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, fall equal to rise
Xgc1_nb gc1_s vdda vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, fall equal to rise
Xgc1_pa gc1 u1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two chain inputs
Xgc1_pb gc1 vdda vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two chain inputs
Xgi1_na gi1 u1 gi1_s vssa sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, fall equal to rise
Xgi1_nb gi1_s rstsn vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, fall equal to rise
Xgi1_pa gi1 u1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two chain inputs
Xgi1_pb gi1 rstsn vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two chain inputs
Xgc2_na gc2 u2 gc2_s vssa sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, fall equal to rise
Xgc2_nb gc2_s vdda vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, fall equal to rise
Xgc2_pa gc2 u2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two chain inputs
Xgc2_pb gc2 vdda vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two chain inputs
Xgi2_na gi2 u2 gi2_s vssa sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, fall equal to rise
Xgi2_nb gi2_s rstsn vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ series pair, fall equal to rise
Xgi2_pa gi2 u2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two chain inputs
Xgi2_pb gi2 rstsn vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two chain inputs

* LINE DRIVERS
* Each gate feeds a two-stage chain for the true line and a three-stage chain for
* its complement. The chains are sized for equal delay, so keep them together.
Xc1_a_n c1_a gc1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the gate
Xc1_a_p c1_a gc1 vdda vdda sky130_fd_pr__pfet_01v8 w=4.25 l=0.25 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 $ light load on the gate
Xc1_n c1 c1_a vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 200 fF line, edges under 0.6 ns
Xc1_p c1 c1_a vdda vdda sky130_fd_pr__pfet_01v8 w=12.75 l=0.25 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ 200 fF line, edges under 0.6 ns
Xc1b_a_n c1b_a gc1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the gate
Xc1b_a_p c1b_a gc1 vdda vdda sky130_fd_pr__pfet_01v8 w=5.95 l=0.25 ad=1.7255 as=1.7255 pd=12.48 ps=12.48 $ wide for the extra rise of this chain
Xc1b_b_n c1b_b c1b_a vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matched to the even chain
Xc1b_b_p c1b_b c1b_a vdda vdda sky130_fd_pr__pfet_01v8 w=5.95 l=0.25 ad=1.7255 as=1.7255 pd=12.48 ps=12.48 $ delay matched to the even chain
Xc1b_n c1b c1b_b vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 200 fF line, edges under 0.6 ns
Xc1b_p c1b c1b_b vdda vdda sky130_fd_pr__pfet_01v8 w=12.75 l=0.25 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ 200 fF line, edges under 0.6 ns
Xi1_a_n i1_a gi1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the gate
Xi1_a_p i1_a gi1 vdda vdda sky130_fd_pr__pfet_01v8 w=4.25 l=0.25 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 $ light load on the gate
Xi1_n i1 i1_a vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 200 fF line, edges under 0.6 ns
Xi1_p i1 i1_a vdda vdda sky130_fd_pr__pfet_01v8 w=12.75 l=0.25 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ 200 fF line, edges under 0.6 ns
Xi1b_a_n i1b_a gi1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the gate
Xi1b_a_p i1b_a gi1 vdda vdda sky130_fd_pr__pfet_01v8 w=5.95 l=0.25 ad=1.7255 as=1.7255 pd=12.48 ps=12.48 $ wide for the extra rise of this chain
Xi1b_b_n i1b_b i1b_a vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matched to the even chain
Xi1b_b_p i1b_b i1b_a vdda vdda sky130_fd_pr__pfet_01v8 w=5.95 l=0.25 ad=1.7255 as=1.7255 pd=12.48 ps=12.48 $ delay matched to the even chain
Xi1b_n i1b i1b_b vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 200 fF line, edges under 0.6 ns
Xi1b_p i1b i1b_b vdda vdda sky130_fd_pr__pfet_01v8 w=12.75 l=0.25 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ 200 fF line, edges under 0.6 ns
Xc2_a_n c2_a gc2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the gate
Xc2_a_p c2_a gc2 vdda vdda sky130_fd_pr__pfet_01v8 w=4.25 l=0.25 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 $ light load on the gate
Xc2_n c2 c2_a vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 200 fF line, edges under 0.6 ns
Xc2_p c2 c2_a vdda vdda sky130_fd_pr__pfet_01v8 w=12.75 l=0.25 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ 200 fF line, edges under 0.6 ns
Xc2b_a_n c2b_a gc2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the gate
Xc2b_a_p c2b_a gc2 vdda vdda sky130_fd_pr__pfet_01v8 w=5.95 l=0.25 ad=1.7255 as=1.7255 pd=12.48 ps=12.48 $ wide for the extra rise of this chain
Xc2b_b_n c2b_b c2b_a vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matched to the even chain
Xc2b_b_p c2b_b c2b_a vdda vdda sky130_fd_pr__pfet_01v8 w=5.95 l=0.25 ad=1.7255 as=1.7255 pd=12.48 ps=12.48 $ delay matched to the even chain
Xc2b_n c2b c2b_b vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 200 fF line, edges under 0.6 ns
Xc2b_p c2b c2b_b vdda vdda sky130_fd_pr__pfet_01v8 w=12.75 l=0.25 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ 200 fF line, edges under 0.6 ns
Xi2_a_n i2_a gi2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the gate
Xi2_a_p i2_a gi2 vdda vdda sky130_fd_pr__pfet_01v8 w=4.25 l=0.25 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 $ light load on the gate
Xi2_n i2 i2_a vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 200 fF line, edges under 0.6 ns
Xi2_p i2 i2_a vdda vdda sky130_fd_pr__pfet_01v8 w=12.75 l=0.25 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ 200 fF line, edges under 0.6 ns
Xi2b_a_n i2b_a gi2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the gate
Xi2b_a_p i2b_a gi2 vdda vdda sky130_fd_pr__pfet_01v8 w=5.95 l=0.25 ad=1.7255 as=1.7255 pd=12.48 ps=12.48 $ wide for the extra rise of this chain
Xi2b_b_n i2b_b i2b_a vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matched to the even chain
Xi2b_b_p i2b_b i2b_a vdda vdda sky130_fd_pr__pfet_01v8 w=5.95 l=0.25 ad=1.7255 as=1.7255 pd=12.48 ps=12.48 $ delay matched to the even chain
Xi2b_n i2b i2b_b vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 200 fF line, edges under 0.6 ns
Xi2b_p i2b i2b_b vdda vdda sky130_fd_pr__pfet_01v8 w=12.75 l=0.25 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ 200 fF line, edges under 0.6 ns

* RESET BUFFERS
Xrn_n rn rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three gate loads
Xrn_p rn rst vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ balances the nfet
Xrp_n rp rn vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the delay resistor
Xrp_p rp rn vdda vdda sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ drives the delay resistor
Xrstv_n rstv rn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 100 fF line
Xrstv_p rstv rn vdda vdda sky130_fd_pr__pfet_01v8 w=6.12 l=0.25 ad=1.7748 as=1.7748 pd=12.82 ps=12.82 $ 100 fF line

* RSTS FALL DELAY
* rsts rises with rst but falls once rdel has decayed through the trip of the sense
* inverter, 43 ns (ff_hot) to 78 ns (ss_cold) after rstv. The trip sits lowest at
* ss_cold, where it adds to the high RC.
Xdelay_r rp rdel vssa sky130_fd_pr__res_high_po w=0.35 l=250 $ about 250 kOhm, narrowest width
Xdelay_c rdel vssa sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ about 260 fF
Xrsense_n rsense rdel vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the RC node
Xrsense_p rsense rdel vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ minimum load on the RC node
Xrsts_y_na rsts_y rn rsts_y_s vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, two gate loads
Xrsts_y_nb rsts_y_s rsense vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, two gate loads
Xrsts_y_pa rsts_y rn vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two gate loads
Xrsts_y_pb rsts_y rsense vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two gate loads
Xrstsn_n rstsn rsts_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line gates and two drivers
Xrstsn_p rstsn rsts_y vdda vdda sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ two line gates and two drivers
Xrsts_n rsts rstsn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 300 fF line
Xrsts_p rsts rstsn vdda vdda sky130_fd_pr__pfet_01v8 w=12.24 l=0.25 ad=3.5496 as=3.5496 pd=25.06 ps=25.06 $ 300 fF line
Xrsts_a_n rsts_a rstsn vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the rstsb stage
Xrsts_a_p rsts_a rstsn vdda vdda sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ drives the rstsb stage
Xrstsb_n rstsb rsts_a vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 300 fF line
Xrstsb_p rstsb rsts_a vdda vdda sky130_fd_pr__pfet_01v8 w=12.24 l=0.25 ad=3.5496 as=3.5496 pd=25.06 ps=25.06 $ 300 fF line

* RIPPLE-LOOP HOLD
* hold = rsts or not rrl_en. It follows rsts, and the loop adds its own release delay.
Xhold_na hold rstsn hold_s vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 25 fF line
Xhold_nb hold_s rrl_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 25 fF line
Xhold_pa hold rstsn vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 25 fF line
Xhold_pb hold rrl_en vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 25 fF line

* ESTIMATED WIRE LOADS, TO BE REMOVED ONCE DRAWN
Cwire_c1 c1 vssa 20f
Cwire_c1b c1b vssa 20f
Cwire_c2 c2 vssa 20f
Cwire_c2b c2b vssa 20f
Cwire_i1 i1 vssa 20f
Cwire_i1b i1b vssa 20f
Cwire_i2 i2 vssa 20f
Cwire_i2b i2b vssa 20f
Cwire_rstv rstv vssa 20f
Cwire_rsts rsts vssa 20f
Cwire_rstsb rstsb vssa 20f
Cwire_hold hold vssa 20f
Cwire_clk2x clk2x vssa 10f
Cwire_pd pd vssa 10f
Cwire_u1 u1 vssa 5f
Cwire_u2 u2 vssa 5f
Cwire_rstsn rstsn vssa 5f
Cwire_gc1 gc1 vssa 2f
Cwire_gi1 gi1 vssa 2f
Cwire_gc2 gc2 vssa 2f
Cwire_gi2 gi2 vssa 2f

.ends clock_driver
