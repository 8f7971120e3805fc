.subckt ripple_loop vdda vssa outp outn o1p o1n c1 c1b c2 c2b hold ibn_rrl

* The loop is first order with tau_rrl = Cc Cint / (Gm3 Cs), 10 pF x 1.15 pF / (3 uS x 0.5 pF), near 8 us at tt.
* It scales with the MIM capacitors and with res_high_po through Gm3, so it runs longer at the slow corners.
* Every NMOS source below ibn_rrl and every PMOS source below pbr sits on a res_high_po, 0.22 V and 0.3 V
* at tt. The resistors take the current noise toward 4kT/R, and the masters carry the same drop.

* NMOS MASTER
XMB1 ibn_rrl ibn_rrl mb1 vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ 0.5 uA unit, wide so the drop goes to the resistor
XRB1 mb1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=440                                             $ 440 kOhm, 0.22 V a unit
XMB2 ibn_rrl ibn_rrl mb2 vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ second unit, 1 uA from the bias in all
XRB2 mb2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=440

* PMOS MASTERS
* pbs is plain, for the delay chain and the common-mode tail. pbr is degenerated, for the Gm3 return
* sources and the o1 replica.
XMPS pbs ibn_rrl mps vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 0.5 uA into pbs
XRPS mps vssa vssa sky130_fd_pr__res_high_po w=0.35 l=440
XMPD pbs pbs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=12 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ two 0.25 uA units
XMPR pbr ibn_rrl mpr vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 0.5 uA into pbr
XRPR mpr vssa vssa sky130_fd_pr__res_high_po w=0.35 l=440
XMRD pbr pbr rd vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ two 0.25 uA units
XRRD vdda rd vssa sky130_fd_pr__res_high_po w=0.35 l=600                                              $ 600 kOhm, 0.3 V

* O1 REPLICA
* vo1r sits at the gate-source voltage of stage2's input NMOS, 0.25 uA in W/L of 0.445 against 1 uA
* in 4/2. It is the gap clamp's level and the reference of Gm3's source level. Its W is trimmed to
* where CMFB1 holds o1 in nominal runs with the core extracted: within 2.4 mV at the four corners.
* A change of stage2's input device or of CMFB1 is followed by resizing XMRN alone.
XMRP vo1r pbr rr vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ one 0.25 uA unit
XRRP vdda rr vssa sky130_fd_pr__res_high_po w=0.35 l=1200
XMRN vo1r vo1r vssa vssa sky130_fd_pr__nfet_01v8 w=1.78 l=4 ad=0.5162 as=0.5162 pd=4.14 ps=4.14              $ stage2's density, W trimmed to hold vo1r within 5 mV of o1
XCR vo1r vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                    $ 200 fF, holds the level through the gap

* SENSE CAPACITORS
XCSP sp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8                                                  $ 0.5 pF, bottom plate on the driven output
XCSN sn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* DEMODULATING CHOPPER
Xdp1_n sp c1 xp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, carries a few nA
Xdp1_p sp c1b xp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt, nodes near 1.1 V at ss_cold
Xdn1_n sn c1 xn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn1_p sn c1b xn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdp2_n sp c2 xn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdp2_p sp c2b xn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn2_n sn c2 xp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn2_p sn c2b xp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INTEGRATOR
* The residual ripple is twice the integrator's offset. With 120 um2 a device one sample in 30 read 2.3 mV, so the pair is 480 um2.
XMT it ibn_rrl itr vssa sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 1 uA tail
XRT itr vssa vssa sky130_fd_pr__res_high_po w=0.35 l=220
XM1 yn xp it vssa sky130_fd_pr__nfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58             $ weak inversion, sigma near 0.3 mV a pair
XM2 yp xn it vssa sky130_fd_pr__nfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
XM3 yn vbq vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ long keeps its share near 0.3 mV, wide for the swing at ss_cold
XM4 yp vbq vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCIP xp yn sky130_fd_pr__cap_mim_m3_1 w=24 l=24                                                         $ 1.15 pF with Gm3 halved keeps tau_rrl near 8 us, bottom plate on the output
XCIN xn yp sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* DELAYED RELEASE
* The integrator is released 11 to 22 us after hold falls (ff_hot to ss_cold), once the output has
* mostly settled from the reset. Released at once, the output's settling step reaches it as 0.55 dVout Cs / Cint and with
* 1 V out drives Gm3 near the end of its range.
XDC dly vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                                     $ 1 pF, about 0.05 uA reaches the trip in 11 to 22 us
XDP1 dly_1 pbs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ five units in series, about 0.05 uA
XDP2 dly_2 pbs dly_1 vdda sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP3 dly_3 pbs dly_2 vdda sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP4 dly_4 pbs dly_3 vdda sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP5 dly pbs dly_4 vdda sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN dly hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ empties the 1 pF within the reset
XWN wait dly vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ long, limits the current while dly ramps through the trip
XWP wait dly vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNA holdib hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NOR of hold and wait
XLNB holdib wait vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPA holdib_s hold vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98
XLPB holdib wait holdib_s vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98
XINV holdi holdib vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ four switch gates
XIPV holdi holdib vdda vdda sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98

