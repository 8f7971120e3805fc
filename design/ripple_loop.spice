.subckt ripple_loop vdda vssa outp outn o1p o1n c1 c1b c2 c2b hold ibn_rrl vcm_out

* The loop is first order with tau_rrl = Cc Cint / (Gm3 Cs) = 10 pF x 2 pF / (5 uS x 0.5 pF) = 8 us at tt.
* It scales with the MIM capacitors and with res_high_po through Gm3, so it runs longer at the slow corners.

* BIAS MASTERS
XMB1 ibn_rrl ibn_rrl vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 0.5 uA unit, W/L of 1/2 so the tails need only 0.1 V
XMB2 ibn_rrl ibn_rrl vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ second unit, 1 uA from the bias in all
XMPS pbs ibn_rrl vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 0.5 uA into the PMOS master
XMPD pbs pbs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=12 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ two 0.25 uA units, long for low noise in the Gm3 sources

* SENSE CAPACITORS
XCSP sp outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8                                                  $ 0.5 pF, bottom plate on the driven output
XCSN sn outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* DEMODULATING CHOPPER
Xdp1_n sp c1 xp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, carries a few nA
Xdp1_p sp c1b xp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt, nodes near vcm_out
Xdn1_n sn c1 xn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn1_p sn c1b xn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdp2_n sp c2 xn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdp2_p sp c2b xn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn2_n sn c2 xp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn2_p sn c2b xp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INTEGRATOR
* The residual ripple is twice the integrator's offset, so the pair and loads are sized for sigma near 0.45 mV.
XMT it ibn_rrl vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 1 uA tail
XM1 yn xp it vssa sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58                $ 120 um2, weak inversion, sigma 0.34 mV a pair
XM2 yp xn it vssa sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM3 yn vbq vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58                    $ low gm keeps its share near 0.3 mV, W/L for headroom at ss_cold
XM4 yp vbq vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCIP xp yn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                                     $ 2 pF, bottom plate on the output
XCIN xn yp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* DELAYED RELEASE
* The integrator is released 10 to 20 us after hold falls (ff_hot to ss_cold), once the output has
* mostly settled from the reset. Released at once, the output's settling step reaches it as 0.55 dVout Cs / Cint and with
* 1 V out drives Gm3 near the end of its range.
XDC dly vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                                     $ 1 pF, about 0.05 uA reaches the trip in 10 to 20 us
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
* Back-to-back lvt PMOS to vcm_out hold the input common mode against junction leakage once the hold opens.
Xpr_p1 xp xp_well xp_well vcm_out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on vg, GOhm range so Cint keeps its charge
Xpr_p2 vcm_out xp_well xp_well vcm_out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_n1 xn xn_well xn_well vcm_out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_n2 vcm_out xn_well xn_well vcm_out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INTEGRATOR COMMON MODE
XMCT1 ta ibn_rrl vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ 0.5 uA tail
XMCT2 tb ibn_rrl vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA1 vdda yp ta vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ W/L of 1, low gm for the loop's margin
XMCA2 vbq vcm_out ta vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB1 vdda yn tb vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB2 vbq vcm_out tb vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD vbq vbq vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ 1:1 master of the loads
XCCP yp vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                                   $ 1 pF, dominant pole of the common-mode loop
XCCN yn vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* GM3
* yp drives gn and yn drives gp, which makes the loop negative with the chopper order below.
XMGT1 gs1 ibn_rrl vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA a side, so the range is 1 uA at tt and 0.75 uA at ss_cold
XMGT2 gs2 ibn_rrl vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1 gn yp gs1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                $ lvt for tail headroom under vcm_out
XMG2 gp yn gs2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRG gs1 gs2 vssa sky130_fd_pr__res_high_po w=0.35 l=250                                                  $ 250 kOhm and 2/gm of the pair, Gm3 near 5 uS, linear to 0.15 V a side
XMGS1 gn pbs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=12 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ returns the 1 uA, only the difference leaves
XMGS2 gp pbs vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=12 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MODULATING CHOPPER
Xmp1_n gp c1 o1p vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, little charge into o1p/o1n
Xmp1_p gp c1b o1p vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn1_n gn c1 o1n vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn1_p gn c1b o1n vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp2_n gp c2 o1n vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp2_p gp c2b o1n vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn2_n gn c2 o1p vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn2_p gn c2b o1p vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS, REMOVED ONCE DRAWN
* Each MIM bottom plate adds about 10 % of its value to the node it sits on.
Cwop outp vssa 60f
Cwon outn vssa 60f
Cwyp yp vssa 320f
Cwyn yn vssa 320f
Cwsp sp vssa 10f
Cwsn sn vssa 10f
Cwxp xp vssa 10f
Cwxn xn vssa 10f
Cwgp gp vssa 10f
Cwgn gn vssa 10f
Cwo1p o1p vssa 10f
Cwo1n o1n vssa 10f
Cwvbq vbq vssa 10f
Cwpbs pbs vssa 10f
Cwdly dly vssa 5f
Cwholdi holdi vssa 5f
Cwholdib holdib vssa 5f
Cwibn ibn_rrl vssa 20f

.ends
