# ALAP

ALAP is an on-die analog probe buffer for processor and accelerator test chips on IHP SG13G2. It copies one internal node, usually a core supply rail, onto a probe pad at a gain of +2, so inputs of 1.0 to 1.3 V appear at the pad as 1.25 to 1.85 V. It is a current-feedback amplifier built on a second-generation current conveyor (CCII+) whose X-to-Z current followers are regulated cascodes. ALAP stays powered down until a characterization window or a tester needs it, wakes within 250 ns, and has a test mode that checks its gain without driving the probe pin.

## Block diagram

```
 PROBE ─100 Ω─┐                                        Rg 1 kΩ rsil
              ├─[alap_insel]─ Y ─[alap_vfollow]─ X ──┬──/\/\──── VREF 0.75 V
 0.35·VDD tap ┘   rppd divider       │GP     │GN     │
                             [alap_rgc_p] [alap_rgc_n] └──/\/\──┐ Rf 1 kΩ rsil
                                     └──── Z ───┘                │
                                           └─[alap_diamond]──────┴── OUT (pad)
 IBIAS 50 uA ─[alap_bias]─ bias lines, wake clamps
 CLK RST_N EN TEST ─[alap_ctrl]─[alap_lshift ×5]─ bias_en wake sel_probe sel_tap div_en
                         └─ READY
```

alap_core holds the follower, both current followers and the Z network (Cz with Rz in series). It is drawn, and so are the output follower (alap_diamond), the feedback network (alap_fbnet) and the input selector (alap_insel). Each drawn block's script in layout/ holds only its placement and matching, and one row module, layout/rows.py, reads the devices from the block's SPICE and draws the rows, dummies, guard rings, resistors, capacitors and straight tracks with the kit's PCells. Every bench simulates the drawn blocks from their extracted layouts. alap_ana holds every analog block with the feedback network and the level shifters, and alap adds the controller. Each leaf block is one hand-written SPICE subcircuit in cells/. The controller is SystemVerilog in logic/, synthesised onto the kit's standard cells by make.

## Results

Figures from the sign-off run of 2026-12-25, 12:06 to 12:24 UTC (`make check` in the working tree, `signoff run signoff/alap.toml`, verdict SIGNOFF OPEN, with the saturation row the only open item and all three planted faults caught). The conveyor core is extracted from its layout in every run, and the other blocks are schematics with estimated wire loads. `signoff run signoff/alap_core.toml` (DRC, LVS, extraction and the bandwidth row at five corners) gave SIGNOFF PASS in the same run.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| -3 dB bandwidth | at least 120 MHz | 179 MHz | 138 MHz (ss_hot) | extracted core |
| gain error, two-point slope | at most 1.5% | 0.099% | 0.13% (ss_cold_lowr) | extracted core |
| gain error, 20 mismatch samples | at most 1.5% | 0.12% worst | | extracted core |
| transfer error at 1.0, 1.15 and 1.3 V | at most 2% | 0.046% | 0.14% (ff_hot) | extracted core |
| supply rejection at 1 MHz | at least 40 dB | 44.2 dB | 42.0 dB (ss_cold_lowr) | extracted core |
| pad error from EN + 250 ns until TEST | at most 15 mV | 0.002 mV | 0.002 mV | extracted core |
| active supply current | at most 4.5 mA | 3.26 mA | | extracted core |
| power-down current | at most 2 uA | 0.001 uA | 0.028 uA (ff_hot) | extracted core |
| test-mode error | at most 2% | 0.035% | 0.20% (ss_hot) | extracted core |
| test-mode error, 20 mismatch samples | at most 2% | 0.57% worst | | extracted core |
| settling to 1%, slower edge of a 0.3 V step up and down | at most 20 ns | 11.4 ns | | extracted core |
| current-feedback loop phase margin | at least 45 deg | 56.4 deg | 50.3 deg (ff_hot) | extracted core |
| follower loop phase margin | at least 45 deg | 64.7 deg | 62.8 deg (ff_hot) | extracted core |
| booster loop phase margin, weakest of four | at least 45 deg | 54.2 deg | 54.2 deg (ss_cold_lowr) | extracted core |
| model bandwidth against the transistors | at most 10% | 2.9% | 2.9% (tt) | model and extracted core |
| controller bench, mismatches against the reference model | 0 | 0 | | RTL and gate netlist |
| controller outputs unknown after reset | 0 | 0 | | RTL and gate netlist |
| controller setup and hold slack, 5% derate | at least 0 ns | 9.17 ns setup (slow), 0.123 ns hold (fast) | | routed |
| controller router violations | 0 | 0 | | routed |
| bandwidth, stretch | at least 200 MHz | 179 MHz | 138 MHz (missed) | extracted core |
| input noise at 10 MHz, stretch | at most 20 nV/rtHz | 9.9 nV/rtHz | | extracted core |

