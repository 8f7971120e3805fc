# Design failure notes

Each note gives what failed, the cause and the fix. Figures are from the schematic at the corner named. The first six notes come from runs in which ideal bias currents, and in the transients an ideal clock driver, stood in for blocks that were not yet written, and they say so.

## First-stage noise dominated by the current sinks
- Failure: the open-loop OTA read 43 nV/rtHz at 50 kHz (tt, ideal bias currents), above the 25 nV/rtHz share of the budget, and the closed loop read 49 nV/rtHz against the specification's 35.
- Cause: the NMOS sinks carried 13 uA at W/L = 13 in moderate inversion, so their gm was larger than that of the input pair and their noise, referred to the input, exceeded the pair's.
- Fix: sinks of W/L = 1/8 per unit (11 units of 2/16), loads of W/L = 1 (3 units of 2/2), and the folded branches cut from 5 uA to 3 uA. The OTA then read 24 nV/rtHz and the closed loop 30 nV/rtHz at tt.

## Ripple from the lvt input pair
- Failure: with mismatch on at tt (ideal bias and clock driver), one of six seeds gave 328 mV of ripple, over the 300 mV row.
- Cause: the kit gives pfet_01v8_lvt a threshold mismatch of 10.9 mV um against 5.86 mV um for pfet_01v8, so the 400 um2 lvt pair had a sigma near 0.77 mV, and the chopped offset is multiplied by pi GBW / fch (about 157 at tt).
- Fix: a pfet_01v8 pair of 300/2 (600 um2), with sigma near 0.34 mV. The six seeds then read 2 to 67 mV.

## No headroom for the regular PMOS pair at ss_cold
- Failure: with vcm_in at 0.3 V and ideal bias currents, the tail had 0.19 V left at ss_cold, and the pair's common source sat 1.0 V above its gates even at tt.
- Cause: pfet_01v8 has a threshold near 1 V at long channel in this kit, far above the 0.45 V assumed in the plan.
- Fix: vcm_in moved to 0.15 V. The tail keeps 0.34 V at ss_cold and 0.95 V at ff_hot.

## First-stage output collapsed to 0.24 V
- Failure: with ideal bias currents, o1p and o1n sat at 0.24 V, the second stage carried 0.4 nA and the output common mode rose to 1.2 V, at every corner.
- Cause: the chopped PMOS loads were 16 um long and ran into triode with 0.34 V across them, so they could not source what the sinks drew. The sinks, drawn as one wide device against a narrow master, also carried 12 uA in place of 11 uA.
- Fix: loads of 3 units of 2/2 with 0.2 V of overdrive, and every ratioed mirror built of equal units (m with mult, so that the kit scales their mismatch by the unit count). o1 then sits at 0.56 to 0.67 V over the four corners.

## Operating-point benches put the virtual ground at half of vcm_in
- Failure: in .op with ideal bias and clock driver, vgp and vgn sat at 0.14 V with vcm_in at 0.3 V.
- Cause: ngspice adds gmin (1 pS) across each junction, and the pseudo-resistor is near 1 TOhm at tt, so gmin and the pseudo-resistor divide vcm_in in two.
- Fix: the reset switches now sit in a p-well tied to vcm_in, so their gmin pulls vg towards vcm_in, and the benches that start from an operating point hold vg there through 1 TOhm (see the note on the noise and loop benches below). Transient benches start through the reset, which holds vg at vcm_in, and gmin then needs seconds to move it.

## Residual offset from the unchopped NMOS cascodes
- Failure: with mismatch on at tt (ideal bias and clock driver), the residual offset reached 36 uV in six seeds (sigma near 22 uV), which puts abs(mean) + 3 sigma above 50 uV. Mismatch in the OTA alone gave all of it.
- Cause: a threshold difference between the unchopped cascodes moves na against nb. The chopped pair and sinks see that difference at their drains in alternate phases, and their output conductance turns it into a current that the output chopper demodulates to DC. An ideal 10 mV in series with one NMOS cascode gate gave 80 uV of offset, and 10 mV on a PMOS cascode gave 11 uV. The 10/0.5 NMOS cascodes had a sigma near 2 mV.
- Fix: NMOS cascodes of 20/2 (40 um2) and PMOS cascodes of 20/1. Eight seeds at tt then read within 10 uV.

## Virtual-ground leakage worst at ss_hot, not ff_hot
- Failure: the leak bench read a vg shift of 8.5 mV at ss_hot against the 0.3 mV row, while ff_hot read 0.08 mV.
- Cause: the drain junction of the reset NMOS leaks about 0.29 pA at both 85 C corners, but the pseudo-resistor is near 300 GOhm at ss_hot and 2.9 GOhm at ff_hot, so the slow corner turns the same leakage into a 100 times larger shift.
- Fix: the reset switches sit in an isolated p-well tied to vcm_in, which holds their drain junction at zero bias. The row now holds at every corner. The kit's models have no n-well junction for the pseudo-resistor wells, so that leakage is not in the figure.

