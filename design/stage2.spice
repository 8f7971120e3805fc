.subckt stage2 vdda vssa o1p o1n outp outn vcm_out ibn_s2 rsts rstsb
Xamp vdda vssa o1p o1n outp outn rsts rstsb vbp stage2_amp
Xcmfb vdda vssa outp outn vcm_out ibn_s2 vbp cmfb2
.ends

.subckt stage2_amp vdda vssa o1p o1n outp outn rsts rstsb vbp
* COMMON-SOURCE STAGES
XM1 outp o1p vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ 5 uA, gm2 near 100 uS
XM2 outn o1n vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 5 uA load
XM4 outn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MILLER COMPENSATION
XRZP o1p zp vssa sky130_fd_pr__res_high_po w=1 l=40                                            $ nulling zero near 1/gm2
XRZN o1n zn vssa sky130_fd_pr__res_high_po w=1 l=40
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 w=71 l=71                                              $ 10 pF, GBW near 2.7 MHz at tt
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* RESET SHORT
XSN outp rsts outn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP outp rstsb outn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS, REMOVED ONCE DRAWN
* The MIM bottom plates sit on outp and outn, so their 10 % parasitic is counted there.
Cwop outp vssa 1.03p
Cwon outn vssa 1.03p
Cwzp zp vssa 20f
Cwzn zn vssa 20f
.ends

.subckt cmfb2 vdda vssa outp outn vcm_out ibn_s2 vbp
* AVERAGING RESISTORS
* The sense node draws no DC current, so the resistors load only the differential signal, against
* about 1.2 Mohm of output resistance at ss_cold.
XRAP outp sense vssa sky130_fd_pr__res_high_po w=0.35 l=2000    $ 1.9 Mohm, costs 4 dB of the class-A gain
XRAN outn sense vssa sky130_fd_pr__res_high_po w=0.35 l=2000

* SENSE PAIR
XMBN ibn_s2 ibn_s2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA master of the tail
XMT1 tail ibn_s2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ two units, 2 uA
XMT2 tail ibn_s2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1 vdda sense tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps the tail saturated
XMA2 vbp vcm_out tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 1:5 master of the loads

* ESTIMATED WIRE LOADS, REMOVED ONCE DRAWN
Cwsense sense vssa 20f
Cwvbp vbp vssa 10f
.ends
