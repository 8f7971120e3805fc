# headstage-chopamp

headstage-chopamp is a capacitively coupled chopper instrumentation amplifier on SKY130. It reads the differential square-law detector of a Ka-band radiometer at 40 dB of closed-loop gain, with a residual offset below 50 uV, from the 1.8 V analog rail (1.62 to 1.98 V, -40 to 85 C) that it shares with the Dicke-switch and converter logic.

The input chopper turns the detector's DC output into a 50 kHz square wave ahead of the input capacitors, and the feedback chopper does the same to the output ahead of the feedback capacitors. The output chopper sits inside the folded-cascode first stage, with one switch quad at the folding nodes and one at the drains of the PMOS loads, so the offset and 1/f noise of the input pair, the sinks and the loads all leave as ripple at 50 kHz. Only the cascodes and CMFB1 stay unchopped. The gain is the ratio of 100 to 1 cap_mim_m3_1 units.

```
                        phi1 phi2 en rst                     sequencer (SystemVerilog in d_cosim): en, clk2x -> rst, rdy
                             |
                       clock_driver -> phase pairs, clk2x, rstv (first), rsts (30 to 100 ns later), pd
                                                                        bias -> unit currents, vcm_in, vcm_out
         +--------------------------------- core -----------------------------------------+
 inp --> | input_chopper --> Cin (100 Cu) --> vgp/vgn --> ota -----------------> o1p/o1n   | --> stage2 --> outp/outn
 inn --> |  (all four on     |                 |    ^     folded cascode, CMFB1,            |    class A,    (2 pF each)
         |   during reset)   pseudo-resistors, |    |     output chopper at the folding     |    Miller Rz+Cc,
         |                   reset switches ---+    |     nodes and the PMOS load drains    |    CMFB2          |
         |                                   Cfb (1 Cu) <-- feedback_chopper <-------------|-------------------+
         +--------------------------------------------------------------------------------+
```

Each block is one SPICE subcircuit under `design/`, and `design/chopamp.spice` is the top level. The sequencer is `rtl/sequencer.sv`.

## Results

All figures come from the schematic (with estimated wire loads and junction areas), from the run `signoff run signoff/chopamp.toml` of this revision on 2026-12-19. None comes from an extracted layout or from the model yet, and the rows that the specification holds on the extracted core (gain, noise, PSRR) are judged on the schematic until the core is drawn. Offset and ripple take 30 fixed-seed mismatch samples at each corner. The PSRR rows draw one fixed mismatch sample in the deck.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Gain at 1 kHz | 39.7 to 40.3 dB | 39.82 dB | ss_hot | schematic |
| Residual offset, abs(mean) + 3 sigma | 50 uV | 29.1 uV | ss_cold | schematic, 30 samples |
| Ripple at 50 kHz, every sample | 300 mV | 118 mV | ff_hot | schematic, 30 samples |
| Noise at 50 kHz, choppers static | 35 nV/rtHz | 32.1 nV/rtHz | ss_hot | schematic, .noise estimate |
| PSRR, 20 mV at 1 kHz | 70 dB | 102.8 dB | ss_hot | schematic, one mismatch sample |
| Wake-up, en 0.5 us after a phase edge | 100 us | 72 us | ss_hot | schematic |
| Wake-up, en 0.1 us before a phase edge | 100 us | 62.5 us | ss_hot | schematic |
| Active power | 130 uW | 85.0 uW | tt | schematic |
| Power-down current | 500 nA | 17.9 nA | ff_hot | schematic |
| DC gain of the whole amplifier with the sequencer | 39.7 to 40.3 dB | 39.84 dB | ss_hot | schematic |
| Phase margin, differential loop | 60 deg | 89.8 deg | ss_cold | schematic |
| Phase margin, CMFB1 and CMFB2 | 45 deg | 105.7 deg | ff_hot | schematic |
| Bias start-up, current and vcm_in within 5 % | 20 us | 5.3 us | ss_hot | schematic |
| Residual offset (stretch) | 10 uV | 29.1 uV, missed | ss_cold | schematic, 30 samples |
| PSRR, 10 MHz square-wave bounce (stretch) | 40 dB | 104 dB | ss_hot | schematic, one mismatch sample |

The project adds rows of its own: ripple after wake-up with the 2 mV input (300 mV, worst 18.1 mV), the virtual-ground common mode against vcm_in after wake-up (20 mV, worst 0.38 mV), the ripple of every offset sample with room for the leakage shift (235 mV, worst 118 mV), and the leakage shift between vgp and vgn (0.3 mV, worst 1.1e-6 mV at ss_hot, with the kit's models, which have no n-well junctions).

The real-number model, the sequencer's own bench and flow, the drawn core and the datasheet are not built yet. They, and every row that waits on them, are listed in `signoff/pending`, which CI prints.

## Commands

The main job, the whole amplifier with the sequencer at the typical corner:

```
make function
```

The tests, which CI runs:

```
make test
```

`make test` builds the sequencer for ngspice's d_cosim, runs the unit tests of the measurement code (`tests/`), and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. `make psrr-seeds` runs the PSRR bench over five more mismatch draws at tt. Its run on 2026-12-19 (schematic) gave 118.0 to 134.8 dB.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and which the project neither wraps nor tests. It runs the benches at the corners of the locked limits file, with the mismatch samples that the rows ask for, and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the last line reads `SIGNOFF OPEN`, and CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

`signoff/chopamp.limits.toml` is an exact copy of the locked limits and is never edited. The project's own rows, benches and the planted fault are in `signoff/chopamp.toml`.

| Run | Wall time | Cores |
|---|---|---|
| `make clean all test` in `.ci/run` on a clean clone: build, unit tests, `signoff run signoff/chopamp.toml` with every bench and the fault | 206 s | 8 |

The spec check alone took 187 s of it and the fault 18 s. CI has not been timed on a two-core machine.

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, the SKY130A kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`. `.ci/run` installs what Debian and PyPI serve and checks that the machine's own tools are present.
