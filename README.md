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

alap_core holds the follower, both current followers and the Z network (Cz with Rz in series). Every analog block is drawn: the core, the output follower (alap_diamond), the feedback network (alap_fbnet), the input selector (alap_insel), the bias block (alap_bias) and the level shifter (alap_lshift). Each block's script in layout/ holds only its placement and matching, and one row module, layout/rows.py, reads the devices from the block's SPICE and draws the rows, dummies, guard rings, resistors, capacitors and straight tracks with the kit's PCells. One more script, layout/alap_macro.py, places the six blocks as cells (the shifter five times) and joins them with straight tracks on TopMetal1 and TopMetal2, drawing the macro twice: alap_ana, the cell that a test chip places, and alap_macro, the same drawing with every net that a bench cuts or drives brought out as a pin. Every bench simulates alap_macro extracted from its layout, wiring between the blocks included, and alap_ana's schematic is the level that joins alap_macro's pairs. alap adds the controller. Each leaf block is one hand-written SPICE subcircuit in cells/. The controller is SystemVerilog in logic/, synthesised onto the kit's standard cells by make.

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit 6b923ce with an empty HOME and the system PATH (2026-12-26, 02:26 to 02:45 UTC, 1112 s on 8 cores). Every analog block is drawn, and every row is judged on the analog macro extracted whole, with the wiring between the blocks. `signoff run signoff/alap.toml` gave SIGNOFF PASS, with its three planted faults caught, and the layout fault of alap_core was caught by LVS. Since that run the project's aim on the pad's offset sigma is a row of signoff/alap.toml too (pad_offset_sigma, at most 3 mV over its 20 mismatch samples at tt), which the circuit misses at 3.27 mV, so the configuration now ends SIGNOFF OPEN with that row in the open items and every other item as before (`.ci/run` on a clean clone of commit b36dc02, 2026-12-26, 03:25 UTC, 1177 s, with every figure of the sign-off configuration equal to those below). The six blocks' own configurations and signoff/alap_macro.toml gave SIGNOFF OPEN, each with DRC clean, capacitance extracted and its locked row met at five corners, and LVS matched on every cell but those that hold the output follower's isolated wells. Those are the open items: the sign-off command can't read the kit's isolbox, so the LVS of alap_diamond and of alap_ana stands under a tool reason in signoff/pending, and the kit's own LVS deck matches them in CI instead (`make lvs-wells`).

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| -3 dB bandwidth | at least 120 MHz | 225 MHz | 161 MHz (ss_hot) | extracted |
| gain error, two-point slope | at most 1.5% | 0.100% | 0.131% (ss_cold_lowr) | extracted |
| gain error, 20 mismatch samples | at most 1.5% | 0.145% worst | | extracted |
| transfer error at 1.0, 1.15 and 1.3 V | at most 2% | 0.057% | 0.076% (ss_cold_lowr) | extracted |
| supply rejection at 1 MHz | at least 40 dB | 67.3 dB | 65.5 dB (ss_hot) | extracted |
| pad error from EN + 250 ns until TEST | at most 15 mV | 0.0026 mV | 0.0035 mV (ff_hot) | extracted |
| active supply current | at most 4.5 mA | 3.30 mA | | extracted |
| power-down current | at most 2 uA | 0.002 uA | 0.027 uA (ff_hot) | extracted |
| test-mode error | at most 2% | 0.022% | 0.068% (ss_hot) | extracted |
| test-mode error, 20 mismatch samples | at most 2% | 0.55% worst | | extracted |
| settling to 1%, slower edge of a 0.3 V step up and down | at most 20 ns | 8.2 ns | | extracted |
| current-feedback loop phase margin | at least 45 deg | 64.0 deg | 55.0 deg (ss_cold_lowr) | extracted |
| follower loop phase margin | at least 45 deg | 58.5 deg | 51.5 deg (ff_hot) | extracted |
| booster loop phase margin, weakest of four | at least 45 deg | 67.0 deg | 67.0 deg (tt) | extracted |
| model bandwidth against the transistors | at most 10% | 2.9% | 7.3% (ss_hot) | model and extracted |
| controller bench, mismatches against the reference model | 0 | 0 | | RTL and gate netlist |
| controller outputs unknown after reset | 0 | 0 | | RTL and gate netlist |
| controller setup and hold slack, 5% derate | at least 0 ns | 9.17 ns setup (slow), 0.123 ns hold (fast) | | routed |
| controller router violations | 0 | 0 | | routed |
| bandwidth on the macro alone (signoff/alap_macro.toml) | at least 120 MHz | 225 MHz | 161 MHz (ss_hot) | extracted |
| bandwidth, stretch | at least 200 MHz | 225 MHz | 161 MHz (missed) | extracted |
| input noise at 10 MHz, stretch | at most 20 nV/rtHz | 10.15 nV/rtHz | | extracted |

