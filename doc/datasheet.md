# headstage-chopamp datasheet

headstage-chopamp is a capacitively coupled chopper instrumentation amplifier on SKY130. It reads the differential square-law detector of a Ka-band radiometer at a closed-loop gain of 100 (40 dB), with a residual offset below 10 uV (50 uV specified), and runs from the 1.8 V rail that it shares with the radiometer's logic. The input and feedback choppers run at 50 kHz from an external two-phase clock, the gain is set by a ratio of 100 to 1 MIM capacitor units, and a small sequencer holds the virtual grounds in reset after enable and then flags ready. A ripple-reduction loop cuts the chopper ripple at the output to a few mV pp (2.40 mV in the worst of 30 mismatch samples a corner in the CI run, and other draws at ff_hot exceed 2.5 mV pp; extracted, runs named under Ripple-reduction loop), a push-pull second stage keeps the output within a few millivolts of its level at every chopper edge, and the output stays linear for +-10 mV of input.

The first stage (choppers, capacitor array, folded-cascode OTA with its output chopper) is drawn, and every figure below is simulated with its extracted netlist. The second stage, the bias, the clock driver and the ripple-reduction loop are schematics with estimated wire loads and junction areas.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | analog supply, 1.62 to 1.98 V |
| vssa | supply | analog ground |
| inp, inn | input | detector outputs, DC coupled |
| outp, outn | output | differential output, common mode set by vcm_out |
| phi1, phi2 | input | chopper clock, two non-overlapping phases at 50 kHz |
| en | input | enable; low powers the amplifier down |
| rst | input | reset from the sequencer; high holds the virtual grounds and shorts the output |
| rrl_en | input | high runs the ripple-reduction loop; low holds its integrator at zero |
| clk2x | output | one rising edge at the end of each non-overlap gap (every 10 us), for the sequencer |

The sequencer (`rtl/sequencer.sv`) sits in the logic domain beside the amplifier:

| Pin | Direction | Description |
|---|---|---|
| en | input | enable, also the sequencer's only clear |
| clk | input | clk2x from the amplifier |
| rst | output | to the amplifier's rst |
| rdy | output | output settled; the radiometer may integrate |

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply vdda | 1.62 to 1.98 V, shared with logic |
| Temperature | -40 to 85 C |
| Detector source | 5 kOhm and 2 pF to ground on each side (up to 10 kOhm, see below) |
| Detector common mode | 0.1 to 1.0 V |
| Differential input | +-10 mV DC, 8 mV peak at 1 kHz for the distortion figure |
| Output load | 2 pF to ground on each side |
| Chopper clock | 50 kHz (40 to 60 kHz, see below), phi1 and phi2 non-overlapping by 20 ns, 2 ns edges, driven through 100 Ohm |
| rrl_en | high in operation; a change takes effect as described under Ripple-reduction loop |
| en at power-up | low until vdda is up, because en is the sequencer's only asynchronous set and clear |

Signed-off corners:

| Corner | Process | vdda | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

## Timing

```
en      ____/-----------------------------------------------------------------------------
clk2x   __|____|____|____|____|____|____|____|____|____|____|____|____|____|____|____|____
edge           1    2                                                 12
rst     ------------\_____________________________________________________________________
rdy     ______________________________________________________________/-------------------
```

en powers the bias and the clock driver up at once. The sequencer synchronises en to clk2x and releases rst at the second counted clk2x edge, 10 to 20 us after en, which is always after the bias has started (5.1 us at worst). rdy rises ten edges (100 us) after the release. A low en powers the amplifier down and sets rst high and clears rdy at once, with no clock, because both come straight from flip-flops with an asynchronous set and clear on en.

The times below come from the runs that the electrical characteristics name.

| Event | After en rises | Source |
|---|---|---|
| Bias current and vcm_in within 5 % | 2.5 to 5.1 us | row ``startup``, schematic |
| rst falls | 10.1 us (en 0.1 us before a phase edge) to 19.5 us (en 0.5 us after) | function bench at tt, extracted core |
| Output within 2 mV of settled, averaged over a chopper period | 50 to 71 us | rows ``wakeup`` and ``wake_edge``, extracted core |
| Ripple-reduction loop released | 11.2 to 21.6 us after rst falls (ff_hot to ss_cold) | trial offset-bench runs that saved hold and the switch gate, schematic loop, not kept |
| Ripple within 5 mV pp, zero input | 28.5 to 69.5 us after rst falls | row ``rrl_settle``, extracted core, 30 samples |
| rdy rises | 110.1 to 119.5 us | function bench at tt, extracted core |