## Leak bench did not converge at ss_cold
- Failure: at ss_cold the leak bench fell back to a transient operating point for every gmin from 1e-15 down to 1e-24.
- Cause: the inner nodes of the pseudo-resistor see about 1e-16 S at -40 C.
- Fix: the bench solves with gmin at 1e-12 and builds the leakage and the resistance from the device currents and conductances with gmin's share removed. The resistance agrees within 0.4 % for gmin from 1e-14 to 1e-11.

## Input switches above 1 kOhm at ss_hot
- Failure: the input-chopper switches of 2.0 um reached 1.08 kOhm at ss_hot, above the 1 kOhm that the gain budget assumes.
- Cause: the lvt NMOS halves lose drive at 85 C with 1.62 V of supply.
- Fix: all five transmission gates of the input chopper widened to 2.2 um, giving 0.97 kOhm at ss_hot.

## Noise and loop benches found no operating point
- Failure: the noise bench read 310 nV/rtHz at ss_cold and the loop bench found no crossover there. At tt and ss_hot the operating point fell back to a transient one, and the noise bench read 35.3 nV/rtHz at ss_hot with vg 0.11 V off vcm_in.
- Cause: with the choppers static the loop is open at DC, so the operating point balances a gain near 1e5 on nothing, and the pseudo-resistor reaches 1e16 Ohm at ss_cold. The transient fallback then leaves vg wherever its ramp coupled it.
- Fix: the two benches hold vg at vcm_in through 1 TOhm, standing for the reset, and close the differential loop at DC with 1 pS through the (static) feedback path. Both are invisible at 50 kHz. Every operating point now converges without the fallback.

## Noise at ss_hot above 35 nV/rtHz
- Failure: with the operating point right, the noise bench read 35.2 nV/rtHz at ss_hot.
- Cause: at 85 C the thermal noise of the pair and sinks rises with temperature, and the 16 uA tail left no margin.
- Fix: the tail raised to 20 uA and the sinks to 13 units, with Cc raised from 8 to 10 pF so that GBW, and with it the ripple, stays where it was. ss_hot then read 32.1 nV/rtHz, and active power at tt rose from 77 to 85 uW.

## CMFB2 tails out of saturation
- Failure: the CMFB2 tail node sat at 0.10 V at ss_hot.
- Cause: vcm_out came out near 0.64 V, lower than the 0.85 V of the plan, because the bias makes it one Vgs above vcm_in, which moved to 0.15 V.
- Fix: lvt NMOS for the CMFB2 difference pairs, which lifts the tail node by about 0.15 V. The output common mode (vcm_out) sits at 0.62 to 0.73 V over the corners, which leaves room for the output swing of this product.

## Offset transient three times slower than the plan allows
- Failure: one offset run took 14 to 17 s against the 10 s that the CI budget gives it, with 14 Newton iterations for each time point.
- Cause: each pseudo-resistor was two back-to-back pairs in series, which left three inner nodes a side near 1e16 Ohm at ss_cold, and Newton struggled to converge them. With plain resistors in their place the same run took 2.8 s.
- Fix: one back-to-back pair of 0.42/20 a side, 1.9 GOhm at ff_hot, inside the 1 to 7.5 GOhm window. The analysis time of the ff_hot sample fell from 12.9 s to 6.2 s.

## Clock driver drew 3 uA with en low
- Failure: the first cut of the clock driver drew 3.15 uA at ff_hot with en low, six times the 500 nA power-down limit.
- Cause: minimum-length pfets leak about 57 nA/um at ff_hot.
- Fix: every pfet of the clock driver at l = 0.25, which leaves 1.8 nA with en low at ff_hot.

## Sequencer counted every clock edge twice
- Failure: in d_cosim the sequencer released the reset after half the intended time.
- Cause: an adc_bridge with two thresholds passes an unknown level while its input is between them, and Verilog counts 0 to x and x to 1 as two rising edges.
- Fix: one threshold at vdd/2 in every bench, and the d_cosim wrapper reads anything but a clean 1 as 0.

## Sequencer outputs unknown until the first clock edge
- Failure: rst read as 0 V in ngspice until the first clk2x edge, so the amplifier was briefly out of reset at power-up.
- Cause: d_cosim sets the inputs before any Verilog process waits, so an en that starts low gives no negedge and the asynchronous clear never runs.
- Fix: the wrapper holds its internal en high for 1 ns and then low for 1 ns at start, which clears the sequencer whatever the pin does. rst is high from 3 ns on.

## vcm_in overshoot at bias start-up
- Failure: vcm_in overshot to about 0.6 V during the start-up kick and took tens of microseconds to come back.
- Cause: the vcm_in follower sinks only its 0.5 uA bias, and the kick lifted vcm_out, its gate.
- Fix: vcm_out is held at vssa while the start-up node is high. The start-up bench now reads 2.3 to 5.3 us for the current and vcm_in together.

## Feedback chopper near 4 MOhm at mid-rail
- Failure: with standard devices the feedback-chopper switches reached 4 MOhm at mid-rail at ss_cold.
- Cause: at 1.62 V and -40 C neither the standard NMOS nor the PMOS is well on near 0.8 V.
- Fix: lvt NMOS of 0.42/0.15 with lvt PMOS of 0.42/0.35, 85 kOhm at worst over 0.5 to 1.2 V, about 10 ns on Cfb.