The project's own rows in the same run: the gain stays within 0.1 dB to 65.4 MHz at tt (at least 50 MHz), settles to 0.1% in 12.4 ns on the slower edge at tt (at most 19 ns), and rejects supply ripple by 45.2 dB at 10 MHz and 21.6 dB at 100 MHz at tt (at least 40 and 20 dB). No device of the signal path is within 100 mV of triode at any corner (least margin 111 mV at ff_hot), Z resistance with the boosters is 641 times that with plain cascodes at tt (487 at ff_hot, at least 100), peaking is 0.78 dB worst (ff_hot, at most 1 dB), the pad moves 0.55 mV worst at the clamp release (at most 5 mV), the settled and test-mode pad in the wake run are within 0.08%, the VDD current after VDD_CORE is lost is 0.025 uA worst, the transfer error in 20 mismatch samples is 0.70% worst (at most 2%), the model's own bandwidth is 149 MHz at worst (ss_hot, at least 120 MHz), both of the flow's netlists are proven equal to the controller netlist that the wake bench simulates, and in the macro 49.83 ohm of metal and cuts stand in series with each feedback chain, the route from the VREF pin included, with a difference of 0.000 ohm between Rf's and Rg's (at most 1 ohm). Every row at every corner, and in mismatch, is in the datasheet, with the 0.1 dB bandwidth and the rejection at 10 and 100 MHz by corner, and the open items are listed in signoff/pending.

## Commands

The test command, which CI runs through `.ci/run`:

```
make check
```

`.ci/run` installs make and python3-venv from the distribution, builds a virtual environment under build/venv with the pinned Python packages of requirements.txt (`make deps`), then runs `make check`. It builds the controller's netlist with Yosys, the six blocks' layouts and the analog macro's two drawings with KLayout, the netlists of the diamond and of both macro cells for simulation (Magic's extraction with one isolbox per drawn well), and alap_ana's LEF abstract. It runs the project's own rule script on every drawn cell and the kit's own LVS deck on the diamond and on both macro cells (`make lvs-wells`). Then the project's tests (pytest) and `signoff run` of each configuration (signoff/alap.toml, the six blocks' own and signoff/alap_macro.toml) run side by side, each into its own log, and every log is printed in turn with the open items of signoff/pending and the wall time. On an 8-core machine `.ci/run` took 1112 s on a clean clone with an empty HOME and the system PATH (2026-12-26, 02:26 UTC), with SIGNOFF PASS for alap and SIGNOFF OPEN for the six blocks' configurations and the macro's. With the pad offset row added it took 1177 s on commit b36dc02 (03:25 UTC), with SIGNOFF OPEN for alap on that row alone, and `make main` then ran in the same clone with an empty environment in 379 s.

The main job, the step, AC, supply rejection, wake and model benches at tt with the datasheet's curves (doc/step_tt.png, doc/ac_tt.png, doc/flatness_tt.png, doc/psrr_tt.png, doc/wake_tt.png, doc/model_tt.png) and the pictures of the drawn macro and blocks (doc/layout_macro.png, doc/layout_core.png, doc/layout_bias.png, doc/layout_diamond.png, doc/layout_fbnet.png, doc/layout_insel.png, doc/layout_lshift.png):

```
make main
```

Runs outside CI, each recorded in the corner crossings, mismatch or model documents:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench and the loop margins at the crossings of the specification's ranges, on the drawn macro (sweeps/crossings.toml) |
| `make mismatch` | dc and testmode with 100 fixed-seed mismatch samples at tt |
| `make psrr-paths` | supply rejection at 1 MHz block by block, at tt and ss_cold_lowr, on the drawn blocks, since it cuts nets inside the macro (sweeps/blocks.toml) |
| `make psrr-lines` | supply rejection at 1 MHz line by line: each bias and control line's term at the pad, and VDD's direct path, on the drawn blocks (sweeps/blocks.toml) |
| `make oplist` | operating point of every device at ss_cold with the input at 1.0 and at 1.3 V |
| `make model-noise` | the model's output and input noise spectrum at tt, beside the circuit's .noise |
| `make model-linearity` | the model's transfer over the input range at tt, beside the dc bench |
| `make model-window` | the probe-window table: bandwidth, noise and settling by corner |
| `make layout` | the drawn blocks' layouts into build/layout/ (no GDS is committed), the analog macro drawn twice from them (alap_macro open, alap_ana closed), and the netlists of the diamond and of both macro cells for simulation |
| `make build/layout/NAME.lef` | the LEF abstract of a drawn block from its layout, every labelled port a pin and all other metal an obstruction |
| `make lvs-wells` | the kit's KLayout LVS deck on the diamond, alap_macro and alap_ana, and the check of their isolated wells |
| `make rules` | the project's rule script (LU.b and wide-line spacing) on every drawn block and both macro cells |
| `make pictures` | the small layout pictures of the drawn macro and blocks in doc/ |
| `make logic` | the controller's Yosys netlist on the kit's standard cells, and its SPICE for the wake bench |

## Tools

The project needs `signoff`, the sign-off command of this workplace, together with ngspice, Yosys, KLayout, Magic, netgen, Icarus Verilog 13 or later, the OpenROAD flow scripts under FLOW_HOME with their ihp-sg13g2 platform, and the IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending. Python 3 runs the measurement scripts, the model and their tests with the packages pinned in requirements.txt (numpy, scipy, matplotlib, pytest and KLayout's Python module). The distribution's python3 is externally managed, so `make deps` installs them into a virtual environment under build/venv (Debian's python3-venv), and the Makefile puts that environment first in PATH, so the benches that `signoff` starts as python3 use it too. The layout scripts use KLayout's own Python.

## Documents

- doc/datasheet.md: functions, pins, wake-up sequence, controller, tester procedure, characteristics by corner and the model's agreement.
- doc/model.md: the model's equations, its block benches and its records.
- doc/design_review.rst: the review findings and the bench that covers each.
- doc/failures.md: design failures, each with its cause and fix.
- doc/crossings.md and doc/mismatch.md: the runs outside CI and their figures.