## Electrical characteristics

All figures come from the CI run on a clean clone of this revision's design on 2026-12-20, which runs `signoff run` on both configurations, unless the source names a make target. "Extracted" means the drawn first stage from its extracted netlist, with the other blocks as schematics. Offset and ripple take 30 fixed-seed mismatch samples at each corner, with the ripple-reduction loop's own mismatch drawn. The PSRR decks draw one fixed mismatch sample.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Gain at 1 kHz, 2 mV peak (dB) | 39.7 to 40.3 | 39.987 | 39.989 | 39.991 | 39.985 | extracted, transient |
| DC gain with the sequencer, +-2 mV (dB) | 39.7 to 40.3 | 39.994 | 40.001 | 40.003 | 39.990 | extracted, transient |
| DC gain, +-10 mV (dB) | 39.7 to 40.3 | 39.994 | 39.997 | 40.000 | 39.987 | extracted, transient |
| Output common-mode shift at +-10 mV (mV) | 30 | 0.8 | 0.1 | 2.2 | 3.9 | extracted, transient |
| Output levels at +-10 mV (V) | | 0.155, 1.155 | 0.208, 1.208 | 0.124, 1.124 | 0.111, 1.110 | extracted, transient |
| THD, 8 mV peak at 1 kHz (dB) | -70 at ss_cold (-80 project) | -93.5 | -82.9 | -86.0 | -87.7 | extracted, transient; tt, ss_hot and ff_hot from `make thd-corners` |
| DC gain, detector common mode 0.1 V (dB) | 39.7 to 40.3 | 39.996 | 40.001 | 40.004 | 39.991 | extracted, transient |
| DC gain, detector common mode 0.85 V (dB) | 39.7 to 40.3 | 39.991 | 39.938 | 39.980 | 39.989 | extracted, transient |
| DC gain, detector common mode 1.0 V (dB) | 39.7 to 40.3 | 39.986 | 39.972 | 39.980 | 39.988 | extracted, transient |
| Closed-loop bandwidth, choppers static (kHz) | | 22.2 | 18.4 | 18.0 | 28.3 | extracted, .ac |
| Residual offset, abs(mean) + 3 sigma (uV) | 50 (10 stretch) | 7.25 | 7.25 | 6.39 | 7.94 | extracted, 30 samples |
| Output ripple at 50 kHz, worst sample (mV p-p) | 300 | 1.76 | 2.40 | 2.10 | 2.22 | extracted, 30 samples |
| Output ripple, worst sample, ripple-reduction loop off (mV p-p) | | 134.2 | 110.5 | 107.2 | 161.1 | extracted, 30 samples, `make ripple-loop-off` |
| Ripple settling after the reset, worst sample (us) | 100 | 59.5 | 70 | 68.5 | 58 | extracted, 30 samples |
| Ripple settling after the reset at +-10 mV in, worst sample (us) | 100 at ss_cold | | 78 | | | extracted, 30 samples at each sign |
| Plain output peak-to-peak at +-10 mV in, worst sample (mV p-p) | 20 at ss_cold | | 12.08 | | | extracted, 30 samples at each sign |
| Output ripple after wake-up, 2 mV input (mV p-p) | 300 | 1.8 | 1.8 | 1.9 | 1.9 | extracted |
| Input noise at 50 kHz, choppers static, loop held (nV/rtHz) | 35 (30 project) | 25.0 | 22.2 | 28.0 | 26.6 | extracted, .noise estimate |
| PSRR, 20 mV at 1 kHz (dB) | 70 | 109.7 | 93.1 | 98.9 | 118.9 | extracted, one mismatch sample |
| PSRR, 10 MHz square-wave bounce (dB, stretch) | 40 | 116.8 | 101.8 | 103.3 | 108.7 | extracted, one mismatch sample |
| Wake-up, en 0.5 us after a phase edge (us) | 100 | 64 | 71.5 | 71 | 59.5 | extracted, sequencer in d_cosim |
| Wake-up, en 0.1 us before a phase edge (us) | 100 | 54.5 | 62 | 61.5 | 50 | extracted, sequencer in d_cosim |
| Active power (uW) | 130 at tt | 114.1 | | | | extracted |
| Power-down current (nA) | 500 at ff_hot | | | | 22.7 | extracted |
| Phase margin, differential loop (deg) | 60 | 89.5 | 89.4 | 89.5 | 89.5 | extracted |
| Phase margin, CMFB2, as the loop bench reads it (deg) | 45 | 58.9 | 58.8 | 59.4 | 58.6 | extracted |
| Overshoot of o1's common mode after a 100 nA step (%) | 23 | 13.0 | 11.4 | 12.2 | 13.5 | extracted |
| Bias start-up (us) | 20 | 2.7 | 3.8 | 5.1 | 2.5 | schematic |