## Gain lost above a 0.75 V detector common mode
- Failure: at ss_cold the gain read 39.64 dB with the detector's common mode at 0.8 V (schematic, before any change here).
- Cause: the standard PMOS halves of the input switches are off near mid-rail at 1.62 V, and the lvt NMOS alone loses its drive to the body effect.
- Fix: lvt PMOS halves. At 4.4/0.35 the gain read 39.72 dB at 0.8 V and ss_cold, at 8.8/0.35 39.90 dB, and with the NMOS widened to 4.4/0.15 as well 39.96 dB (cmgain bench, schematic).

## Feedback settling resistor too long at first
- Failure: with 600 um of res_high_po_0p35 in series with each Cfb the DC gain read 40.01 to 40.05 dB over the corners (cmgain bench, schematic).
- Cause: the feedback path then settled slower than the input path through the detector, so the error after each edge changed sign.
- Fix: 450 um, which gave 39.98 to 40.00 dB on the schematic.

## Well leakage through the pseudo-resistor
- Failure: with the kit's n-well diode added to the leak bench, vg moved by 6.27 mV at ss_hot, 8.09 mV at sf_hot and 6.27 mV at ss with low resistors at 85 C, against 0.3 mV.
- Cause: each pseudo-resistor's n-well was tied to its middle node, so about 1 pA of well leakage at 85 C flowed into vg's side through the outer device of 40 to 90 GOhm.
- Fix: both wells are tied to vcm_in, which supplies that current directly. The drawn wells are 115.5 um2 each.

## Loop bench at half current
- Failure: the first cut of the loop bench with a schematic copy for the CMFB1 break stopped at ss_cold and the cold crossed corners with "bias did not start".
- Cause: both copies of the first stage hung on one set of bias lines, and each first stage ends those lines in its own diodes, so each copy took half the bias current.
- Fix: the schematic copy has its own bias block.

## Empty noise contribution table
- Failure: the first noise table listed no device.
- Cause: ngspice keeps the per-device noise vectors only when the noise command is given a points-per-summary count, even with noise_detailed set.
- Fix: the noise bench asks for a summary at every point.

## Core LVS with two phase lines shorted
- Failure: the first core layout failed LVS with c1 and c2b shorted.
- Cause: the port stub of c1 was placed 3 um right of its own OTA pin, which is exactly where the c2b drop from the OTA rose to its track.
- Fix: the port stubs of the phase lines start past the last of the OTA's phase pins.

## Planted circuit fault out of reach after drawing
- Failure: the planted fault patched design/feedback_chopper.spice alone. Once the core is simulated from its extraction that schematic no longer reaches any bench, and the settling resistors had also changed the lines the patch expected.
- Cause: a fault in a drawn block must reach its layout.
- Fix: the same kind of slip, with the feedback chopper's phases swapped, now patches the schematic and the layout script alike and is built with `make layout`.

## CI time with the extracted core
- Failure: the first whole run of `signoff run signoff/chopamp.toml` with the core extracted took 23 min 43 s on 8 cores and 131 CPU-minutes, against a plan of about 90 core-minutes for the whole of CI.
- Cause: the flat extracted core has 264 devices where the schematic had many m-multiplied instances, so each run spends about 8 s expanding the kit's subcircuits and 3 ms a Newton iteration loading devices. An offset run took 25 to 29 s and a gain run 228 s, alone on the machine beside two other runs.
- Fix: the offset bench ends at 100 us and averages one chopper period from 80 us, which moved the worst sample by 0.04 uV at ss_cold. The 10 MHz bounce runs 60 us instead of 80 us, and the long transients take a 500 ns maximum step, which moved the gain by 2e-6 dB, the offset by 2e-4 uV and the PSRR by 0.1 dB at tt. A gain run then took 133 s, and CI on a clean clone 66 to 97 CPU-minutes.

## Metal3 minimum area in the feedback chopper
- Failure: the first cut of the feedback chopper's layout failed Magic's met3.6 and KLayout's m3.6 (metal3 minimum area).
- Cause: the via stacks that bring rsts and rstsb down from metal4 left metal3 pads smaller than the minimum area.
- Fix: larger metal3 pads at those stacks.

## Latch-up spacing in the input pair
- Failure: the first cut of the OTA's layout failed the latch-up rule LU.3 (15 um to a well tap) in the input pair.
- Cause: the pair's fingers are 18.75 um long, and the n-well was tapped only at the outer ends.
- Fix: a local-interconnect tap to ts runs down the middle of the pair's gate channel.

## Noise fit band at ff_hot
- Failure: the first fit of k_w and k_f, over 10 Hz to 10 kHz, gave a negative white term at ff_hot, and at tt it missed the spectrum by 15 %.
- Cause: at ff_hot the pseudo-resistors' noise at vg falls as 1/f^2 up to about 1.5 kHz (52 uV/rtHz at 1 Hz), and the input pair's flicker falls as about f^-0.92 rather than 1/f.
- Fix: the fit takes 1 kHz to 10 kHz, where both terms show and the form misses the tt spectrum by 2 %.

