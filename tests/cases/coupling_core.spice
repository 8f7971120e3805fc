* Extracted-style core netlist with known couplings, for the coupling measurement
.subckt core vgp vgn fp fn c1 c1b c2 c2b i1 i1b i2 i2b vssa
X0 vgp fp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
C0 c1 vgp 0.120f
C1 vgn c1 0.100f
C2 c1b vgp 30a
C3 c1b vgn 30e-18
C4 i2 vgn 0.05f
C5 fp vgp 0.2f
C6 vgp fp 0.15f
C7 fn vgn 0.1f
+
C8 vgp vssa 2.5p
.ends
