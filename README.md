# headstage-chopamp

headstage-chopamp is a capacitively coupled chopper instrumentation amplifier on SKY130. It reads the differential square-law detector of a Ka-band radiometer at 40 dB of closed-loop gain, with a residual offset below 50 uV, from the 1.8 V analog rail (1.62 to 1.98 V, -40 to 85 C) that it shares with the Dicke-switch and converter logic.

The input chopper turns the detector's DC output into a 50 kHz square wave ahead of the input capacitors, and the feedback chopper does the same to the output ahead of the feedback capacitors. The output chopper sits inside the folded-cascode first stage, with one switch quad at the folding nodes and one at the drains of the PMOS loads, so the offset and 1/f noise of the input pair, the sinks and the loads all leave as ripple at 50 kHz. Only the cascodes and CMFB1 stay unchopped. The gain is the ratio of 100 to 1 cap_mim_m3_1 units. A 450 um res_high_po in series with each feedback capacitor delays the feedback charge by the time constant of the input path through the detector, so the loop does not re-settle after every chopper edge.

```
                        phi1 phi2 en rst                     sequencer (SystemVerilog in d_cosim): en, clk2x -> rst, rdy
                             |
                       clock_driver -> phase pairs, clk2x, rstv (first), rsts (30 to 100 ns later), pd
                                                                        bias -> unit currents, vcm_in, vcm_out
         +--------------------------------- core (drawn) ---------------------------------+
 inp --> | input_chopper --> Cin (100 Cu) --> vgp/vgn --> ota -----------------> o1p/o1n   | --> stage2 --> outp/outn
 inn --> |  (all four on     |                 |    ^     folded cascode, CMFB1,            |    class A,    (2 pF each)
         |   during reset)   pseudo-resistors, |    |     output chopper at the folding     |    Miller Rz+Cc,
         |                   reset switches ---+    |     nodes and the PMOS load drains    |    CMFB2          |
         |                                   Cfb (1 Cu) <-- settling R <-- feedback_chopper <------------------+
         +--------------------------------------------------------------------------------+
```

Each block is one SPICE subcircuit under `design/`, and `design/chopamp.spice` is the top level. The sequencer is `rtl/sequencer.sv`. The core is drawn in Magic by one Tcl script a block under `layout/`, and `layout/core.tcl` places and wires them. The real-number model is `model/chopamp_model.sv`, described in `doc/model.md`, and the datasheet is `doc/datasheet.md`.

## Input range

The gain holds for a detector common mode from 0.1 V to 1.0 V at every corner, because every input switch has lvt halves on both sides (NMOS 4.4/0.15, PMOS 8.8/0.35). Cin blocks the common mode, so the input switches alone set this range.

## Results

