Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan, again later from a second reading, and a third time on the extracted design and the plan beyond the specification (R22 to R36). A fourth reading, of the landed ripple-reduction loop and of the repair plan, gave R37 to R47. The table keeps each case that held, what was done about it, and the bench, row or calculation that covers it. Rows named here are rows of ``signoff/chopamp.toml`` or of the locked limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The PMOS loads of the folded cascode sat outside the output chopper. Their mismatch and 1/f noise reached the output at DC, 0.3 to 0.7 mV of offset against 50 uV.
     - Blocks the offset row
     - The output chopper has a second switch quad at the PMOS load drains, on the same phases as the quad at the folding nodes. CMFB1 drives only the common gate of the chopped loads. The unchopped remainder is the two cascode pairs and CMFB1: an ideal 10 mV on one NMOS cascode gate gives 80 uV of offset and 10 mV on a PMOS cascode 11 uV, so the cascodes were enlarged to 20/2 and 20/1 (sigma of their threshold difference near 0.75 mV and 1.9 mV).
     - Row ``offset`` (30 seeds at every corner); the cascode calculation in doc/failures.md.
   * - R2
     - At the end of reset, Cin kept the chopped input and Cfb the open-loop output, so the virtual ground kept a charge that acts as a chopped offset for seconds.
     - Blocks the ripple row
     - While the reset is asserted, ap is shorted to an, fp to fn and outp to outn, and every transient bench starts from power-down through the reset.
     - Project row ``wake_ripple`` (function bench, 2 mV input, 300 mV at every corner); offset and gain benches start through the reset.
   * - R3
     - With a strong-inversion bias, GBW spread 2.3 times over the corners and wake-up reached 98 to 112 us at the slow corners.
     - Blocks the wake-up row
     - The beta multiplier runs in weak inversion, so gm1 follows 1/R. Cc sets GBW. The sequencer counts clk2x, an edge every half period, and releases the reset 10 to 20 us after en.
     - Rows ``wakeup`` and ``startup``.
   * - R4
     - At a 0.9 V input common mode and ss_cold the input switches were nearly off and the gain fell 0.21 to 0.36 dB.
     - Blocks the gain row
     - The benches drive a 0.5 V common mode and the input switches are lvt NMOS with PMOS, below 1 kOhm at ss_cold.
     - Rows ``gain`` and ``function``.
   * - R5
     - A configuration of kind models never runs DRC or LVS, so a drawn core with a short would pass.
     - Blocks the layout requirement
     - The drawn core gets ``signoff/core.toml`` of kind analog. Not built yet.
     - Pending item ``core_layout``.
   * - R6
     - The CI time budget did not add up, and a fault aimed at the offset row would rerun 120 runs.
     - Costs margin
     - Short runs for offset and psrr_hf, and the planted fault aims at ``function_tt``.
     - The wall time of CI recorded in the README.
   * - R7
     - Junction leakage at the virtual ground, with an assumed 10 % difference between sides, moves vgp against vgn through the pseudo-resistor, which no transient bench can see.
     - Product failure at 85 C
     - The pseudo-resistors are bounded and the reset switches sit in an isolated p-well tied to vcm_in. The worst corner turned out to be ss_hot, not ff_hot, because the pseudo-resistor is 100 times larger there for the same leakage, so the row holds at every corner.
     - Project row ``vg_leakage`` (leak bench, at every corner, with gmin's share taken out of the figure).
   * - S1
     - While the reset was asserted, ap and an had no DC path, so the common mode of the virtual ground after wake-up depended on leakage.
     - Costs wake-up and ripple
     - All four input switches close during the reset, so ap and an sit at the detector's common mode.
     - Project row ``vg_common_mode`` (function bench, vg common mode after wake-up against vcm_in).
   * - S2
     - The PSRR benches ran a perfectly matched circuit, which rejects supply ripple by symmetry alone.
     - Hides a 60 dB part behind a passing row
     - The psrr and psrr_hf decks draw one fixed-seed mismatch sample. ``make psrr-seeds`` runs more seeds.
     - Rows ``psrr`` and ``psrr_10mhz``; the make target's record in the README.
   * - S3
     - The reset can end 10 us after en, while the start-up row allowed 20 us and did not watch vcm_in, and the function bench always gave the bias 19.5 us.
     - Fails wake-up for some en timings
     - The start-up figure includes vcm_in settling, and the function bench also runs with en rising just before a phase edge.
     - Rows ``startup`` and project row ``wake_edge``.
   * - S4
     - Releasing every reset switch on one edge lets the input reconnect while vg is still held, which traps charge on the virtual ground.
     - Fails the ripple row at ff_hot
     - The clock driver opens the vg switches first and releases the shorts and the input chopper's all-on state 30 to 100 ns later.
     - Project row ``wake_ripple``.
   * - S5
     - The ripple row does not include the leakage shift that builds up over seconds after the bench ends.
     - Costs ripple margin at 85 C
     - A project row holds the offset bench's ripple below 300 mV less the largest leakage shift that the ``vg_leakage`` row allows, multiplied by pi GBW / fch at ff_hot.
     - Project row ``ripple_with_leakage``.
   * - R8
     - With the detector's common mode at 0.8 V and ss_cold, the gain read 39.64 dB and at 0.9 V 36.5 dB, because the standard PMOS halves of the input switches were off near mid-rail at 1.62 V.
     - Product failure for a detector above 0.75 V
     - Both halves of every input switch are lvt, the NMOS 4.4/0.15 and the PMOS 8.8/0.35. The stated input common-mode range is 0.1 to 1.0 V.
     - Project rows ``gain_cm_low`` and ``gain_cm_high`` (cmgain bench, +-2 mV DC steps at 0.1 V and 1.0 V, every corner).
   * - R9
     - The feedback charge reached vg tens of nanoseconds before the input charge, which comes through the detector's 5 kOhm, so the loop re-settled after every chopper edge and the period average sat 1.5 % low.
     - Costs most of the gain margin
     - A res_high_po_0p35 of 450 um (about 410 kOhm, 460 um since the switches were widened) in series with each feedback capacitor delays the feedback charge by the input path's time constant.
     - Rows ``gain``, ``function`` and ``function_tt`` on the extracted core; the README gives the gain before and after.
   * - R10
     - The noise sat at 32.1 of 35 nV/rtHz at ss_hot before any wiring at vg, and most of it came from the NMOS sinks of the folded branches.
     - Likely miss on the extracted core
     - vg runs on the top plates and leaves the array beside the OTA, 6 um from the pair. The noise bench writes ngspice's per-device contributions, and ``make noise-table`` prints them at ss_hot for the schematic and the extracted core. The extracted core meets the row, so the sinks were left as they are.
     - Rows ``noise`` and ``core_noise`` on the extracted core; the README's contribution table.
   * - R11
     - The pseudo-resistor n-wells were tied to their middle node, so each well's junction leakage to the substrate, about 1 pA at 85 C, flowed into vg through the outer device of 40 to 90 GOhm.
     - Product failure at 85 C (6.3 mV at ss_hot against 0.3 mV)
     - The leak bench adds the kit's n-well diode at each drawn well's area and perimeter, 10 % apart between the sides. It showed the failure, so the wells are now tied to vcm_in, which supplies their leakage without passing it through either pseudo-resistor.
     - Project row ``vg_leakage`` (leak bench, a DC figure on the schematic, at every corner).
   * - R12
     - CMFB1's loop break lay inside the first stage, which the extracted core flattens.
     - A stability figure with the wrong source
     - The CMFB1 break stays a schematic copy with its wire estimates in a file beside the benches, and says so. A common-mode current step into o1p and o1n with the extracted core shows CMFB1's settling.
     - Row ``cmfb_pm`` (CMFB1 from the schematic copy, CMFB2 around the extracted core); project row ``cmfb1_step``.
   * - R13
     - A phase line coupling 0.28 fF more to vgp than to vgn gives 21 uV of offset at 1.8 V.
     - Could take the offset margin
     - Phase lines run beside their complements in metal4 tracks above the choppers, the OTA's phase lines come down at its far side behind vssa shields, and vg stays between the array and the OTA.
     - Project row ``phase_coupling`` in ``signoff/core.toml`` (at most 50 aF); row ``offset`` on the extracted core.
   * - R14
     - An fp or fn route beside the top plates would add to Cfb and move the gain by 0.07 dB a femtofarad.
     - Could fail the gain rows
     - fp and fn leave under their own side's Cin bottom plates on metal2, and the Cfb units are drawn and wired exactly as the Cin units. Each kit unit carries about 5.6 fF of its own fringe between its plates, which scales Cin and Cfb alike, so the row counts the coupling beyond what a matched input unit carries.
     - Project row ``feedback_coupling`` in ``signoff/core.toml`` (at most 0.5 fF).
   * - R15
     - The loop bench never instantiated the core and the leak bench used the capacitor array alone, so neither would see the extraction.
     - Two locked rows on an unextracted netlist
     - The differential loop and CMFB2 break at the core's outp and outn, around an instance of the core. The leak bench stays a DC bench on the schematic and says so.
     - Rows ``loop_pm`` and ``cmfb_pm``.
   * - R16
     - A layout fault without a build step, or a script that writes absolute paths, would never be caught.
     - A fault check that cannot work
     - ``make layout`` rebuilds the core from the scripts on every call with relative paths. The planted layout fault leaves off the via that joins the input routes to the array's pins, and LVS catches it.
     - The faults check of ``signoff/core.toml``.
   * - R17
     - The flat extracted core lengthens every run.
     - CI time
     - The pair is drawn as four units of four fingers a side. The common-mode rows use a 180 us DC-gain bench instead of the 1.1 ms sine. The offset bench averages one chopper period ending at 100 us, and the long transients take a 500 ns maximum step. Two runs of CI on a clean clone then took 66 and 97 CPU-minutes on 8 cores, against the 90 planned.
     - The README's CI wall time and core count.
   * - R18
     - With en high at power-up, the synchroniser and the count start at whatever state the flip-flops take. In Icarus the count stays unknown, and the int casts read it as 0, so the sequencer holds reset until en falls. In silicon the count can start anywhere, and rdy can rise before the amplifier has settled.
     - Wrong rdy at power-up
     - en is the sequencer's only clear, so en must be low while vdda comes up. The datasheet states this as an operating condition. A power-on reset was not added.
     - ``seq_reset`` starts one sequencer with en low from time 0 and one with en unknown until 2 us, then low.
   * - R19
     - The Dicke record takes a reference window at the start of each calibration period and 99 later windows. Over those 99 offsets the 1/f term collects 10.25 k_f^2 of variance, against the 2 ln 100 = 9.21 k_f^2 of the ideal band-pass that the prediction uses.
     - The model reads about 5.5 % above the prediction at every corner
     - None. The prediction is the specification's formula, and the record follows the calibration it describes. The bias and the record's statistical error (2.0 % at 400 periods) are stated beside the figure.
     - Row ``model_rms`` (20 %).
   * - R20
     - At ff_hot the pseudo-resistors' noise falls as 1/f^2 up to about 1.5 kHz, and the transistors' flicker falls as about f^-0.92. A fit of k_w + k_f^2/f from 10 Hz gives a negative white term at ff_hot.
     - A model that cannot be built at one corner
     - The fit takes 1 kHz to 10 kHz, about half the slowest closed-loop bandwidth, with the 1/f corner near its middle. At ff_hot k_w then reads 24.7 nV/rtHz against 29.3 nV/rtHz at 50 kHz, because k_f takes some of the pseudo-resistor noise. The model stops if the fit misses the spectrum by more than 20 % in its band.
     - Rows ``model_gain`` and ``model_rms``; project row ``model_noise_tt``.
   * - R21
     - ngspice simulates no noise with the choppers running, so k_f is the static amplifier's 1/f term, which chopping moves to 50 kHz.
     - Overstates the model's low-frequency noise
     - The model carries k_f as fitted, so its records and the prediction are an upper bound for the chopped amplifier. k_w stands for the chopped baseband floor. Both are stated in the model's note and the datasheet.
     - Row ``model_rms``; the datasheet's list of what was not verified.
   * - R22
     - At ss_cold with +-8 mV DC in, CMFB2's lvt pairs (linear over about +-0.1 V) let the low output sit near 0.66 V while the high one carried the whole swing. The output common mode moved from 0.73 to 1.06 V, and THD reached -56.8 dB at 12 mV.
     - Costs half of the output range
     - CMFB2 senses the output common mode at the middle of two 1.9 MOhm res_high_po resistors into one lvt pair, so the sense is linear over the whole output swing. With +-10 mV in, the common mode moves at most 4.0 mV over the four corners, against 347.8 mV at ss_cold before.
     - Project rows ``swing_gain``, ``swing_cm`` (every corner) and ``thd`` (ss_cold); ``make thd-corners`` for the other corners.
   * - R23
     - At ss_cold the gain dipped to 39.935 dB at 0.8 and 0.9 V of detector common mode, between the rows at 0.1 and 1.0 V, and read 39.79 dB at 0.8 V with a 10 kOhm source.
     - Costs margin
     - A row at 0.85 V. The datasheet states the source resistance that keeps the gain row, from ``make source-range``.
     - Project row ``gain_cm_mid`` (every corner).
   * - R24
     - With a 40 kHz clock, the worst of six mismatch samples read 242 mV pp of ripple at ff_hot without the ripple-reduction loop.
     - Product failure for a slow clock
     - The ripple-reduction loop, and the datasheet states the clock range from ``make clock-range``.
     - Project row ``rrl_ripple``; ``make clock-range``, recorded in the datasheet.
   * - R25
     - Magic's antennacheck found five violations on the core: c1 and c2 on metal3 and metal4 at the output-chopper gates and rstv on metal2 at the reset switches.
     - Blocks tape-out
     - The kit's pw2nd diode at those gates, in schematic and layout.
     - Project row ``antenna`` in ``signoff/core.toml`` (Magic's antennacheck on the built core, at most 0).
   * - R26
     - The kit's fill generator would put metal over the array, vg and the pair, which raises vg's capacitance by 44 %.
     - Costs noise and gain margin after chip assembly
     - The kit's fill-blocking layer covers the array in the capacitor array's script, the input pair and its vg tracks in the OTA's, and the vg jogs in the core's.
     - The layout scripts and the datasheet. The extraction of the blocked core with the kit's fill generator was not run, because its density check refuses blocks under 700 by 700 um.
   * - R27
     - 37 % of the core's box is empty, the cascodes are drawn side by side and the array's mirrored units split 66/34.
     - Costs area and small offset and gain terms
     - The core is redrawn with both choppers turned over on the OTA and the phase tracks between them, 72,256 um2 against 98,399. The feedback chopper stands nearest the array, because the wiring capacitance of fp and fn to ground sets the edge tail with the settling resistors (now 420 um), and ap/an and fp/fn carry matched wiring capacitance in the extraction (fn with an open stub). The unchopped cascodes are drawn ABBA with a dummy at each end, and each side has three columns in each half of the array, so its units split equally between drawn and mirrored (the two sides' centroids then sit a third of a column apart). The pair and the output chopper's quads sit in guard rings, the deep n-well is tapped on both sides, the array's unused rstvb port is gone, and inp no longer runs on the input chopper's supply strap.
     - ``core.area_um2``; the offset rows on the redrawn core; ``phase_coupling`` at 10 aF.
   * - R28
     - The model's k_f is the static amplifier's 1/f term, which chopping moves to 50 kHz.
     - The model's headline figure does not describe the product
     - Open. Taken with the polarimetric pair and the chopped model.
     - Not covered yet.
   * - R29
     - The model's record and its prediction use the same k_w and k_f, and every corner uses one seed, so rms_err_pct reads 7.6 % everywhere.
     - A row that can only catch a broken generator
     - Open. Taken with the chopped model.
     - Not covered yet.
   * - R30
     - The record called Dicke is a calibrated total-power record.
     - Misnames the figure a radiometer designer reads first
     - Open. Taken with the chopped model.
     - Not covered yet.
   * - R31
     - The reset test compared int'(edges), which turns X into 0, and sampled only at clock edges, so a sequencer without its counter clear passed.
     - A gate that cannot fail on its case
     - 4-state compares in the sequencer and the test, outputs watched on every change from time 0, rdy required to rise, and the test run on the RTL and on the synthesised netlist with the kit's cell models. The flow writes under the run's own folder.
     - Row ``seq_reset``; the planted fault ``no_counter_clear.patch``, caught by it.
   * - R32
     - The demodulating chopper pumps 2 Cs Vos_int into the integrator at every edge, so the loop settles at 2 Vos_int pp of ripple. A small integrator pair gives near 15 mV pp in the worst of 30 samples.
     - Blocks the loop's ripple row
     - The integrator pair was two 60/2 NMOS (120 um2 each). After one sample in 30 read 2.3 mV of integrator offset and 5.2 mV of ripple, it is two 240/2 NMOS (480 um2 each), with 8/20 PMOS loads. A 50 mV overload of 100 us is recovered without a reset, and ``make overload`` records it at every corner.
     - Project row ``rrl_ripple`` (30 samples with the integrator's own mismatch, every corner); ``make overload``.
   * - R33
     - Five times the cascode area reads 14.8 to 19.3 uV at ss_cold, against the 10 uV stretch row.
     - The stretch row cannot be met as planned
     - Sized at ss_cold, the cascodes stopped being the main term: degenerated sinks and lvt PMOS cascodes took the figure to 11 uV on the schematic, and more NMOS cascode area then moved it by 0.16 uV. The rest came from the second stage's input pair, through o1's output conductance and through Gm3 leaving saturation when CMFB1 let o1 fall under its replica. The second stage's input pair went to 8 units of 4/2, CMFB1 was redesigned for gain, and XMNC lowered to give the hot cascodes 0.19 V. The extracted core reads 6.39 to 7.94 uV over the four corners in the CI run.
     - Stretch row ``offset_10uv`` (30 samples at every corner, extracted core); ``phase_coupling`` held at 10 aF.
   * - R34
     - With tau_rrl near 20 us the ripple has not settled at rdy at the slow corners, and the release kicks the loop with the output's settling step.
     - Blocks the ripple row at rdy
     - tau_rrl near 8 us at tt, a Gm3 range of 1 uA a side at tt and 0.7 uA at ss_cold, and the integrator released 10 to 20 us after the reset, once the output has mostly settled. At +-10 mV in, 5 of 60 runs at ss_cold still hold 5.2 to 5.6 mV at 100 us, from the output's re-settling after each phase edge, which the loop cannot see.
     - Project rows ``rrl_settle`` (every corner, 30 samples) and ``rrl_settle_10mv`` (ss_cold, +-10 mV in).
   * - R35
     - The planned rows take about 170 run-minutes, near 29 minutes of CI on 8 cores.
     - Costs the margin of the 30-minute aim
     - The offset bench stays at 100 us. Distortion runs at ss_cold only, and its other corners, the clock and source ranges, the overload and the loop-off runs are make targets, recorded.
     - The CI wall time and core count that ``.ci/run`` prints and the README records: 16 min 40 s on 8 cores and 109 CPU-minutes on a clean clone.
   * - R36
     - The pair cannot share the whole clock driver, because each channel's input-chopper lines and reset drivers follow its own rst.
     - Blocks the single-channel mode
     - Open. Taken with the polarimetric pair.
     - Not covered yet.
   * - R37
     - At a real signal level the output is made of edge transients. At +10 mV in and ss_cold the output jumped 32.7 mV toward zero at each phase edge and kept 1.79 mV 1 us later, and the plain peak-to-peak at +-10 mV reached 54 mV, while the rows read the ripple at zero input.
     - Product; keeps rrl_settle_10mv open
     - The second stage is push-pull. Each output PMOS is split into a part driven from its own o1 node through a 2.9 pF level shift with 0.95 MOhm to vbp, and a quarter left on vbp for CMFB2, with 8 uA a side in the NMOS. Two 3 pF MIMs across the outputs take the edge charge. At +10 mV in and ss_cold (nominal) the jump is 8.5 mV and the tail 0.63 mV, against aims of 10 and 0.5 mV. The offset bench prints both figures.
     - Project row ``ripple_10mv`` (ss_cold, +-10 mV, 30 samples); ``rrl_settle_10mv``, still pending in one run of 60 where CMFB1 starves the second stage; ``make edges`` and the edge plot in the datasheet.
   * - R38
     - Gm3's outputs float in the 20 ns non-overlap gap, and gp - gn moved by up to 103 mV in a gap, which the next phase put on o1.
     - Adds to R37 with the correction the loop carries
     - Two series lvt switches on c1b and c2b clamp gp and gn to an o1 replica in every gap. gp - gn then moves about 2 mV in a gap, and 19 mV at most in the sample that moved 119 mV before.
     - Rows ``ripple_10mv`` and ``rrl_ripple``.
   * - R39
     - The loop cost 9.1 nV/rtHz of noise, 33.27 nV/rtHz at ss_hot against 35.
     - Took the noise margin to 5 %
     - Gm3's two tails, the bias master and the integrator tail sit on res_high_po resistors with 0.22 V across them, the return sources on 0.3 V, Gm3 is halved (500 kOhm) with Cint cut to 1.15 pF to keep tau_rrl, and Gm3's source level is held a PTAT margin below the o1 replica. The loop's share fell to 4.9 nV/rtHz.
     - Row ``noise`` (project target 32.5 nV/rtHz at ss_hot); ``make noise-table``.
   * - R40
     - Switching rrl_en moves the period-averaged output for tens of microseconds, while the README gave only the settled shift.
     - A mode change corrupts part of an observation
     - The overload bench runs at a 2 mV detector level, and its measure gives the largest move of the period average after each rrl_en edge and how long it stays outside 2 uV. The datasheet states both at four corners.
     - ``make overload`` (six samples at each corner), recorded.
   * - R41
     - en gated rst and rdy after the registers, so the flow timed a path that does not exist on chip (0.128 ns of setup slack), and a register reset to the wrong value still passed the reset test.
     - A timing row on the wrong path and a blind test
     - rst and rdy come straight from flip-flops set and cleared by en low. The testbenches and the cosim wrapper take en from unknown to 0 at power-up, the reset test also fails on rst low or rdy high while en is low, and en is false-pathed in the constraints.
     - Rows ``seq_reset``, ``seq_bench``, ``seq_setup`` and ``seq_hold``; the planted faults ``no_counter_clear.patch`` and ``early_release.patch``.
   * - R42
     - The offset bench ends 88 us after the release, so rrl_settle cannot observe its 100 us. A settling miss voids the run's other figures. The offset rise from 23.0 to 27.5 uV is not the loop.
     - Row text
     - The about text of rrl_settle and rrl_settle_10mv says what the run observes. A settling miss still fails rather than hides, which is why ``ripple_10mv`` is pending in the runs that miss.
     - Rows ``rrl_settle`` and ``rrl_settle_10mv``.
   * - R43
     - Push-pull at equal current gives only about 1.65 times the class-A gm at the edge, which leaves the jump near 20 mV.
     - Product
     - Confirmed: push-pull alone read 19.8 mV, because this PMOS's gm/Id levels off near 22 /V at ss_cold. The capacitors across the outputs carry the rest. The measured class-A gm at the edge was 54 to 65 uS, and the push-pull stage gives 155 to 171 uS.
     - Rows ``ripple_10mv``, ``loop_pm``, ``power``.
   * - R44
     - A single Gm3 tail with the degeneration in its source legs does not fit under o1 at 85 C.
     - Blocks the noise repair as first planned
     - Two tails kept, each on its own resistor, with the degeneration between the sources. At ss_hot the tail keeps 0.19 V across it with 0.064 V of saturation voltage.
     - Row ``noise``; ``rrl_ripple`` at ss_hot and ff_hot.
   * - R45
     - Halving Gm3 doubles the integrator's swing, which its lvt common-mode sense pairs cannot follow.
     - Blocks halving Gm3 with the old sense
     - The integrator's common mode is sensed at the middle of Gm3's degeneration, a resistive sense that stays linear over the whole swing.
     - Row ``rrl_ripple`` (30 samples at every corner).
   * - R46
     - Overlapping phases would short o1p to o1n through the modulating chopper for the gap.
     - Product
     - The phases are not overlapped. The gap clamp (R38) gives Gm3's current its path instead.
     - Row ``ripple_10mv``.
   * - R47
     - The CI goal had no measure behind it once more blocks are extracted.
     - Costs the margin of the 30-minute aim
     - The CI run prints its wall time and core count, and the README records them with the CPU time. The timed run with every block extracted goes with the drawn blocks.
     - The CI wall time and CPU time in the README.
