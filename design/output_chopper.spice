.subckt output_chopper vdda vssa fa fb na nb pa pb qa qb c1 c1b c2 c2b
* NMOS QUAD AT THE FOLDING NODES
XN1 fa c1 na vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 13 uA at 0.3 V, Ron near 1 kOhm
XN2 fb c1 nb vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 fa c2 nb vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 fb c2 na vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ANTENNA DIODES
* Area and perimeter are in the kit's scaled units (1e12 per um2, 1e6 per um), as Magic extracts them.
Xant_c1 vssa c1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8   $ kit minimum 0.45 x 0.45, the metal ratio limit rises from 400 to 845 (2200 per um2 of diode), above the 618 the c lines reach
Xant_c2 vssa c2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8   $ as on c1

* PMOS QUAD AT THE LOAD DRAINS
XP1 pa c1b qa vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 5 uA near vdda, Ron near 1 kOhm
XP2 pb c1b qb vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 pa c2b qb vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 pb c2b qa vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
