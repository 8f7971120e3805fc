.subckt stage2 vdda vssa o1p o1n outp outn vcm_out ibn_s2 rsts rstsb
Xamp vdda vssa o1p o1n outp outn rsts rstsb vbp stage2_amp
Xcmfb vdda vssa outp outn vcm_out ibn_s2 vbp cmfb2
.ends

.subckt stage2_amp vdda vssa o1p o1n outp outn rsts rstsb vbp
* PUSH-PULL OUTPUTS
* At each phase edge the feedback capacitors draw their charge from the outputs. XM3 and XM4 take
* that edge from o1 through the level shift, so both devices push, while XM5 and XM6 stay on vbp
* alone as CMFB2's direct path. With the whole PMOS behind the level shift, CMFB2 would see the
* shift's pole with no zero after it.
XM1 outp o1p vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ CMFB1's replica density for 8 uA, 64 um2 because its offset reaches the input
XM2 outn o1n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 outp pgp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=1 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ 6 uA, 170 nA/sq, where the PMOS gm/Id levels off
XM4 outn pgn vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=1 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ 2 uA, a quarter keeps CMFB2's doublet shallow
XM6 outn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LEVEL SHIFT
XCLP pgp o1p sky130_fd_pr__cap_mim_m3_1 w=38 l=38                                              $ 2.9 pF, corner near 58 kHz, so the resistor noise at 50 kHz falls
XCLN pgn o1n sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XRLP vbp pgp vssa sky130_fd_pr__res_high_po w=0.35 l=1000                                       $ 0.95 Mohm to vbp
XRLN vbp pgn vssa sky130_fd_pr__res_high_po w=0.35 l=1000

* Tie pgp and pgn to vbp while the reset is asserted. At power-up o1 rises some 0.5 V through the
* level shift and would hold XM3 and XM4 off for several time constants, leaving CMFB2 with only a
* quarter of the PMOS.
XTPN vbp rsts pgp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPP vbp rstsb pgp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNN vbp rsts pgn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNP vbp rstsb pgn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DIFFERENTIAL OUTPUT CAPACITANCE
* The edge charge leaves one output and enters the other, so a capacitor across the outputs holds
* the jump at twice its value to ground and leaves CMFB2 alone. Two halves, one bottom plate a side.
XCDP outn outp sky130_fd_pr__cap_mim_m3_1 w=39 l=39                                            $ 3 pF
XCDN outp outn sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* MILLER COMPENSATION
XRZP o1p zp vssa sky130_fd_pr__res_high_po w=1 l=40                                            $ twice 1/gm2 at the edge, zero in the left half-plane near 2 MHz
XRZN o1n zn vssa sky130_fd_pr__res_high_po w=1 l=40
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 w=71 l=71                                              $ 10 pF, GBW near 2.7 MHz at tt
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* RESET SHORT
XSN outp rsts outn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP outp rstsb outn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS, REMOVED ONCE DRAWN
* The MIM bottom plates sit on outp, outn, o1p and o1n, so their 10 % parasitic is counted there.
* pgp and pgn carry the level-shift resistor's poly as well.
Cwop outp vssa 1.35p
Cwon outn vssa 1.35p
Cwo1p o1p vssa 310f
Cwo1n o1n vssa 310f
Cwpgp pgp vssa 40f
Cwpgn pgn vssa 40f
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
XMD vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ one output unit, 1:8

* ESTIMATED WIRE LOADS, REMOVED ONCE DRAWN
Cwsense sense vssa 20f
Cwvbp vbp vssa 30f
.ends