The residual offset meets the stretch goal of 10 uV at every corner. What is left of it comes from the second stage's input pair through the first stage's unchopped output conductance, and from the unchopped cascodes, which are drawn ABBA with dummies (schematic studies at ss_cold, named in the README under The first stage redrawn). CMFB1's phase margin is held by the overshoot row above rather than by the loop bench, whose break at vbl reads it optimistically (77 to 80 deg). The loop bench reads CMFB2's margin high as well: it injects a voltage alone at vbp, whose driving impedance, CMFB2's diode XMD, is not small against its load, the level-shift resistors XRLP and XRLN and the output PMOS gates. CMFB2's figures in the table are therefore an upper bound, not the loop's margin.

The core measures 316.8 by 228.1 um (72,256 um2, against 98,399 um2 before it was redrawn), with zero DRC errors in Magic's and KLayout's decks, an LVS match and no antenna violation in Magic's antennacheck, from `signoff/core.toml` in the same run. The kit's fill-blocking layer covers the array, the vg jogs and the input pair, so chip-level fill stays off vg. The second stage adds about 5,900 um2 of MIM capacitance (the level shift and the capacitors across the outputs), which is not drawn yet.

![Drawn core](core_layout.png)

## Ripple-reduction loop

A sense capacitor on each output feeds the triangle's slope through a demodulating chopper into an integrator, and Gm3 returns a correcting current through a modulating chopper into the first stage's output, so the chopped offset current is nulled where it arises. The loop's time constant is about 8 us at tt, a hand figure. The integrator is held while rst is asserted and while rrl_en is low, and it is released 11 to 22 us after the reset ends, once the output has mostly settled. In each non-overlap gap Gm3's outputs are clamped to a replica of o1's level, so no charge builds up on them between the phases.

The 30 samples a corner of the table above do not bound the ripple. At ff_hot, 40 draws of another seed with the loop running (`signoff sim signoff/chopamp.toml offset --corner ff_hot --at vin=0 --samples 40 --seed 2`, 2026-12-21, extracted) read 0.22 to 2.90 mV pp, two of them over 2.5 mV, and 9.06 uV of residual offset, abs(mean) + 3 sigma. In those two samples the excess is the chopper-frequency residual, not the steps at the phase edges, which stay under 0.5 mV.

When rrl_en falls, the integrator is shorted at once and the output returns to its uncorrected ripple. When rrl_en rises, the loop settles from zero after its release delay. Either edge moves the period-averaged output for some tens of microseconds, so data taken within about 70 us of an rrl_en edge should be discarded. A 50 mV overload of 100 us drives both outputs to their limits, and the loop recovers without a reset. `make overload` ran both cases with the detector at 2 mV DC over six mismatch samples at each corner on 2026-12-20 (extracted core). Moves are input-referred, and their duration is the time until the period average stays within 2 uV of its new level:

| Case, worst of six samples | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Ripple back within 5 mV pp after the overload ends (us) | 65.5 | 80 | 81.5 | 60 |
| Ripple with rrl_en low for 100 us (mV pp) | 94.8 | 81.9 | 78.1 | 108.3 |
| Ripple back within 5 mV pp after rrl_en rises (us) | 55.5 | 65 | 57 | 47 |
| Largest move of the period average after rrl_en falls (uV) | 79.0 | 69.2 | 65.6 | 88.3 |
| Its duration (us) | 44 | 47.5 | 48 | 39.5 |
| Largest move of the period average after rrl_en rises (uV) | 100.8 | 86.0 | 68.1 | 138.0 |
| Its duration (us) | 55 | 66 | 63.5 | 54 |
| Settled shift when rrl_en falls (uV) | 1.05 | 1.17 | 0.74 | 2.07 |
| Settled shift when rrl_en rises (uV) | 1.04 | 1.39 | 0.92 | 2.07 |

