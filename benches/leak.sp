* Virtual-ground leakage and pseudo-resistor
.include design/capacitor_array.spice

* The pseudo-resistor's inner nodes see about 1e-16 S at ss_cold and do not converge with gmin at 1e-15.
* gmin is raised to condition them, and its share is taken out of every figure below, so it sets none of them.
.option gmin=1e-12

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vcm vcm_in 0 0.15

* RESET OPEN
Vrstv rstv 0 0

* BOTTOM PLATES AT THEIR DC LEVELS
Vap ap 0 0.5
Van an 0 0.5
Vfp fp 0 0.67
Vfn fn 0 0.67

* VIRTUAL GROUND HELD AT VCM_IN
Vhold_p vgp vcm_in 0
Vhold_n vgn vcm_in 0

Xarray vdda vssa ap an fp fn vgp vgn vcm_in rstv capacitor_array

* PSEUDO-RESISTOR WELLS
* The FET models carry no n-well junction, so each well's diode to the substrate is added here at the
* drawn well's area and perimeter, the N side 10 % larger. Both wells are tied to vcm_in.
.param well_area=115.51 well_perim=54.44
Dwell_p vssa vcm_in sky130_fd_pr__model__parasitic__diode_ps2nw area={well_area} pj={well_perim}
Dwell_n vssa vcm_in sky130_fd_pr__model__parasitic__diode_ps2nw area={1.1*well_area} pj={1.1*well_perim}

.control
set num_threads=1
op

* Must equal the .option above
let gmin = 1e-12

* LEAKAGE INTO VGP
* Counted as magnitudes: the off reset switch's channel, and the drain junction (less gmin times its voltage),
* GIDL, impact-ionization and gate currents of both devices with a drain on vgp. The pseudo-resistor's
* channel is the resistor itself and is left out. The kit's FET model has no n-well to substrate junction,
* so the leakage of the pseudo-resistor wells is added below as diodes.
let rst_channel = abs(@m.xarray.xreset_p.msky130_fd_pr__nfet_01v8[id])
let rst_junction = abs(@m.xarray.xreset_p.msky130_fd_pr__nfet_01v8[ibd] - gmin*(@m.xarray.xreset_p.msky130_fd_pr__nfet_01v8[vbs] - @m.xarray.xreset_p.msky130_fd_pr__nfet_01v8[vds]))
let rst_other = abs(@m.xarray.xreset_p.msky130_fd_pr__nfet_01v8[igidl]) + abs(@m.xarray.xreset_p.msky130_fd_pr__nfet_01v8[isub]) + abs(@m.xarray.xreset_p.msky130_fd_pr__nfet_01v8[igd]) + abs(@m.xarray.xreset_p.msky130_fd_pr__nfet_01v8[igcd])
let pseudo_junction = abs(@m.xarray.xpseudo_p1.msky130_fd_pr__pfet_01v8_lvt[ibd] - gmin*(@m.xarray.xpseudo_p1.msky130_fd_pr__pfet_01v8_lvt[vbs] - @m.xarray.xpseudo_p1.msky130_fd_pr__pfet_01v8_lvt[vds]))
let pseudo_other = abs(@m.xarray.xpseudo_p1.msky130_fd_pr__pfet_01v8_lvt[igidl]) + abs(@m.xarray.xpseudo_p1.msky130_fd_pr__pfet_01v8_lvt[isub]) + abs(@m.xarray.xpseudo_p1.msky130_fd_pr__pfet_01v8_lvt[igd]) + abs(@m.xarray.xpseudo_p1.msky130_fd_pr__pfet_01v8_lvt[igcd])
let i_leak = rst_channel + rst_junction + rst_other + pseudo_junction + pseudo_other

* PSEUDO-RESISTOR AT VGP
* Each diode-connected device is a conductance gds + gbd between its drain and its well node, two in series.
* The off reset switch is in parallel with them.
let g_p1 = @m.xarray.xpseudo_p1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xarray.xpseudo_p1.msky130_fd_pr__pfet_01v8_lvt[gbd] - gmin
let g_p2 = @m.xarray.xpseudo_p2.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xarray.xpseudo_p2.msky130_fd_pr__pfet_01v8_lvt[gbd] - gmin
let g_rst = @m.xarray.xreset_p.msky130_fd_pr__nfet_01v8[gds] + @m.xarray.xreset_p.msky130_fd_pr__nfet_01v8[gbd] - gmin
let r_pr = 1/(1/(1/g_p1 + 1/g_p2) + g_rst)

* The two sides are taken to differ by 10 % of the leakage into vg. The wells' own leakage is
* drawn from vcm_in and passes through neither pseudo-resistor, so it is printed apart.
let i_leak_fa = i_leak*1e15
let i_well_fa = abs(@dwell_n[id] - @dwell_p[id])*1e15
let r_pr_gohm = r_pr/1e9
let vg_shift_mv = 0.1*i_leak*r_pr*1e3
print i_leak_fa
print i_well_fa
print r_pr_gohm
print vg_shift_mv
.endc

.end