* HOLD SWITCHES
* Closing them puts the integrator in unity feedback, so Cint holds no charge and the inputs sit at the output common mode.
Xhp_n xp holdi yn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, little charge on Cint at release
Xhp_p xp holdib yn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhn_n xn holdi yp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhn_p xn holdib yp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT COMMON MODE
* Back-to-back lvt PMOS across each Cint hold the inputs at the output common mode against junction
* leakage once the hold opens. They carry only the integrator's own swing, so Cint keeps its charge.
Xpr_p1 xp xp_well xp_well xp_well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on vg, GOhm range
Xpr_p2 yn xp_well xp_well xp_well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_n1 xn xn_well xn_well xn_well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_n2 yp xn_well xn_well xn_well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INTEGRATOR COMMON MODE
* The loop holds Gm3's source level (gsm, the middle of its degeneration) a PTAT margin below vo1r, which
* leaves Gm3 saturated under o1 and gives the tails all the headroom that o1 allows. The sense is
* resistive, so it stays linear over the whole integrator swing.
XMCT tcm pbs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=12 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.5 uA tail from the plain master, for headroom
XRCM tcm tcs vssa sky130_fd_pr__res_high_po w=0.35 l=400                                              $ 400 kOhm at 0.25 uA, a 0.1 V margin
XMCA ncm gsm tcs tcm sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ lvt, gates at 0.4 to 0.65 V
XMCB vssa vo1r tcm tcm sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN ncm ncm vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ 1:2 into the load master
XMCS vbq ncm vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD vbq vbq vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58                $ 1:1 master of the loads
XCCP yp vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                                   $ 1 pF, dominant pole of the common-mode loop
XCCN yn vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* GM3
* yp drives gn and yn drives gp, which makes the loop negative with the chopper order below.
XMGT1 gs1 ibn_rrl gt1 vssa sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 uA a side, the most that Gm3 can return
XRGT1 gt1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=220                                             $ 220 kOhm, 0.25 V at ss_hot with 0.19 V left for the tail
XMGT2 gs2 ibn_rrl gt2 vssa sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRGT2 gt2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=220
XMG1 gn yp gs1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                $ lvt, weak inversion
XMG2 gp yn gs2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRG1 gs1 gsm vssa sky130_fd_pr__res_high_po w=0.35 l=250                                                 $ 500 kOhm in all, Gm3 near 3 uS differential
XRG2 gsm gs2 vssa sky130_fd_pr__res_high_po w=0.35 l=250
XMGS1 gn pbr gr1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ returns the 1 uA, only the difference leaves
XRGS1 vdda gr1 vssa sky130_fd_pr__res_high_po w=0.35 l=300
XMGS2 gp pbr gr2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGS2 vdda gr2 vssa sky130_fd_pr__res_high_po w=0.35 l=300

* MODULATING CHOPPER
Xmp1_n gp c1 o1p vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, little charge into o1p/o1n
Xmp1_p gp c1b o1p vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn1_n gn c1 o1n vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn1_p gn c1b o1n vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp2_n gp c2 o1n vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp2_p gp c2b o1n vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn2_n gn c2 o1p vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn2_p gn c2b o1p vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GAP CLAMP
* In the non-overlap gap both c1b and c2b are high, and gp and gn are held at vo1r. Gm3's current then
* has a path, and gp - gn does not build up a charge that the next phase would put on o1.
Xgp1 gp c1b gpc vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, gates swing the full rail against 0.6 V
Xgp2 gpc c2b vo1r vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn1 gn c1b gnc vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn2 gnc c2b vo1r vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS, REMOVED ONCE DRAWN
* Each MIM bottom plate adds about 10 % of its value to the node it sits on.
Cwop outp vssa 60f
Cwon outn vssa 60f
Cwyp yp vssa 220f
Cwyn yn vssa 220f
Cwsp sp vssa 10f
Cwsn sn vssa 10f
Cwxp xp vssa 10f
Cwxn xn vssa 10f
Cwgp gp vssa 10f
Cwgn gn vssa 10f
Cwgpc gpc vssa 3f
Cwgnc gnc vssa 3f
Cwo1p o1p vssa 10f
Cwo1n o1n vssa 10f
Cwvbq vbq vssa 10f
Cwpbs pbs vssa 10f
Cwpbr pbr vssa 15f
Cwvo1r vo1r vssa 30f
Cwgsm gsm vssa 5f
Cwgt1 gt1 vssa 3f
Cwgt2 gt2 vssa 3f
Cwgr1 gr1 vssa 3f
Cwgr2 gr2 vssa 3f
Cwmb1 mb1 vssa 2f
Cwmb2 mb2 vssa 2f
Cwmps mps vssa 2f
Cwmpr mpr vssa 2f
Cwrd rd vssa 2f
Cwrr rr vssa 2f
Cwitr itr vssa 3f
Cwtcs tcs vssa 3f
Cwtcm tcm vssa 5f
Cwncm ncm vssa 5f
Cwdly dly vssa 5f
Cwholdi holdi vssa 5f
Cwholdib holdib vssa 5f
Cwibn ibn_rrl vssa 20f

.ends