## Model fault that broke the amplifier
- Failure: the first candidate for the circuit fault that moves the model, one unit instead of two in the bias sink that sets the OTA's tail, left 19.4 dB of static gain and a 0.5 Hz bandwidth, so it planted a dead amplifier rather than a moved figure.
- Cause: the tail halved while the folded branches' sinks kept their current, so the PMOS loads could not carry the difference.
- Fix: the fault narrows the beta multiplier's resistor instead. Every bias current then halves together, the gain stays at 39.95 dB, and the model's k_w moves from 28.5 to 40.8 nV/rtHz at tt.

## Residual offset above the stretch goal
- Failure: the residual offset reads 23.0 uV (abs(mean) + 3 sigma, ss_cold, extracted core) against the stretch goal of 10 uV.
- Cause: the unchopped cascode pairs. At tt their threshold differences have a sigma of 0.97 mV (NMOS 20/2) and 2.07 mV (PMOS 20/1) at 3 uA, and 10 mV in series with one cascode gate moves the offset by 67.7 uV and 11.7 uV, on the schematic. That predicts a sigma of 7.0 uV, against 6.9 uV from the 30 samples at tt. These were scratch runs, not kept.
- Fix: none at the time. The redrawn first stage met the row later by another route: degenerated sinks and lvt PMOS cascodes, which cut the conductance that turns a cascode's threshold difference into current, a larger second-stage input pair and a CMFB1 with more gain (6.39 to 7.94 uV over the four corners, extracted core, see the notes below).

## Output common mode rode up with the signal
- Failure: with +-10 mV DC in at ss_cold, the output common mode moved 347.8 mV from its value at zero input, with the outputs at 0.576 and 1.575 V (swing bench, extracted core).
- Cause: CMFB2 compared each output with vcm_out in its own lvt pair, linear over about +-0.1 V, so past that the low side stopped pulling and the high side carried the whole swing.
- Fix: two 1.9 MOhm res_high_po resistors average the outputs into one lvt pair. The shift is 0.30 mV at ss_cold and at most 4.0 mV over the four corners. The class-A stage loses about 4 dB of gain to the resistors, and the differential loop still has 65 dB at 10 Hz.

## Distortion at ss_cold after the common-mode fix
- Failure: THD at 8 mV peak and 1 kHz moved from -74.30 to -72.33 dB at ss_cold, still inside the -70 dB row.
- Cause: not the averaging resistors (four times their value reads -72.34 dB) nor the output common mode (+-80 mV reads -73.7 and -73.5 dB). The schematic core reads -74.27 dB, and doubling the feedback chopper's switch widths reads -82.30 dB, so the switches' on-resistance, which moves with the output level at ss_cold, sets it. These were runs on copies of the decks.
- Fix: none yet. Wider feedback-chopper switches go with the redrawn core.

## Ripple-loop tails starved of headroom
- Failure: at tt the loop's tails carried 0.84, 0.42 and 0.87 uA for 1, 0.5 and 1 uA, and Gm3's return sources pushed 0.11 uA a side into o1p and o1n with the integrator at zero.
- Cause: bias units of nfet 2/16 left the tails 0.13 to 0.14 V under the pair's sources.
- Fix: units of nfet 4/8 and wider pairs. The tail and return currents then match within 1 to 2.4 %.

## Integrator common mode weak at ss_cold
- Failure: the integrator's common-mode loop had a DC gain of 7.5 at ss_cold, with 0.03 V across its sense pair (schematic of the loop alone).
- Cause: PMOS loads of 2/20 ran out of headroom at 1.62 V and -40 C.
- Fix: loads of 4/20, with a loop gain of 45 and about 80 deg of margin.

## Noise with the ripple loop above the hand estimate
- Failure: the noise row read 33.32 nV/rtHz at ss_hot with the loop in place (rrl_en low), against 32.2 expected.
- Cause: Gm3's two 1 uA tails sit in moderate inversion about 0.19 V under vcm_out and each adds 5.3 nV/rtHz at the input. A 0.75 uA tail would have lowered it but left Gm3 under its 0.6 uA range at ss_cold.
- Fix: longer PMOS return sources (1/12 units), 33.27 nV/rtHz. Raising Gm3's input common mode, so that its tails can run in strong inversion, was not built.

## Edge glitches in the ripple settling figure
- Failure: with +-10 mV in at ff_hot the settling figure never settled, because 33 mV spikes followed every phase edge.
- Cause: the output re-settles after each edge in proportion to its own level, with or without the loop.
- Fix: the settling measure leaves out 1 us after each phase edge. The ripple rows read the plain peak-to-peak.

## Ripple loop slower than its time constant at ss_cold
- Failure: with 400 kOhm of degeneration, the worst sample at ss_cold read 4.01 mV of ripple at 100 us against 5 mV, and was still falling by a factor of about 0.6 every 10 us.
- Cause: Gm3 at the high-resistor corner put tau_rrl near 20 us at ss_cold, against 12.5 us estimated, so the window read a loop that had not settled.
- Fix: 250 kOhm of degeneration, for about 8 us at tt by hand, and the integrator released 10 to 20 us after the reset. The worst sample at ss_cold then reads 2.78 mV.

