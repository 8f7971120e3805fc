* noise: input-referred noise at 50 kHz, choppers static in phase 1
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice

* An operating point cannot remember the reset that holds vg at vcm_in, and the pseudo-resistors
* reach 1e16 Ohm at ss_cold. Rhold stands for the reset's hold. The choppers that close the loop at DC
* are static here, so Gdc closes it with 1 pS in phase 1. Both add nothing at 50 kHz.

Vdd vdda 0 {vdd}
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Ven en 0 {vdd}
Vrst rst 0 0
Vrrl rrl_en 0 0
Vcm cm 0 0.5
Vsig sp cm dc 0 ac 1
Xdet sp cm inp inn 0 detector

* AMPLIFIER, AS IN chopamp, WITH vg HELD
Xclk vdda 0 phi1 phi2 en rst rrl_en c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb hold clk2x pd clock_driver
Xbias vdda 0 pd ibn_ota ibn_cas ibn_s2 ibn_rrl ibp_ota ibp_cas vcm_in vcm_out bias
Xcore vdda 0 inp inn outp outn o1p o1n vgp vgn c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb
+ ibn_ota ibn_cas ibp_ota ibp_cas vcm_in core
Xs2 vdda 0 o1p o1n outp outn vcm_out ibn_s2 rsts rstsb stage2
* The ripple loop is held (rrl_en low) with Gm3 biased. With static choppers it would close a DC
* feedback of Gm3 Cs / Cint around the second stage and wreck the figures.
Xrrl vdda 0 outp outn o1p o1n c1 c1b c2 c2b hold ibn_rrl ripple_loop
Rholdp vgp vcm_in 1T noisy=0
Rholdn vgn vcm_in 1T noisy=0
Gdcp vgp 0 outp outn 1p
Gdcn vgn 0 outn outp 1p
Xload outp outn 0 output_load

.control
set num_threads=1
op
* the bias must have started, else the spectrum means nothing
let idd = -i(vdd)
if idd < 20u
  echo "bias did not start: supply current" $&idd
  quit 1
end
set noise_detailed
noise v(outp,outn) Vsig lin 3 49k 51k 1
setplot noise1
let vn_nv = inoise_spectrum[1]*1e9
print vn_nv

* every device's share, for the contribution table
set filetype=ascii
write noise_detail.raw
.endc
.end
