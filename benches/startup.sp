* startup: bias start-up from the zero-current state
.include design/bias.spice

.param tramp=10u tfall=12u

* SUPPLY AND POWER-DOWN
* pd is held high through the ramp and falls 2 us after it.
Vvdda vdda 0 pwl(0 0 {tramp} {vdd})
Vpd pd 0 pwl(0 0 {tramp} {vdd} {tfall} {vdd} {tfall+2n} 0)

Xbias vdda 0 pd ibn_ota ibn_cas ibn_s2 ibn_rrl ibp_ota ibp_cas vcm_in vcm_out bias

* TEST LOADS
Vota ibn_ota ota_load 0
Xota ota_load ota_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcas ibn_cas ibn_cas 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2 ibn_s2 ibn_s2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrrl ibn_rrl ibn_rrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpota ibp_ota ibp_ota vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpcas ibp_cas ibp_cas vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Creset vcm_in 0 25p $ virtual grounds held at vcm_in during reset

* Gear integration avoids the trapezoidal ringing that shows up as a false
* current in Vota once the time step grows.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 52u uic
let iota = i(Vota)
let pd = v(pd)
let vcm_in = v(vcm_in)
wrdata startup.dat iota vcm_in pd
.endc

.end