## Ripple settling with +-10 mV in at ss_cold
- Failure: the row rrl_settle_10mv is missed in three attempts, each over samples at +10 and -10 mV at ss_cold:
  - first loop with the old common-mode sense: 7 of 12 runs did not settle, with 6.0 to 15.8 mV at 100 us and the high output within 6 mV of vdda;
  - with the resistive common-mode sense: 5 of 60 runs did not settle;
  - with the integrator released 10 to 20 us after the reset and tau_rrl near 8 us: 5 of 60 runs did not settle, with 5.2 to 5.6 mV at 100 us, and the others settled in 58 to 78 us.
- Cause: the first two were the release kick, which drove a 0.9 V pp triangle onto the 1 V output. In the third the loop has settled, and what remains is the output's re-settling after each phase edge, about 10 mV decaying to 6 mV over every half period at 1 V out. It is there with the loop held, and it repeats with the same sign at both edges, so the demodulating chopper cannot see it.
- Fix: none yet. The row stays in signoff/pending. It needs the feedback path to settle faster, which goes with the redrawn core.

## Core LVS after the antenna diodes
- Failure: LVS of the core failed once the diodes were placed in the OTA.
- Cause: the diode generator left its own FIXED_BBOX on the ota cell, which moved the OTA in the core.
- Fix: the property is cleared before the cell is saved.

## Antenna check that saw three of five violations
- Failure: Magic's antennacheck on the hierarchical core found three violations, not the five on the flat layout.
- Cause: it checks each gate net once, from the first gate that it reaches, and on c1 and c2 that is the feedback chopper's, whose metal3 never reaches the OTA's drops.
- Fix: the antenna bench flattens the core first.

## Sequencer outputs unknown at power-up
- Failure: the reset test, once it watched the outputs from time 0, found four unknown output values on the RTL and two on the synthesised netlist with en low from the start.
- Cause: the output registers clear on the falling edge of en, and with en low from power-up they see no edge until the first clock.
- Fix: en also gates the outputs (rst is held high and rdy low while en is low). The path from en to rdy through the gate leaves 0.128 ns of setup slack against the flow's 5 ns bound on en.

## Antenna diodes sized in the layout's units
- Failure: once the antenna diodes were in, the loop bench found no unity-gain crossing at ss_hot and ff_hot, with 0.98 mA from the supply at the operating point and o1p and o1n near vdda.
- Cause: the schematic gave the diodes area=2.025e11 and perim=1.8e6, Magic's units, which ngspice reads as a diode of 2e11 um2. The bench's schematic copy of the first stage then leaked hard on c1, c2 and rstv at 85 C. The extracted core carries 0.2025 and 1.8 and was not affected.
- Fix: the schematic gives area=0.2025 perim=1.8, in the kit's ngspice units, and LVS still matches.

## Ripple at a 40 kHz clock
- Failure: before the ripple-reduction loop, `make clock-range` read 237.9 mV of ripple in the worst of 30 samples at 40 kHz and ff_hot, over the 235 mV of ripple_with_leakage (extracted core).
- Cause: the Miller triangle grows with the half period.
- Fix: the ripple-reduction loop. The same target then read at most 2.58 mV at 40 and 60 kHz, at tt and ff_hot.

## en gate after the sequencer's registers
- Failure: the gate that held rst high and rdy low while en was low put a path from en through a buffer and an and2 into the flow's timing, with 0.128 ns of setup slack on a path that does not exist on chip. It also forced both outputs to their reset values whenever en was low, so a register reset to the wrong value passed the reset test.
- Cause: the gate was added to make the outputs known in simulation when en starts low and sends no edge.
- Fix: rst comes from a flip-flop set asynchronously by en low and rdy from one cleared by it, with no gate after them. The testbenches and the cosim wrapper model power-up as en going from unknown to 0, which fires the set and clear at time 0. The reset test also counts rst not high or rdy not low 5 ns after en is low, and en is false-pathed in the constraints. Setup slack on the clocked paths is 13.49 ns (`signoff sim` of the flow bench, 2026-12-20). On scratch copies, rst reset to 0 gave 214 wrong outputs in the reset test and 13 failures in the self-checking bench, and a counter reset to 3 gave 21 failures in the self-checking bench, which is the test meant to catch a wrong count.

## Push-pull alone left the edge jump near 20 mV
- Failure: the first push-pull second stage, with the PMOS driven from o1 through a level shift at 1.6 times the class-A current, left a jump of 19.8 mV at +10 mV in and ss_cold (offset bench, nominal).
- Cause: each output carries about 3 pF, so a 10 mV jump needs about 310 uS a side at ss_cold. This PMOS's gm/Id levels off near 22 /V below 100 nA a square for L of 0.5 to 4 um at ss_cold, so the push-pull pair reached only 155 to 171 uS a side.
- Fix: two 3 pF MIMs across the outputs. The edge charge leaves one output and enters the other, so each side sees twice that capacitance while CMFB2 sees none. The jump then read 8.6 mV.

