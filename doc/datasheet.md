# headstage-chopamp datasheet

headstage-chopamp is a capacitively coupled chopper instrumentation amplifier on SKY130. It reads the differential square-law detector of a Ka-band radiometer at a closed-loop gain of 100 (40 dB), with a residual offset below 50 uV, and runs from the 1.8 V rail that it shares with the radiometer's logic. The input and feedback choppers run at 50 kHz from an external two-phase clock, the gain is set by a ratio of 100 to 1 MIM capacitor units, and a small sequencer holds the virtual grounds in reset after enable and then flags ready.

The first stage (choppers, capacitor array, folded-cascode OTA with its output chopper) is drawn, and every figure below is simulated with its extracted netlist. The second stage, the bias and the clock driver are schematics with estimated wire loads and junction areas.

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
| Detector source | 5 kOhm and 2 pF to ground on each side |
| Detector common mode | 0.1 to 1.0 V |
| Differential input | +-2 mV for the 200 mV output used in the benches |
| Output load | 2 pF to ground on each side |
| Chopper clock | 50 kHz, phi1 and phi2 non-overlapping by 20 ns, 2 ns edges, driven through 100 Ohm |
| en at power-up | low until vdda is up, because en is the sequencer's only clear |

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

en powers the bias and the clock driver up at once. The sequencer synchronises en to clk2x and releases rst at the second counted clk2x edge, 10 to 20 us after en, which is always after the bias has started (5.3 us at worst). rdy rises ten edges (100 us) after the release. A low en powers the amplifier down and clears rst high and rdy low at once, with no clock.

The times below come from the `make test` run of 2026-12-20 that the electrical characteristics name.

| Event | After en rises | Source |
|---|---|---|
| Bias current and vcm_in within 5 % | 2.3 to 5.3 us | row ``startup``, schematic |
| rst falls | 10.1 us (en 0.1 us before a phase edge) to 19.5 us (en 0.5 us after) | function bench at tt, extracted core |
| Output within 2 mV of settled, averaged over a chopper period | 49 to 72.5 us | rows ``wakeup`` and ``wake_edge``, extracted core |
| rdy rises | 110.1 to 119.5 us | function bench at tt, extracted core |

## Electrical characteristics

All figures come from `make test` on this revision on 2026-12-20 (`signoff run` on both configurations), and the CI run on a clean clone the same day gave identical figures. "Extracted" means the drawn first stage from its extracted netlist, with the other blocks as schematics. Offset and ripple take 30 fixed-seed mismatch samples at each corner. The PSRR decks draw one fixed mismatch sample.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Gain at 1 kHz, 2 mV peak (dB) | 39.7 to 40.3 | 39.976 | 39.995 | 39.987 | 39.964 | extracted, transient |
| DC gain with the sequencer, +-2 mV (dB) | 39.7 to 40.3 | 39.984 | 40.008 | 40.001 | 39.969 | extracted, transient |
| DC gain, detector common mode 0.1 V (dB) | 39.7 to 40.3 | 39.986 | 40.008 | 40.002 | 39.970 | extracted, transient |
| DC gain, detector common mode 1.0 V (dB) | 39.7 to 40.3 | 39.970 | 39.965 | 39.967 | 39.966 | extracted, transient |
| Closed-loop bandwidth, choppers static (kHz) | | 22.2 | 18.5 | 18.1 | 28.2 | extracted, .ac |
| Residual offset, abs(mean) + 3 sigma (uV) | 50 | 20.9 | 23.0 | 17.7 | 21.3 | extracted, 30 samples |
| Output ripple at 50 kHz, worst sample (mV p-p) | 300 | 161 | 142 | 134 | 174 | extracted, 30 samples |
| Output ripple after wake-up, 2 mV input (mV p-p) | 300 | 6.3 | 7.5 | 6.7 | 6.0 | extracted |
| Input noise at 50 kHz, choppers static (nV/rtHz) | 35 | 28.3 | 25.9 | 32.0 | 29.3 | extracted, .noise estimate |
| PSRR, 20 mV at 1 kHz (dB) | 70 | 124.1 | 106.6 | 112.9 | 124.3 | extracted, one mismatch sample |
| PSRR, 10 MHz square-wave bounce (dB, stretch) | 40 | 142.6 | 122.0 | 121.0 | 133.1 | extracted, one mismatch sample |
| Wake-up, en 0.5 us after a phase edge (us) | 100 | 65.0 | 71.5 | 72.5 | 58.5 | extracted, sequencer in d_cosim |
| Wake-up, en 0.1 us before a phase edge (us) | 100 | 56.0 | 62.5 | 63.0 | 49.0 | extracted, sequencer in d_cosim |
| Active power (uW) | 130 at tt | 85.2 | | | | extracted |
| Power-down current (nA) | 500 at ff_hot | | | | 17.9 | extracted |
| Phase margin, differential loop (deg) | 60 | 89.6 | 89.3 | 89.6 | 89.7 | extracted |
| Phase margin, CMFB1 and CMFB2, worse of the two (deg) | 45 | 105.9 | 106.2 | 107.1 | 105.8 | CMFB1 schematic copy, CMFB2 extracted |
| Bias start-up (us) | 20 | 3.2 | 4.3 | 5.3 | 2.3 | schematic |