The overload figure includes the amplifier's own recovery from its output limits. These runs used the integrator pair at a quarter of its present area and the first stage before it was redrawn, and were not repeated on this revision.

## Output at the phase edges

At every phase edge the feedback capacitors draw their charge from the output, which pulls both outputs toward each other for about 100 ns and repeats at twice the chopper frequency. The push-pull second stage and a capacitor across the outputs take that charge, and the settling resistors time the feedback charge to the input charge. With nominal devices at ss_cold (`make edges`, 2026-12-20, extracted core):

| Output | Largest move after an edge | Move left 1 us after the edge |
|---|---|---|
| 0.2 V (+2 mV in) | 1.67 mV | 0.13 mV |
| 1 V (+10 mV in) | 8.40 mV | 0.34 mV |

The class-A second stage before read 6.19 and 0.59 mV at 0.2 V out, and 32.74 and 1.79 mV at 1 V out. The plain peak-to-peak over a chopper period at +-10 mV in, transients included, is held by the row ripple_10mv in every mismatch sample at ss_cold (table above).

![Output at the phase edges](datasheet_edges.png)

## Input, output and clock range

The feedback settling resistors match a 5 kOhm source. With 10 kOhm a side the gain at 1 kHz read 39.885 dB at ss_cold and a 0.5 V common mode, against 39.981 dB at 5 kOhm (`make source-range`, 2026-12-20, extracted core, on the revision before the first stage was redrawn; not rerun since). An earlier design read 39.79 dB at 10 kOhm and a 0.8 V common mode at ss_cold.

The output common mode is sensed through a resistive average, so with +-10 mV in the outputs reach 0.230 and 1.228 V at ss_cold (table above). The detector's common mode may lie from 0.1 to 1.0 V.

The chopper clock may run from 40 to 60 kHz. `make clock-range` ran the gain bench and the offset bench (30 samples, loop running) at both ends, at tt and ff_hot, on 2026-12-20 with the core extracted, on the revision before the first stage was redrawn; it was not rerun since. The slow corners were not run at these clocks.

| Clock | Corner | Gain at 1 kHz (dB) | Worst ripple (mV pp) | Worst ripple settling (us) |
|---|---|---|---|---|
| 40 kHz | tt | 39.971 | 3.57 | 64.5 |
| 40 kHz | ff_hot | 39.961 | 3.99 | 63.5 |
| 60 kHz | tt | 39.970 | 3.41 | 56.2 |
| 60 kHz | ff_hot | 39.958 | 3.72 | 46.7 |

Without the loop the ripple grows with the half period. Before the loop was added, `make clock-range` read 237.9 mV in the worst of 30 samples at 40 kHz and ff_hot (2026-12-20, extracted core), over the 235 mV that the row ripple_with_leakage allows.

## Curves

Wake-up with a +2 mV input that steps to -2 mV at 200 us, at the four corners, with en, rst and rdy at tt (function bench, extracted):

![Wake-up](datasheet_wakeup.png)

Gain against frequency with the choppers static in phase 1, and the chopped gain at 1 kHz as dots (model bench, extracted). Below a few hertz the static bench's own 1 pS DC closure rolls the gain off, which the chopped amplifier does not do, so the axis starts at 10 Hz:

![Gain against frequency](datasheet_gain.png)

Input-referred noise with the choppers static and the fit of k_w^2 + k_f^2/f over 1 kHz to 10 kHz (model bench, extracted, .noise estimate):

![Noise spectrum and fit](datasheet_noise.png)

Residual offset of the 30 mismatch samples at each corner (offset bench, extracted):

![Offset histogram](datasheet_offset.png)

Output of the offset bench for the sample with the largest ripple at ff_hot with the loop held (`make ripple-loop-off`), and the same sample with the loop running (extracted). The reset ends at 12 us, and the loop is released about 10 us later at this corner:

![Ripple with the loop held and running](datasheet_ripple.png)

The plots are drawn by `doc/plot_datasheet.py` from the folders of those runs (`make datasheet-plots`, with a Python that has matplotlib).

## Real-number model