## Edge tail above its aim
- Failure: the tail 1 us after each phase edge reads 0.63 mV at +10 mV in and ss_cold, against an aim of 0.5 mV (1.79 mV before the push-pull stage, 0.53 mV with the first 1.46 pF level shift).
- Cause: it is set ahead of the second stage. A scratch copy with an ideal 100 pF across the outputs cut the jump to 1.4 mV but left a tail of 0.74 mV, and with the loop held the tail was 0.75 mV. From 2 to 4 us after the edge the output sits 0.65 to 0.75 mV off in every case, which is the closed loop re-settling from fp's charge.
- Fix: none in the second stage. The level-shift resistor only moves the 1 us reading (0.24 mV at 0.48 MOhm, 0.78 mV at 1.9 MOhm), and 0.95 MOhm was kept for CMFB2's margin. The level-shift capacitors were then doubled to 2.9 pF, which took the noise row from 32.52 to 32.44 nV/rtHz at ss_hot and the tail from 0.53 to 0.63 mV. The feedback path belongs to the redrawn core.

## Output PMOS held off at power-up
- Failure: with the level shift in, the CMFB1 step row read 763 % at ss_hot and 10.8 to 11.8 % at the other corners.
- Cause: o1 rises by about 0.5 V at power-up, and the level-shift capacitors carried that onto the PMOS gates, which held the output PMOS off for about 10 us, so the window before the step was still moving.
- Fix: minimum transmission gates tie the PMOS gates to vbp while rsts is high. The row then read under 0.003 %.

## Gap clamp left the edge jump as it was
- Failure: with gp and gn clamped in the non-overlap gap, the ripple at +10 mV in and ss_cold still read 34.8 mV (nominal), against 34.65 mV without the clamp.
- Cause: the clamp removes the gap excursion (gp - gn in one sample fell from 119 to 19 mV), but the 33 mV jump came from the class-A second stage's output impedance at the edge.
- Fix: the push-pull second stage.

## Degenerated PMOS master starved its feed
- Failure: with svt 2/4 PMOS units over 300 kOhm, the degenerated master pbr sat at 0.22 V at ss_hot and 0.17 V at ss_cold. The NMOS that feeds it went into triode, and the return sources gave 10 % less than the Gm3 tails at ss_hot.
- Cause: the resistor's drop and the svt PMOS's gate voltage left too little of the 1.62 V supply.
- Fix: lvt 4/2 units, which put pbr at 0.67 V at ss_cold, with the returns within 1.2 % of the tails.

## o1 replica low
- Failure: the first replica for the gap clamp's level (NMOS 2/4) sat 14 to 25 mV below o1.
- Cause: its current density was not the second stage's.
- Fix: 1.5/4 at 0.25 uA, within 5 mV of o1 at the four corners.

## Ripple settling with +-10 mV in, fourth attempt
- Failure: with the push-pull second stage and the repaired loop, 57 of 60 runs at ss_cold settle in 58 to 78 us, but samples 26 (both signs) and 12 (+10 mV) still hold 5.5 to 6.9 mV pp outside the 1 us after each edge at the end of the run. In sample 26 the output is still 6.7 mV off 1 us after each edge and 2.3 mV off after 2 us.
- Cause: in those samples the second stage is starved. CMFB1 of the drawn core holds o1's common mode 86 mV (sample 26) and 40 mV (sample 12) below its replica reference, because the folded branches' load current is the small difference of the sink and tail currents and CMFB1 reaches the end of its range. A trial copy of the offset bench that read o1's common mode against the reference over 30 samples at ss_cold found a mean of -24 mV and a sigma of 23 mV. The output devices then carry 0.7 to 2.3 uA a side instead of about 8 uA, so their edge recovery is slow, and the integrator, which sees that recovery through Cs, adds a slower correction. With the loop held, sample 26 reads a 9.2 mV jump and a 0.19 mV tail. One sample (20) sits 29 mV above the reference, and its output common mode is 271 mV below vcm_out at zero input. More current in the PMOS cascode bias moved the load drains off triode (0.25 V left instead of 0.16 V) but left CMFB1 where it was.
- Fix: none at the time. After the integrator pair was enlarged and the level-shift capacitors doubled, the clean-clone CI run read 59 of 60 runs settled in 58 to 71.5 us, and sample 26 at -10 mV still missed. The redrawn core's CMFB1, with its vref sides into vbl against a 3:2 mirror and 15 to 16 dB more loop gain, settled all 60 runs in 57.5 to 78 us (extracted core, CI run).

## Ripple floor from the integrator's offset
- Failure: in the first whole run with the push-pull second stage and the repaired loop, sample 12 kept 5.21 mV pp of ripple at ss_cold, ss_hot and ff_hot and 4.88 mV at tt, so its ripple never settled under 5 mV and the offset and ripple rows got no value from it.
- Cause: the integrator's input sat 2.3 mV apart in that sample (a trial run that saved it), and the loop settles at twice that, as R32 predicts. The residual did not move when Gm3 was doubled, so it was the offset and not the integrator's gain. The other 29 samples read at most 2.24 mV.
- Fix: the integrator pair at 240/2 (480 um2 a device, four times the area). The same sample then read 3.76 mV at ss_cold and 3.43 mV at tt, settled in 69.5 and 60 us.

## Function bench stopped on a time step at ff_hot
- Failure: the function bench with en 0.1 us before a phase edge stopped at ff_hot with "Timestep too small" at 140.02 us, at a phase edge, on a node of the clock driver (c1b_a), in the first whole run with the repaired loop and the push-pull second stage.
- Cause: not found. The run is a numerical failure of ngspice at a switching edge. With the integrator pair enlarged the same run completed (wake_edge 50 us).
- Fix: none in the circuit. A recurrence shows as a failed run of the row wake_edge, never as a figure.

