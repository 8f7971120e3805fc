.include output_chopper.spice

.subckt ota vdda vssa vgp vgn o1p o1n c1 c1b c2 c2b ibn_ota ibn_cas ibp_ota ibp_cas
Xamp vdda vssa vgp vgn o1p o1n c1 c1b c2 c2b ibn_ota ibn_cas ibp_ota ibp_cas vbl ota_amp
Xcmfb vdda vssa o1p o1n vbl ibp_ota cmfb1
.ends

.subckt ota_amp vdda vssa vgp vgn o1p o1n c1 c1b c2 c2b ibn_ota ibn_cas ibp_ota ibp_cas vbl
* BIAS TERMINATIONS
XMBN ibn_ota ibn_ota sbn vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 1 uA unit, master of the sinks
XRBN sbn vssa vssa sky130_fd_pr__res_high_po_0p35 l=100                                               $ 99 kOhm, 13 times a side's degeneration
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
XR3 sa vssa vssa sky130_fd_pr__res_high_po_2p85 l=66.7                                                $ 7.6 kOhm under the 13 units, sink noise toward 4kT/R, 190 um2 for its chopped mismatch
XR4 sb vssa vssa sky130_fd_pr__res_high_po_2p85 l=66.7
XM5 o1p ibn_cas na vssa sky130_fd_pr__nfet_01v8 w=10 l=5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ unchopped, 200 um2, more area left the offset where it was
XM6 o1n ibn_cas nb vssa sky130_fd_pr__nfet_01v8 w=10 l=5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7 o1p ibp_cas qa vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unchopped, 4 units, lvt keeps the loads out of triode at ss_cold
XM8 o1n ibp_cas qb vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM9 pa vbl vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=6 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ 3 units, W/L of 1 for headroom, 108 um2 for ripple
XM10 pb vbl vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=6 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xchop vdda vssa fa fb na nb pa pb qa qb c1 c1b c2 c2b output_chopper

.ends

.subckt cmfb1 vdda vssa o1p o1n vbl ibp_ota
* DIFFERENCE PAIRS
* The o1 sides feed the diode XMX and the vref sides feed vbl, where XMY draws 1.5 times the o1 sides.
* XMZ then carries 1 uA at balance and 2.5 times every change of the o1 sides, about six times the gain
* of one side into a diode. The loads' current varies by 12 % (one sigma) over mismatch, and this gain
* keeps o1 within a few mV of vref while supplying it.
* The drains sit at cx and vbl, 0.3 V apart at ss_cold and 0.2 V the other way at ff_hot, so the pairs
* are long to keep DIBL out of the balance.
XMT1 ta ibp_ota vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ two units, 2 uA, sets the sense gm
XMT2 tb ibp_ota vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1 cx o1p ta vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58              $ lvt for gates near 0.6 V, 60 um2, a quarter of the area costs 2 mV of spread
XMA2 vbl vref ta vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB1 cx o1n tb vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB2 vbl vref tb vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CURRENT MIRRORS
XMX cx cx vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ two units, long against the drain step to vbl
XMY vbl cx vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ three units, 3:2 sets the gain and the balance current
XMZ vbl vbl vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58                     $ 1 uA unit, master of the loads

* REPLICA OF THE SECOND-STAGE INPUT
XMRS vref ibp_ota vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1 uA
XMR vref vref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ one stage2 unit at the same current

.ends