Every figure below comes from the CI run of this revision on a clean clone (2026-12-20, `bash .ci/run`), which runs `signoff run` on both configurations. The core is its extracted layout in every row of `signoff/chopamp.toml`, and stage2, bias and clock_driver are schematics with estimated wire loads and junction areas. Offset and ripple take 30 fixed-seed mismatch samples at each corner, and the PSRR decks draw one fixed mismatch sample. Noise is a .noise estimate with the choppers static, standing for the chopped baseband floor. The model rows compare the real-number model, whose parameters come from block runs of the same netlists at the same corner, with the transistors. The sequencer rows come from Icarus and from the stock OpenROAD flow.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Gain at 1 kHz | 39.7 to 40.3 dB | 39.964 dB (39.964 to 39.995) | ff_hot | extracted core |
| Residual offset, abs(mean) + 3 sigma | 50 uV | 23.0 uV | ss_cold | extracted core, 30 samples |
| Ripple at 50 kHz, every sample | 300 mV | 174 mV | ff_hot | extracted core, 30 samples |
| Noise at 50 kHz, choppers static | 35 nV/rtHz | 31.99 nV/rtHz | ss_hot | extracted core, .noise estimate |
| Noise of the core's own configuration (core_noise) | 35 nV/rtHz | 31.99 nV/rtHz | ss_hot | extracted core, .noise estimate |
| PSRR, 20 mV at 1 kHz | 70 dB | 106.6 dB | ss_cold | extracted core, one mismatch sample |
| Wake-up, en 0.5 us after a phase edge | 100 us | 72.5 us | ss_hot | extracted core |
| Wake-up, en 0.1 us before a phase edge | 100 us | 63 us | ss_hot | extracted core |
| Active power | 130 uW | 85.2 uW | tt | extracted core |
| Power-down current | 500 nA | 17.9 nA | ff_hot | extracted core |
| DC gain of the whole amplifier with the sequencer | 39.7 to 40.3 dB | 39.969 dB (39.969 to 40.008) | ff_hot | extracted core |
| Phase margin, differential loop | 60 deg | 89.3 deg | ss_cold | extracted core |
| Phase margin, CMFB2 | 45 deg | 116.8 deg | ff_hot | extracted core |
| Phase margin, CMFB1 | 45 deg | 105.8 deg | ff_hot | schematic copy with wire estimates |
| Bias start-up, current and vcm_in within 5 % | 20 us | 5.3 us | ss_hot | schematic |
| Residual offset (stretch) | 10 uV | 23.0 uV, missed | ss_cold | extracted core, 30 samples |
| PSRR, 10 MHz square-wave bounce (stretch) | 40 dB | 121 dB | ss_hot | extracted core, one mismatch sample |
| Model gain against the transistors at 1 kHz | 0.2 dB | 0.018 dB | ss_cold | model against extracted core |
| Dicke record rms against sqrt(k_w^2/tau + 2 k_f^2 ln(t_c/tau)) | 20 % | 7.7 % | ff_hot | model, 400 periods, fit of the extracted core's .noise |
| Sequencer bench, failed checks | 0 | 0 | Icarus | model at tt around the RTL |
| Sequencer outputs unknown from power-up | 0 | 0 | Icarus | RTL |
| Sequencer routing violations | 0 | 0 | OpenROAD | sky130hd, routed |
| Sequencer setup slack, slow and fast libraries, 5 % derate | 0 ns | 4.29 ns | slow | OpenROAD at a 20 ns clock |
| Sequencer hold slack, slow and fast libraries, 5 % derate | 0 ns | 0.163 ns | fast | OpenROAD at a 20 ns clock |

The residual offset misses the stretch goal because of the unchopped cascode pairs of the first stage. Their mismatch predicts a sigma of 7.0 uV at tt, against 6.9 uV measured, as `doc/failures.md` records. No attempt was made to reduce it.

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Gain with the detector's common mode at 0.1 V (gain_cm_low) | 39.7 to 40.3 dB | 39.970 dB | ff_hot | extracted core |
| Gain with the detector's common mode at 1.0 V (gain_cm_high) | 39.7 to 40.3 dB | 39.965 dB | ss_cold | extracted core |
| Ripple after wake-up with the 2 mV input (wake_ripple) | 300 mV | 7.5 mV | ss_cold | extracted core |
| vg common mode against vcm_in after wake-up (vg_common_mode) | 20 mV | 0.36 mV | ss_cold | extracted core |
| Ripple of every offset sample with room for the leakage shift (ripple_with_leakage) | 235 mV | 174 mV | ff_hot | extracted core, 30 samples |
| Leakage shift between vgp and vgn (vg_leakage) | 0.3 mV | 4e-15 mV | tt | schematic, DC |
| Overshoot of the o1 common mode after a 100 nA step (cmfb1_step) | 23 % | 0.008 % | ss_cold | extracted core |
| Phase-line coupling imbalance between vgp and vgn (phase_coupling) | 50 aF | 0 aF | all | extraction |
| fp to vgp coupling beyond a matched input unit (feedback_coupling) | 0.5 fF | 0.146 fF | all | extraction |
| White input noise k_w that the model carries (model_noise_tt) | 35 nV/rtHz | 28.5 nV/rtHz | tt | fit of the extracted core's .noise |

The leak figure is a DC bench on the schematic of the capacitor array. It adds the kit's n-well diode at each drawn pseudo-resistor well (115.5 um2, 54.4 um), 10 % apart between the sides. Those wells are tied to vcm_in, so their 0.12 pA difference at 85 C is supplied by vcm_in and reaches neither virtual ground, and every junction on vg sits at zero bias.

