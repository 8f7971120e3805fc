* Extracted-style core netlist with known couplings, for the coupling measurement
.subckt core vgp vgn ap an fp fn c1 c1b c2 c2b i1 i1b i2 i2b vssa
X0 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
X1 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
X2 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
X3 vgn an sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
X4 vgp fp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
X5 vgn fn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
C0 c1 vgp 0.120f
C1 vgn c1 0.100f
C2 c1b vgp 30a
C3 c1b vgn 30e-18
C4 i2 vgn 0.05f
C5 ap vgp 10f
C6 vgp ap 1.0e-15
C7 fp vgp 5.2f
C8 vgp fp 0.65f
C9 an vgn 11f
C10 fn vgn 5.3f
+
C11 vgp vssa 2.5p
.ends