## Residual offset: a larger NMOS cascode did not help
- Failure: with the sinks degenerated and the PMOS cascodes in lvt, raising the NMOS cascodes from 4 units of 10/5 (200 um2) to 8 units of 6/8 (384 um2) moved the stretch figure at ss_cold from 11.27 to 11.11 uV (30 samples, schematic, same draws, 0.35 uV rms per sample).
- Cause: the cascodes no longer set the residual. Nominal runs with 1 mV on one gate gave 4.4 uV/mV for the NMOS cascode, 0.16 uV/mV for the PMOS cascode and 0.1 uV/mV for a sink at ss_cold. Rerunning single samples with one block's mismatch removed pointed at the second stage's input pair.
- Fix: the drawn core keeps 4 units of 10/5 a side, which cost less area for the same figure.

## Folding-node bias cannot be held flat by a diode and a resistor
- Failure: the folding nodes sit at 0.30 V at ss_cold and 0.47 V at ss_hot and ff_hot, leaving the NMOS cascodes 0.11 to 0.13 V at the hot corners with o1 near 0.58 V.
- Cause: XMNC runs in strong inversion, so its gate voltage rises with temperature. A flat ibn_cas near 1.08 V would suit every corner, but one NMOS diode is flat only near 0.83 V, a series res_high_po adds a PTAT drop, and two stacked diodes fall from 1.32 to 1.10 V.
- Fix: none. The sinks were sized to work with the folding nodes where they are.

## Sink degeneration of 2.4 um2 put the ripple over its row
- Failure: with one 0.35 by 6.79 um res_high_po under each side's thirteen sink units in place of thirteen 0.35 by 100 um units, the ripple row read 5.45 mV at ss_cold on the schematic (one of 30 samples over 5 mV, against 2.63 mV with the thirteen units), and on the extracted core 5 of 30 samples still held more than 5 mV pp at the end of the run.
- Cause: the resistors carry each side's 13 uA, and their mismatch changes the two sides' currents. The sinks are chopped, so the difference is an input-referred offset of about 0.5 mV that leaves as ripple and that the ripple-reduction loop must null. The small resistor had some 14 times the mismatch of the thirteen units.
- Fix: a 2.85 um wide snake of 66.7 um a side (190 um2, 7.6 kOhm), drawn beside the cascodes. The extracted core then read 2.17 mV at ss_cold with every sample settled.

## Feedback switches three times minimum raised the edge ripple
- Failure: feedback chopper switches of 1.26 um with 450 um settling resistors raised the nominal edge jump at +10 mV and ss_cold from 7.64 to 7.88 mV, and with 460 um resistors ripple_10mv rose from 13.15 to 13.52 mV (30 samples, schematic), although thd reached -87.1 dB.
- Cause: the switches' channel and junction capacitance at fsp and fsn. The output supplies a larger charge at each edge, and it arrives earlier through the lower on-resistance.
- Fix: twice minimum (0.84 um) with 460 um resistors: -83.9 dB and 13.24 mV on the schematic. Resistors of 472 or 480 um left a late overshoot (edge tail 0.53 and 0.84 mV) because fp then settles after vg.

## CMFB1 spread from the branch current, not from its own pairs
- Failure: a static probe of o1's common mode against vref (reset held, choppers static, 1 kOhm across o1p and o1n, 30 samples at ss_cold, schematic) read a sigma of 21 mV with the first CMFB1. A CMFB1 whose vref sides fed vbl against a 2:1 mirror, with 1 uA tails and 40/2 lvt pairs, still read a mean of -6.1 mV and a sigma of 5.9 mV.
- Cause: removing one group's mismatch at a time showed the bias block's ibn/ibp ratio (15.2 mV), the tail (12.9 mV), CMFB1's sense pairs (7.6 mV) and the sinks (6 mV). The load current that the folded branch needs varies by 12 % (one sigma), and CMFB1's gain was about 18 uS a side.
- Fix: the vref sides into vbl against a 3:2 mirror, with 2 uA tails, raising the loop's DC gain by 15 to 16 dB.

## CMFB1 with a halved master
- Failure: the 3:2 mirror with 1 uA tails and XMZ halved read a sigma of 4.3 mV but a mean of -10 mV, and cmfb1_step rose to 17 % at ss_cold and 20 % at ff_hot.
- Cause: the halved XMZ halves the gm at vbl, whose 2 pF of load gates then sets a pole near the crossover.
- Fix: XMZ kept at one 6/6 unit and 1 uA, and the tails doubled instead (3.6 uW at tt).

## DIBL in CMFB1's pairs
- Failure: 2 uA tails, the 3:2 mirror and 80/2 lvt pairs read a mean of -5.4 mV and a sigma of 3.6 mV, with a nominal error of -4.7 mV at ss_cold and +4.4 mV at ff_hot.
- Cause: the o1 sides drain into cx (0.69 V at ss_cold) and the vref sides into vbl (0.35 V), so DIBL favours one side, and at ff_hot vbl sits 0.2 V above cx.
- Fix: longer pairs. 80/4 read a mean of -3.7 mV and a sigma of 3.5 mV. The drawn core uses 20/3, a quarter of the area, to fit the OTA's PMOS row: on the merged schematic at ss_cold the probe read 15.2 mV (abs(mean) + 3 sigma) with 80/4 and 17.3 mV with 20/3.