`model/chopamp_model.sv` models the amplifier as a gain, a single pole at the closed-loop bandwidth, an input-referred offset and an input noise with the density k_w^2 + k_f^2/f, from a seeded generator. en low or rst high holds its output at zero. The model bench takes every parameter from block runs of the transistors at the same corner: the gain and bandwidth from the static-chopper .ac, k_w and k_f from the static-chopper .noise, and the offset from the chopped 1 kHz transient. The table comes from the model bench in the same run, the model against the extracted core, with the ripple-reduction loop held in the static runs and running in the transient.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Transistor gain at 1 kHz (dB) | | 39.971 | 39.981 | 39.977 | 39.960 |
| Model gain at 1 kHz (dB) | | 39.971 | 39.968 | 39.967 | 39.966 |
| Difference (dB) | 0.2 | 0.001 | 0.013 | 0.010 | 0.005 |
| k_w (nV/rtHz) | | 28.8 | 26.4 | 32.5 | 25.0 |
| k_f (uV) | | 1.87 | 1.76 | 1.96 | 2.41 |
| Dicke record rms, input-referred (uV) | | 6.12 | 5.75 | 6.42 | 7.88 |
| Prediction sqrt(k_w^2/tau + 2 k_f^2 ln(t_c/tau)) (uV) | | 5.69 | 5.34 | 5.97 | 7.32 |
| Difference (%) | 20 | 7.6 | 7.6 | 7.6 | 7.7 |

The Dicke record integrates for tau = 10 ms and calibrates every t_c = 1 s. In each period the first window is the reference and the other 99 are recorded against it. The record runs 400 periods in Icarus with a fixed seed, which gives its rms to about 2 %. The record reads 5.5 % above the prediction even with exact coefficients, because the prediction takes the ideal band-pass of "System-on-Chip 36.8 GHz Radiometer for Space-Based Observation of Solar Flares: Feasibility Study in 0.25 um SiGe BiCMOS Technology", Section 5, Eq. 16, while the record's own 1/f response is slightly wider.

![Dicke record against its prediction](datasheet_dicke.png)

The model's noise stands for two things. k_w is the white floor of the static-chopper spectrum, which is the chopped baseband floor. k_f is the static amplifier's 1/f term, which chopping moves to 50 kHz, so the Dicke figures above are an upper bound for the chopped amplifier. With k_f at zero the record would be k_w divided by the square root of tau, 0.29 uV at tt.

## Sequencer

rst comes from a flip-flop that en low sets asynchronously, and rdy from one that en low clears, with no gate after either, so both are defined from the instant vdda and en are, without a clock. In the same run, the sequencer's self-checking testbench ran it around the model in Icarus with parameters from static block runs at tt, and reported no failed check: rst released at the second counted edge, rdy ten edges later, a low en clearing both at once, en pulses inside the count, and the model's output within 2 mV of its settled value when rdy rises. The testbenches take en from unknown to 0 at power-up. The reset test watches rst and rdy on every change from time 0, on the RTL and on the netlist that the flow synthesises (simulated with the kit's cell models), fails on an unknown output, on rst not high or rdy not low 5 ns after en is low, and on a missing rise of rdy, and saw none of these. en is asynchronous in the flow's constraints. Through the stock OpenROAD flow for sky130hd it routes with no violation, with 13.49 ns of setup slack and 0.170 ns of hold slack on the clocked paths, the worse of the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5 % derate, at a 20 ns clock against the real 10 us.

## Not verified

- The noise of the running choppers. ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure is a .noise estimate with the choppers static.
- The residual 1/f noise of the chopped amplifier, for the same reason. The model carries the static 1/f term instead.
- The offset and ripple distributions rest on 30 samples a corner, and the PSRR on one mismatch sample.
- Density rules and chip-level fill were not run on the drawn core. Antennas were checked with Magic's antennacheck only.
- The ripple-reduction loop, the second stage, the bias and the clock driver are not drawn.
- The sequencer's routed layout was not checked with the kit's DRC deck.
- The corners beyond the four above were run once with `make crossings`, and are recorded in the README, not in CI. The active power there reached 139.5 uW at ss_hot_rc_low, over the 130 uW that the specification holds at the typical corner only.
- The output common mode over mismatch is held by no row. CMFB1's spread of o1 was probed on the schematic only (17.3 mV of abs(mean) + 3 sigma at ss_cold).
- The clock range, the source range and the overload and rrl_en cases were run on the revision before the first stage was redrawn, and the clock range at tt and ff_hot only.
- The drawn core's extraction with the kit's fill generator was not run: its density check refuses blocks under 700 by 700 um.
- The ripple-reduction loop's integrator noise is a hand figure, because the noise bench holds the loop.
