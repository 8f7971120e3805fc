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

Each block is one SPICE subcircuit under `design/`, and `design/chopamp.spice` is the top level. The sequencer is `rtl/sequencer.sv`. The core is drawn in Magic by one Tcl script a block under `layout/`, and `layout/core.tcl` places and wires them.

## Input range

The gain holds for a detector common mode from 0.1 V to 1.0 V at every corner, because every input switch has lvt halves on both sides (NMOS 4.4/0.15, PMOS 8.8/0.35). Cin blocks the common mode, so the input switches alone set this range.

## Results

RESULTS_TABLE

## The drawn core

![Drawn core](doc/core_layout.png)

The core measures CORE_SIZE (CORE_AREA um2, from `signoff run signoff/core.toml`). The capacitor array takes the lower left, with the OTA to its right so that vgp and vgn run 6 um from the array's top-plate buses to the pair's gates. The two choppers sit above the array, and the phase lines run in metal4 tracks along the top, each beside its complement.

- Cin and Cfb share one array of 12 by 17 units with a ring of dummies. Each column belongs to one side, in a pattern whose column positions sum alike for both, and the two Cfb units sit at the centre. Every unit, Cfb included, has the same bottom-plate tab and top-plate strap.
- vg is carried on metal5 buses over the top plates and leaves on metal4. fp and fn run on metal2 under their own side's Cin bottom plates.
- The input pair is four units of four 18.75/2 fingers a side, in BAAB over ABBA rows in one n-well tied to the tail, with shorted dummies at both ends. Sinks, loads and tail are unit rows with dummies.
- The reset switches share an isolated p-well on vcm_in inside a deep n-well on vdda. The pseudo-resistor n-wells are tied to vcm_in, so their junction leakage never flows through the pseudo-resistors.

COUPLING_TEXT

`make layout` builds `build/layout/core.gds` from the scripts, and `make layout-plot` redraws the picture above with `doc/plot_layout.py`.

## Noise contributors

NOISE_TABLE

## Crossed corners

CROSSINGS_TEXT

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

## Sign-off

The project needs the `signoff` command, which is installed on the machine and which the project neither wraps nor tests. It runs the benches at the corners of the locked limits files, with the mismatch samples that the rows ask for, and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the last line reads `SIGNOFF OPEN`, and CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/chopamp.toml` | models | every row of the specification and the project's own rows, with the core extracted and stage2, bias and clock_driver as schematics; the circuit fault |
| `signoff/core.toml` | analog | DRC, LVS and extraction of the core, core_noise on the extracted core, the coupling rows and the area; the layout fault |

`signoff/chopamp.limits.toml` and `signoff/core.limits.toml` are exact copies of the locked limits and are never edited.

The planted faults are patches under `tests/faults/`. One swaps the feedback chopper's phases in its schematic and its layout script, which `signoff/chopamp.toml` catches on function_tt. The other leaves off the via between the input routes and the array's pins in `layout/core.tcl`, which LVS catches in `signoff/core.toml`.

CI_TEXT

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, Magic 8.3 and Netgen for layout, extraction and LVS, KLayout for the kit's DRC deck and the layout picture, the SKY130A kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`. `.ci/run` installs what Debian and PyPI serve and checks that the machine's own tools are present.