## Static probe of o1's common mode
- Failure: the first static probe of o1's common mode read one CMFB1 pair fully switched.
- Cause: with the reset held and the choppers static the differential loop is open, and o1p - o1n sat near 0.24 V.
- Fix: a 1 kOhm resistor across o1p and o1n in the trial copy only, which loads the difference and leaves the common mode where the running amplifier puts it. Over 30 samples the probe tracks the transient with the loop running to 0.3 mV.

## Edge tail from the feedback lines' wiring
- Failure: with the choppers first placed on the OTA, the feedback chopper at the far end from the array, the output at +10 mV in and ss_cold still sat 2.89 mV off 1 us after each phase edge (nominal, extracted core), against 0.17 mV on the schematic and 0.63 mV on the first drawn core.
- Cause: fp and fn ran some 210 um to the array, with 27 fF to the supplies each against 12.7 fF before. Removing groups of extracted capacitors from a copy of the run located it: with only fp's and fn's capacitance to the supplies kept, the tail read 2.55 mV, and with none 0.006 mV. That capacitance slows fp behind the input charge, which the settling resistors are meant to match.
- Fix: the feedback chopper moved next to the array (about 20 fF to the supplies), and the settling resistors shortened from 460 to 420 um. A scan of the resistors' length in a copy of the extracted run read tails of 0.44, 0.39 and 1.22 mV at 420, 400 and 380 um, and 420 um keeps the jump lower than 400 um does. Drawn at 420 um, the tail reads 0.34 mV and the jump 8.40 mV (nominal, ss_cold, +10 mV in).

## Antenna on rsts after the choppers moved
- Failure: with the feedback chopper next to the array, Magic's antennacheck found rsts on metal4 at a ratio of 414 against 400, at one finger of the input chopper's reset switch. Narrowing the phase tracks from 0.4 to 0.3 um left it at 414.
- Cause: rsts now runs the length of the phase channel to single 2.2 by 0.15 um fingers, and the rule counts the metal's sidewall, which its width does not change.
- Fix: the kit's smallest pw2nd diode beside the input chopper's rsts drop, in the core's schematic and layout.

## Second-stage offset through Gm3 out of saturation
- Failure: with the sinks degenerated, sample 9 at ss_cold still read -13.2 uV (30 samples, schematic). Rerun without the second stage's input-pair mismatch it read 0.48 uV, and without the bias block's mismatch -1.6 uV.
- Cause: the bias mismatch let CMFB1 hold o1 at 0.584 V while the loop's replica vo1r sat at 0.654 V, so Gm3's NMOS ran with about 35 mV across it. Its output conductance loaded o1, and the second stage's offset reached the input at 6.4 uV/mV instead of the nominal 0.8 uV/mV.
- Fix: the second stage's input pair at 8 units of 4/2 (four times the area), which halved that sample, and CMFB1 with more gain (see CMFB1 spread from the branch current), which keeps o1 near its replica.

## o1 replica after the second stage and CMFB1 changed
- Failure: with the second stage's input at 4/2, a plain density copy for XMRN (2/4) put vo1r 5.6 mV above o1 at ss_cold and 6.4 mV at ss_hot (nominal, schematic, old CMFB1). Trimmed to 2.1/4 against the old CMFB1, it then sat 10.3 to 11.3 mV below o1 at the four corners once the new CMFB1 and the drawn core were in (nominal offset-bench runs with the core extracted).
- Cause: the replica holds the second stage's density only to a few mV across the change of length, and it follows where CMFB1 holds o1, not the reference CMFB1 aims at.
- Fix: XMRN trimmed to 1.78/4 on the extracted core, within 2.4 mV of o1 at the four corners.

## Shielding o1 from the chopped cascode nodes left the edge tail
- Failure: o1p and o1n ran beside na on the NMOS cascode row and beside the na and nb trunks, with 5 fF of unbalanced coupling to those chopped nodes in the extraction. Moving the o1 tracks and trunks behind bias and supply lines cut it to under 1.6 fF, and the edge tail at +10 mV stayed at 2.90 mV.
- Cause: the tail came from fp's and fn's wiring capacitance (see Edge tail from the feedback lines' wiring), not from o1's coupling.
- Fix: the shielding was kept, because it costs nothing, and the tail was mended at fp and fn.

## Shorts while the OTA was redrawn
- Failure: the first LVS of the redrawn OTA found sb shorted to vssa, and the o1 pins on no net.
- Cause: the lower sink row's sb track ran through the OTA's vssa pin at the bottom edge, and the o1 trunks were drawn before the pins' tracks were listed, so they skipped them. A later sixth track under the cascode row also ran its vssa tap into the sinks' gate track.
- Fix: the sink rows moved up 0.7 um, the pins' tracks are listed before the trunks, and the cascode row moved up with its extra track.