The project's own rows in the same run: Z resistance with the boosters 622 times that with plain cascodes at tt (387 at ff_hot, at least 100), peaking 0.58 dB worst (at most 1 dB), pad move at the clamp release 1.28 mV worst (at most 5 mV), settled and test-mode pad in the wake run within 0.21%, VDD current after VDD_CORE is lost 0.028 uA worst, the model's own bandwidth 134 MHz at worst (ss_hot, at least 120 MHz), and both of the flow's netlists proven equal to the controller netlist that the wake bench simulates. The saturation row, which counts device fingers with less than 100 mV between vds and vdsat, is missed at four corners and is an open item. Every row at every corner, and in mismatch, is in the datasheet, and the open items are listed in signoff/pending.

## Commands

The test command, which CI runs through `.ci/run`:

```
make check
```

`.ci/run` installs the pinned Python packages of requirements.txt, then runs `make check`. It builds the controller's netlist with Yosys and the four drawn blocks' layouts with KLayout, with the diamond's netlist for simulation (Magic's extraction with one isolbox per drawn well). It runs the project's own rule script on every drawn block and the kit's own LVS deck on the diamond's isolated wells (`make lvs-wells`). Then the project's tests (pytest) and `signoff run` of each configuration (signoff/alap.toml and the four drawn blocks' own) run side by side, each into its own log, and every log is printed in turn with the open items of signoff/pending. WALL_TIME_SENTENCE

The main job, the step, AC, wake and model benches at tt with the datasheet's curves (doc/step_tt.png, doc/ac_tt.png, doc/wake_tt.png, doc/model_tt.png) and the core's layout picture (doc/layout.png):

```
make main
```

Runs outside CI, each recorded in the corner crossings, mismatch or model documents:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (sweeps/crossings.toml) |
| `make mismatch` | dc and testmode with 100 fixed-seed mismatch samples at tt |
| `make psrr-paths` | supply rejection at 1 MHz block by block, at tt and ss_cold_lowr |
| `make psrr-lines` | supply rejection at 1 MHz line by line: each bias and control line's term at the pad, and VDD's direct path |
| `make oplist` | operating point of every device at ss_cold with the input at 1.0 and at 1.3 V |
| `make model-noise` | the model's output and input noise spectrum at tt, beside the circuit's .noise |
| `make model-linearity` | the model's transfer over the input range at tt, beside the dc bench |
| `make model-window` | the probe-window table: bandwidth, noise and settling by corner |
| `make layout` | the drawn blocks' layouts into build/layout/ (no GDS is committed), and the diamond's netlist for simulation |
| `make lvs-wells` | the kit's KLayout LVS deck on the diamond, and the check of its isolated wells |
| `make rules` | the project's rule script (LU.b and wide-line spacing) on every drawn block |
| `make pictures` | the small layout pictures of the drawn blocks in doc/ |
| `make logic` | the controller's Yosys netlist on the kit's standard cells, and its SPICE for the wake bench |

## Tools

The project needs `signoff`, the sign-off command of this workplace, together with ngspice, Yosys, KLayout, Magic, netgen, Icarus Verilog 13 or later, the OpenROAD flow scripts under FLOW_HOME with their ihp-sg13g2 platform, and the IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending. Python 3 runs the measurement scripts, the model and their tests with the packages pinned in requirements.txt (numpy, scipy, matplotlib, pytest and KLayout's Python module), and the layout scripts use KLayout's own Python.

## Documents

- doc/datasheet.md: functions, pins, wake-up sequence, controller, tester procedure, characteristics by corner and the model's agreement.
- doc/model.md: the model's equations, its block benches and its records.
- doc/design_review.rst: the review findings and the bench that covers each.
- doc/failures.md: design failures, each with its cause and fix.
- doc/crossings.md and doc/mismatch.md: the runs outside CI and their figures.