Before the feedback settling resistors, the gain at 1 kHz read 39.82 dB at ss_hot and the ripple after wake-up 18.1 mV, both on the schematic (`signoff run signoff/chopamp.toml` of 2026-12-19). With them, the extracted core reads 39.964 to 39.995 dB at 1 kHz and 6.0 to 7.5 mV of ripple after wake-up with the 2 mV input, over the four corners.

## The drawn core

![Drawn core](doc/core_layout.png)

The core measures 314.8 by 312.6 um (98,399 um2, from `signoff/core.toml` in the CI run named under Results). The capacitor array takes the lower left, with the OTA to its right so that vgp and vgn run 6 um from the array's top-plate buses to the pair's gates. The two choppers sit above the array, and the phase lines run in metal4 tracks along the top, each beside its complement.

- Cin and Cfb share one array of 12 by 17 units with a ring of dummies. Each column belongs to one side, in a pattern whose column positions sum alike for both, and the two Cfb units sit at the centre. Every unit, Cfb included, has the same bottom-plate tab and top-plate strap.
- vg is carried on metal5 buses over the top plates and leaves on metal4. fp and fn run on metal2 under their own side's Cin bottom plates.
- The input pair is four units of four 18.75/2 fingers a side, in BAAB over ABBA rows in one n-well tied to the tail, with shorted dummies at both ends. Sinks, loads and tail are unit rows with dummies.
- The reset switches share an isolated p-well on vcm_in inside a deep n-well on vdda. The pseudo-resistor n-wells are tied to vcm_in, so their junction leakage never flows through the pseudo-resistors.

In that run's extracted netlist there is no capacitance between any phase line and vgp or vgn, so the phase_coupling row reads 0 aF. Each kit MIM unit carries about 5.6 fF of fringe between its plates, the same for Cfb as for every Cin unit, so the feedback_coupling row counts only what the Cfb unit carries beyond a matched input unit: 0.146 fF on each side.

`make layout` builds `build/layout/core.gds` from the scripts, and `make layout-plot` redraws the picture above with `doc/plot_layout.py`.

## Noise contributors

The noise bench keeps ngspice's per-device noise, and `make noise-table` lists the largest shares at 50 kHz and ss_hot, referred to the input. Run of 2026-12-20 on this revision:

| Device | Schematic, nV/rtHz | Extracted core, nV/rtHz | Share of power |
|---|---|---|---|
| NMOS sinks of the folded branches, each side | 15.58 | 15.70 | 24 % each |
| Input pair, each side | 10.97 | 11.06 | 12 % each |
| Detector, 5 kOhm each side | 9.94 | 9.94 | 10 % each |
| PMOS loads, each side | 5.54 | 5.61 | 3 % each |
| NMOS halves of the phase-1 input switches, each side | 2.74 | 2.83 | 0.8 % each |
| Total | 31.78 | 31.99 | |

The sinks set half of the floor. The extracted core adds 0.2 nV/rtHz, so they were left as they are, and their gm against the pair's remains the lever if more margin is needed.

## Crossed corners

The specification's ranges allow corners beyond the four signed-off ones. `make crossings` runs each block's shortest bench once at each of them: startup (bias), powerdown, leak (capacitor array), noise, loop (first and second stage), cmstep (CMFB1), cmgain at both ends of the input range and function (clock driver and sequencer). Run of 2026-12-20, extracted core:

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| fs_cold, sf_cold | fs, sf | 1.62 V | -40 C | typical |
| fs_hot, sf_hot | fs, sf | 1.62 V | 85 C | typical |
| ff_cold | ff | 1.98 V | -40 C | typical |
| ff_hot_1v62 | ff | 1.62 V | 85 C | high |
| ss_hot_rc_low | ss | 1.62 V | 85 C | low |

All 112 row results were met. The worst figures over these corners were 39.95 dB of DC gain, 39.93 dB at a 1.0 V common mode, 32.39 nV/rtHz of noise (ff_hot_1v62), 89.3 deg and 105.3 deg of phase margin, 74 us of wake-up (ff_hot_1v62), 33.1 nA in power-down (fs_hot) and 4.7 us of bias start-up.

