* DETECTOR
* Square-law detector outputs as 5 kOhm (unless rsource is given) and 2 pF per side.
.subckt detector sp sn inp inn vssa rsource=5k
Rp sp inp {rsource}
Rn sn inn {rsource}
Cp inp vssa 2p
Cn inn vssa 2p
.ends

* CHOPPER CLOCK
* 50 kHz unless period is given, two phases non-overlapping by 20 ns, 2 ns edges, through 100 Ohm.
.subckt chopper_clock phi1 phi2 vssa vhigh=1.8 period=20u
V1 p1 vssa pulse(0 {vhigh} 20n 2n 2n {period/2-24n} {period})
V2 p2 vssa pulse(0 {vhigh} {period/2+20n} 2n 2n {period/2-24n} {period})
R1 p1 phi1 100
R2 p2 phi2 100
.ends

* OUTPUT LOAD
.subckt output_load outp outn vssa
C1 outp vssa 2p
C2 outn vssa 2p
.ends
