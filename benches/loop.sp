* loop: phase margins of the differential loop and of CMFB1 and CMFB2, choppers static
.include design/chopamp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/core_wires.spice

* An operating point cannot remember the reset that holds vg at vcm_in, and the pseudo-resistors
* reach 1e16 Ohm at ss_cold. Rhold stands for the reset's hold. The choppers that close the loop at DC
* are static here, so Gdc closes it with 1 pS, its sign following the feedback chopper's phase.

Vdd vdda 0 {vdd}
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Ven en 0 {vdd}
Vrst rst 0 0
Vrrl rrl_en 0 0
Vcm cm 0 0.5
Xdet cm cm inp inn 0 detector

Xclk vdda 0 phi1 phi2 en rst rrl_en c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb hold clk2x pd clock_driver
Xbias vdda 0 pd ibn_ota ibn_cas ibn_s2 ibn_rrl ibp_ota ibp_cas vcm_in vcm_out bias

* DIFFERENTIAL LOOP AND CMFB2, BROKEN OUTSIDE THE CORE
Xcore vdda 0 inp inn xp xn o1p o1n vgp vgn c1 c1b c2 c2b i1 i1b i2 i2b rstv rsts rstsb
+ ibn_ota ibn_cas ibp_ota ibp_cas vcm_in core
Xs2 vdda 0 o1p o1n outp outn rsts rstsb vbp_x stage2_amp
Xcmfb2 vdda 0 outp outn vcm_out ibn_s2 vbp_y cmfb2
* The ripple loop is held (rrl_en low) with Gm3 biased. With static choppers it would close a DC
* feedback of Gm3 Cs / Cint around the second stage and wreck the figures.
Xrrl vdda 0 outp outn o1p o1n c1 c1b c2 c2b hold ibn_rrl ripple_loop
Xload outp outn 0 output_load
Rholdp vgp vcm_in 1T
Rholdn vgn vcm_in 1T
Gdcp vgp 0 xp xn 1p
Gdcn vgn 0 xn xp 1p

* CMFB1, BROKEN INSIDE THE FIRST STAGE
* A schematic copy, with the wire estimates of the core's blocks at their ports. Each copy has its
* own bias, because the bias lines end in diodes inside each first stage.
Xbias_s vdda 0 pd ibn_ota_s ibn_cas_s ibn_s2_s ibn_rrl_s ibp_ota_s ibp_cas_s vcm_in_s vcm_out_s bias
Xin_s vdda 0 inp inn ap_s an_s i1 i1b i2 i2b rsts rstsb input_chopper
Xcap_s vdda 0 ap_s an_s fp_s fn_s vgp_s vgn_s vcm_in_s rstv capacitor_array
Xfb_s vdda 0 outp_s outn_s fp_s fn_s c1 c1b c2 c2b rsts rstsb feedback_chopper
Xota_s vdda 0 vgp_s vgn_s o1p_s o1n_s c1 c1b c2 c2b ibn_ota_s ibn_cas_s ibp_ota_s ibp_cas_s vbl_x ota_amp
Xcmfb1_s vdda 0 o1p_s o1n_s vbl_y ibp_ota_s cmfb1
Xs2_s vdda 0 o1p_s o1n_s outp_s outn_s vcm_out_s ibn_s2_s rsts rstsb stage2
Xrrl_s vdda 0 outp_s outn_s o1p_s o1n_s c1 c1b c2 c2b hold ibn_rrl_s ripple_loop
Xload_s outp_s outn_s 0 output_load
Xwires_s 0 inp inn ap_s an_s fp_s fn_s outp_s outn_s vgp_s vgn_s o1p_s o1n_s vbl_x core_wires
Rholdp_s vgp_s vcm_in_s 1T
Rholdn_s vgn_s vcm_in_s 1T
Gdcp_s vgp_s 0 fn_s fp_s 1p
Gdcn_s vgn_s 0 fp_s fn_s 1p

* Injection sources: y is the driving side, x the loaded side, T = -v(y)/v(x).
* A voltage injected alone reads T high where the driving side's impedance is not small against the
* load: at vbl (the master's 1/gm) and at vbp (CMFB2's diode against XRLP, XRLN and the output gates),
* so the CMFB margins printed here are upper bounds.
Vdp outp xp dc 0 ac 0
Vdn outn xn dc 0 ac 0
V1 vbl_y vbl_x dc 0 ac 0
V2 vbp_y vbp_x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vsup = v(vdda)
set supply = $&vsup
foreach phase 1 2
  if $phase = 2
    alter Vphi1 dc = 0
    alter Vphi2 dc = $supply
    alter Gdcp gain = -1p
    alter Gdcn gain = -1p
  end
  op
  let idd = -i(vdd)
  echo "supply current" $&idd
  if idd < 40u
    echo "bias did not start: supply current" $&idd
    quit 1
  end

  * differential loop
  alter Vdp acmag = 0.5
  alter Vdn acmag = -0.5
  ac dec 20 10 100meg
  let t = -(v(outp) - v(outn))/(v(xp) - v(xn))
  let re = real(t)
  let im = imag(t)
  wrdata loop_differential_$phase re im
  alter Vdp acmag = 0
  alter Vdn acmag = 0

  * CMFB1
  alter V1 acmag = 1
  ac dec 20 10 100meg
  let t = -v(vbl_y)/v(vbl_x)
  let re = real(t)
  let im = imag(t)
  wrdata loop_cmfb1_$phase re im
  alter V1 acmag = 0

  * CMFB2
  alter V2 acmag = 1
  ac dec 20 10 100meg
  let t = -v(vbp_y)/v(vbp_x)
  let re = real(t)
  let im = imag(t)
  wrdata loop_cmfb2_$phase re im
  alter V2 acmag = 0
end
.endc
.end