The residual offset misses the stretch goal of 10 uV at every corner. It comes from the two cascode pairs of the first stage, which sit outside the output chopper. At tt their threshold differences have a sigma of 0.97 mV (NMOS 20/2) and 2.07 mV (PMOS 20/1) at their 3 uA, and 10 mV in series with one cascode gate moves the offset by 67.7 uV (NMOS) and 11.7 uV (PMOS). Together that predicts a sigma of 7.0 uV, against 6.9 uV from the 30 samples at tt. These figures come from scratch runs at tt on 2026-12-20 (30 mismatch samples of the two pairs alone, and the offset bench on the schematic with the series source), which are not kept in the project.

The core measures 314.8 by 312.6 um (98,399 um2), with zero DRC errors in Magic's and KLayout's decks and an LVS match of 264 devices, from `signoff/core.toml` in the same run.

![Drawn core](core_layout.png)

## Curves

Wake-up with a +2 mV input that steps to -2 mV at 200 us, at the four corners, with en, rst and rdy at tt (function bench, extracted):

![Wake-up](datasheet_wakeup.png)

Gain against frequency with the choppers static in phase 1, and the chopped gain at 1 kHz as dots (model bench, extracted). Below a few hertz the static bench's own 1 pS DC closure rolls the gain off, which the chopped amplifier does not do, so the axis starts at 10 Hz:

![Gain against frequency](datasheet_gain.png)

Input-referred noise with the choppers static and the fit of k_w^2 + k_f^2/f over 1 kHz to 10 kHz (model bench, extracted, .noise estimate):

![Noise spectrum and fit](datasheet_noise.png)

Residual offset of the 30 mismatch samples at each corner (offset bench, extracted):

![Offset histogram](datasheet_offset.png)

The plots are drawn by `doc/plot_datasheet.py` from the folder of that run (`make datasheet-plots`, with a Python that has matplotlib).

## Real-number model

`model/chopamp_model.sv` models the amplifier as a gain, a single pole at the closed-loop bandwidth, an input-referred offset and an input noise with the density k_w^2 + k_f^2/f, from a seeded generator. en low or rst high holds its output at zero. The model bench takes every parameter from block runs of the transistors at the same corner: the gain and bandwidth from the static-chopper .ac, k_w and k_f from the static-chopper .noise, and the offset from the chopped 1 kHz transient. The table comes from the model bench in the same `make test` run, the model against the extracted core.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Transistor gain at 1 kHz (dB) | | 39.976 | 39.995 | 39.987 | 39.964 |
| Model gain at 1 kHz (dB) | | 39.979 | 39.977 | 39.975 | 39.975 |
| Difference (dB) | 0.2 | 0.003 | 0.018 | 0.012 | 0.011 |
| k_w (nV/rtHz) | | 28.5 | 26.1 | 32.1 | 24.7 |
| k_f (uV) | | 1.86 | 1.75 | 1.96 | 2.41 |
| Dicke record rms, input-referred (uV) | | 6.10 | 5.72 | 6.40 | 7.88 |
| Prediction sqrt(k_w^2/tau + 2 k_f^2 ln(t_c/tau)) (uV) | | 5.67 | 5.32 | 5.94 | 7.32 |
| Difference (%) | 20 | 7.6 | 7.6 | 7.6 | 7.7 |

The Dicke record integrates for tau = 10 ms and calibrates every t_c = 1 s. In each period the first window is the reference and the other 99 are recorded against it. The record runs 400 periods in Icarus with a fixed seed, which gives its rms to about 2 %. The record reads 5.5 % above the prediction even with exact coefficients, because the prediction takes the ideal band-pass of "System-on-Chip 36.8 GHz Radiometer for Space-Based Observation of Solar Flares: Feasibility Study in 0.25 um SiGe BiCMOS Technology", Section 5, Eq. 16, while the record's own 1/f response is slightly wider.

![Dicke record against its prediction](datasheet_dicke.png)

The model's noise stands for two things. k_w is the white floor of the static-chopper spectrum, which is the chopped baseband floor. k_f is the static amplifier's 1/f term, which chopping moves to 50 kHz, so the Dicke figures above are an upper bound for the chopped amplifier. With k_f at zero the record would be k_w divided by the square root of tau, 0.28 uV at tt.

## Sequencer

In the same `make test` run, the sequencer's self-checking testbench ran it around the model in Icarus with parameters from static block runs at tt, and reported no failed check: rst released at the second counted edge, rdy ten edges later, a low en clearing both at once, en pulses inside the count, and the model's output within 2 mV of its settled value when rdy rises. Its reset test saw no unknown output from power-up on. Through the stock OpenROAD flow for sky130hd it routes with no violation, with 4.29 ns of setup slack and 0.163 ns of hold slack, the worse of the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5 % derate, at a 20 ns clock against the real 10 us.

## Not verified

- The noise of the running choppers. ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure is a .noise estimate with the choppers static.
- The residual 1/f noise of the chopped amplifier, for the same reason. The model carries the static 1/f term instead.
- The second stage, the bias and the clock driver are not drawn. Their figures include estimated wire loads only.
- The offset and ripple distributions rest on 30 samples a corner, and the PSRR on one mismatch sample.
- Antenna and density rules of the drawn core were not run.
- The sequencer's routed layout was not checked with the kit's DRC deck.
- The corners beyond the four above were run once with `make crossings` and are recorded in the README, not in CI.