The first pass of the same target failed two ways. The leak row read 8.1 mV at sf_hot and 6.3 mV at ss_hot_rc_low, as it did at the locked ss_hot, because the pseudo-resistor wells then hung on their middle nodes. The wells now sit on vcm_in and the row vg_leakage holds the case at every locked corner. The loop bench stopped at the three cold crossings because its schematic copy of the first stage shared the bias lines with the core, which was a fault of the bench, mended before the second pass.

## Commands

The main job, the whole amplifier with the sequencer at the typical corner:

```
make function
```

The tests, which CI runs:

```
make test
```

`make test` builds the sequencer for ngspice's d_cosim and the drawn core, runs the unit tests of the measurement code (`tests/`), and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. Other targets, run outside CI:

| Target | What it runs |
|---|---|
| `make psrr-seeds` | the PSRR bench over five more mismatch draws at tt |
| `make noise-table` | the noise bench at ss_hot, schematic and extracted core, with each device's share |
| `make crossings` | each block's shortest bench at the crossed corners of `signoff/crossings/crossings.toml` |
| `make layout-plot` | the picture of the drawn core |
| `make datasheet-plots` | the datasheet's plots from the folder of the last `make test`, with a Python that has matplotlib (`PLOT_PYTHON`) |

## Sign-off

The project needs the `signoff` command, which is installed on the machine and which the project neither wraps nor tests. It runs the benches at the corners of the locked limits files, with the mismatch samples that the rows ask for, and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the last line reads `SIGNOFF OPEN`, and CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/chopamp.toml` | models | every row of the specification and the project's own rows, with the core extracted and stage2, bias and clock_driver as schematics; the model, sequencer and flow benches; the circuit, model and logic faults |
| `signoff/core.toml` | analog | DRC, LVS and extraction of the core, core_noise on the extracted core, the coupling rows and the area; the layout fault |

`signoff/chopamp.limits.toml` and `signoff/core.limits.toml` are exact copies of the locked limits and are never edited.

The planted faults are patches under `tests/faults/`:

| Patch | Slip | Caught by |
|---|---|---|
| `swapped_feedback_phases.patch` | the feedback chopper's phases swapped in its schematic and its layout script | function_tt in `signoff/chopamp.toml` |
| `narrow_bias_resistor.patch` | the beta multiplier's resistor drawn 0.35 um wide instead of 0.69 um, so every bias current nearly halves | model_noise_tt in `signoff/chopamp.toml` (a trial `signoff sim` of the model bench at tt on 2026-12-20, in a patched copy, read 40.8 nV/rtHz, model fitted to the extracted core) |
| `early_release.patch` | the sequencer's release compare one edge short, so rst falls at the first counted edge | seq_bench in `signoff/chopamp.toml` |
| `missing_input_via.patch` | no via between the input routes and the array's pins in `layout/core.tcl` | LVS in `signoff/core.toml` |

| Run | Wall time | CPU time | Cores |
|---|---|---|---|
| `bash .ci/run` on a clean clone: install, build, 107 unit tests, both configurations with their faults | 7 min 28 s | 40 min | 8 |

Two earlier clean-clone runs with the same benches and 104 unit tests took 5 min 58 s (31 CPU-minutes) and 7 min 6 s (39 CPU-minutes), with identical figures. Before the model, sequencer and flow benches were added, clean-clone runs of the other benches took 8 min 44 s to 16 min 6 s and 53 to 97 CPU-minutes, with identical figures. The cause of that spread was not looked into. In trial runs of each bench alone on 2026-12-20, one gain run took 44 s at tt, the model bench about 1.5 minutes a corner, the sequencer bench 18 s, and the flow about 80 s on two cores. CI has not been timed on a two-core machine, where the 40 CPU-minutes of the last run would take at least 20 minutes.

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, Magic 8.3 and Netgen for layout, extraction and LVS, KLayout for the kit's DRC deck and the layout picture, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys's slang front end and OpenROAD for the sequencer, the SKY130A kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`. The datasheet's plots need matplotlib, which CI does not install because CI does not draw them. `.ci/run` installs what Debian and PyPI serve and checks that the machine's own tools are present.
