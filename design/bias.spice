.subckt bias vdda vssa pd ibn_ota ibn_cas ibn_s2 ibn_rrl ibp_ota ibp_cas vcm_in vcm_out

* POWER-DOWN LOGIC
XPDP pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter, long for low leakage
XPDN pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter

* BETA MULTIPLIER
XMP1 pleft pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at 1.62 V, long for ro
XMPC1 ncas pcas pleft vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, wide for low Vsg
XRN ncas nbias vssa sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm, sets 0.15 V across the NMOS mains
XMNC1 nbias ncas nleft vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, same width as unit
XMN1 nleft nbias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, weak inversion at 0.5 uA
XMP2 pright pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMP1
XMPC2 pbias pcas pright vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMPC1
XRP pbias pcas vssa sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm, sets 0.15 V across the PMOS mains
XMNC2 pcas ncas nright vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8 $ 8 units, keeps XMN2 Vds equal to XMN1
XMN2 nright nbias degen vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8 $ K = 8 units
XR degen vssa vssa sky130_fd_pr__res_high_po w=0.69 l=290 $ 137 kohm, sets 0.5 uA at tt

* START-UP
* In power-down start is precharged to vdda. When pd falls, XST1 pulls pbias
* down until the core current lifts nbias and XST3 discharges start, after
* which the start-up draws only leakage.
XST1 pbias start start_tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the kick to a few uA
XST2 start_tail pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the kick path in power-down
XST3 start nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, releases start early
XST4 start pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, svt for low leakage
XST5 start vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, lifts start on a ramp with pd low

* POWER-DOWN SWITCHES
XSPB pbias pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum leakage switch
XSPC pcas pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum leakage switch
XSNB nbias pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum leakage switch
XSNC ncas pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum leakage switch

* CURRENT SOURCES
XOP1 ota_top pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ two units, 1 uA
XOPC1 ibn_ota pcas ota_top vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ two cascode units
XOP2 cas_top pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ two units, 1 uA
XOPC2 ibn_cas pcas cas_top vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ two cascode units
XOP3 s2_top pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ two units, 1 uA
XOPC3 ibn_s2 pcas s2_top vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ two cascode units
XOP4 rrl_top pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ two units, 1 uA
XOPC4 ibn_rrl pcas rrl_top vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ two cascode units
XCL1 ibn_ota pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, minimum leakage
XCL2 ibn_cas pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, minimum leakage
XCL3 ibn_s2 pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, minimum leakage
XCL6 ibn_rrl pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, minimum leakage

* CURRENT SINKS
XON1 ota_bottom nbias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2 $ two units, 1 uA
XONC1 ibp_ota ncas ota_bottom vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2 $ two cascode units
XON2 cas_bottom nbias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2 $ two units, 1 uA
XONC2 ibp_cas ncas cas_bottom vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2 $ two cascode units
XCL4 ibp_ota pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, minimum leakage
XCL5 ibp_cas pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, minimum leakage

* COMMON-MODE REFERENCES
* tap = a*Vgs(XMO) + PTAT drop of the replica current, close to zero TC.
* XMR and XMF run at the same current density and source voltage, so
* vcm_in follows tap and vcm_out sits one Vgs above it.
XVP1 ctat_top pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 0.5 uA
XVPC1 ctat pcas ctat_top vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMO ctat ctat vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CTAT diode, moderate inversion
XRA ctat tap vssa sky130_fd_pr__res_high_po w=0.35 l=1080 $ 1.08 Mohm, divider top
XRB tap vssa vssa sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kohm, trims vcm_in to 0.15 V
XVP2 vcm_out_top pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ double length, about 0.25 uA
XVPC2 vcm_out pcas vcm_out_top vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMR vcm_out vcm_out tap vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of XMF at half current
XMF vdda vcm_out vcm_in vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ follower, twice XMR
XMFS vcm_in nbias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, 0.5 uA follower bias
XCIN vcm_in vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF decoupling for the reset load
XSVO vcm_out pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down pull-down
XSVI vcm_in pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down pull-down

* Hold vcm_out low while start is high. The follower sinks only its 0.5 uA
* bias, so a gate overshoot during the kick would leave vcm_in high for
* tens of microseconds.
XSVS vcm_out start vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, gate load on start

* WIRE LOADS
* Estimated wire loads, to be removed once drawn.
Cw1 pbias vssa 40f
Cw2 pcas vssa 40f
Cw3 nbias vssa 30f
Cw4 ncas vssa 30f
Cw5 ibn_ota vssa 50f
Cw6 ibn_cas vssa 50f
Cw7 ibn_s2 vssa 50f
Cw12 ibn_rrl vssa 50f
Cw8 ibp_ota vssa 50f
Cw9 ibp_cas vssa 50f
Cw10 vcm_in vssa 50f
Cw11 vcm_out vssa 50f

.ends bias
