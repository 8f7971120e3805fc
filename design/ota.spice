.include output_chopper.spice

.subckt ota vdda vssa vgp vgn o1p o1n c1 c1b c2 c2b ibn_ota ibn_cas ibp_ota ibp_cas
Xamp vdda vssa vgp vgn o1p o1n c1 c1b c2 c2b ibn_ota ibn_cas ibp_ota ibp_cas vbl ota_amp
Xcmfb vdda vssa o1p o1n vbl ibp_ota cmfb1
.ends

.subckt ota_amp vdda vssa vgp vgn o1p o1n c1 c1b c2 c2b ibn_ota ibn_cas ibp_ota ibp_cas vbl
* BIAS TERMINATIONS
XMBN ibn_ota ibn_ota sbn vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 1 uA unit, master of the sinks
XRBN sbn vssa vssa sky130_fd_pr__res_high_po w=0.35 l=100                                              $ unit degeneration, as in the sinks
XMBP ibp_ota ibp_ota vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 1 uA master of tail and CMFB1
XMNC ibn_cas ibn_cas vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ weak diode, folding nodes 0.25 V at ss_cold and 0.36 V hot, cascodes keep 0.19 V
XMPC ibp_cas ibp_cas vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ weak diode, the load drains sit 0.5 to 0.9 V below vdda

* INPUT PAIR AND TAIL
XM0 ts ibp_ota vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 units of 1 uA, gm1 for noise
XM1 fa vgp ts ts sky130_fd_pr__pfet_01v8 w=300 l=2 ad=87 as=87 pd=600.6 ps=600.6                    $ weak inversion, 600 um2, lvt mismatches twice as much
XM2 fb vgn ts ts sky130_fd_pr__pfet_01v8 w=300 l=2 ad=87 as=87 pd=600.6 ps=600.6

* FOLDED BRANCHES
XM3 fa ibn_ota sa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 m=13 mult=13 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 13 units, W/L of 1 leaves room for the resistor, chopped
XM4 fb ibn_ota sb vssa sky130_fd_pr__nfet_01v8 w=8 l=8 m=13 mult=13 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR3 sa vssa vssa sky130_fd_pr__res_high_po w=0.35 l=100 m=13 mult=13                                  $ 100 kohm a unit, sink noise toward 4kT/R
XR4 sb vssa vssa sky130_fd_pr__res_high_po w=0.35 l=100 m=13 mult=13
XM5 o1p ibn_cas na vssa sky130_fd_pr__nfet_01v8 w=6 l=8 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ unchopped, 8 units, 384 um2 for mismatch
XM6 o1n ibn_cas nb vssa sky130_fd_pr__nfet_01v8 w=6 l=8 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7 o1p ibp_cas qa vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unchopped, 4 units, lvt keeps the loads out of triode at ss_cold
XM8 o1n ibp_cas qb vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM9 pa vbl vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=6 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ 3 units, W/L of 1 for headroom, 108 um2 for ripple
XM10 pb vbl vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=6 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xchop vdda vssa fa fb na nb pa pb qa qb c1 c1b c2 c2b output_chopper

.ends

.subckt cmfb1 vdda vssa o1p o1n vbl ibp_ota
* DIFFERENCE PAIRS
XMT1 ta ibp_ota vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 1 uA tail
XMT2 tb ibp_ota vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1 cx o1p ta vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ lvt, gates near 0.6 V at 1.62 V
XMA2 vssa vref ta vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 cx o1n tb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vssa vref tb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX cx cx vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ sense current, 1 uA at balance
XMY vbl cx vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZ vbl vbl vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58               $ 1 uA unit, master of the loads

* REPLICA OF THE SECOND-STAGE INPUT
XMRS vref ibp_ota vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1 uA
XMR vref vref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ one stage2 unit at the same current

.ends
