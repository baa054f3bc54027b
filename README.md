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

alap_core holds the follower, both current followers and the Z network (Cz with Rz in series), and it is drawn: layout/alap_core.py writes its layout with the kit's PCells, and every bench simulates it from the extracted layout. alap_ana holds every analog block with the feedback network and the level shifters, and alap adds the controller. Each leaf block is one hand-written SPICE subcircuit in cells/. The controller is SystemVerilog in logic/, synthesised onto the kit's standard cells by make.

## Results

Figures from the spec table of the sign-off run of 2026-12-25, 09:32 to 09:47 UTC (`signoff run signoff/alap.toml`, verdict SIGNOFF FAIL, because the saturation row was not yet listed as open and the planted circuit fault ended in a convergence failure instead of a caught row; the zres bench has shunted every node since, and the row is listed). The conveyor core is extracted from its layout in every run, and the other blocks are schematics with estimated wire loads. `signoff run signoff/alap_core.toml` (DRC, LVS, extraction and the bandwidth row at five corners) gave SIGNOFF PASS at 09:32 UTC.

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
| model bandwidth against the transistors | at most 10% | not built | | |
| controller bench, reset test, slack and routing | | not built | | |
| bandwidth, stretch | at least 200 MHz | 179 MHz | 138 MHz (missed) | extracted core |
| input noise at 10 MHz, stretch | at most 20 nV/rtHz | 9.9 nV/rtHz | | extracted core |

The project's own rows in the same run: Z resistance with the boosters 626 times that with plain cascodes at tt (389 at ff_hot, at least 100), peaking 0.58 dB worst (at most 1 dB), pad move at the clamp release 1.28 mV worst (at most 5 mV), settled and test-mode pad in the wake run within 0.21%, and VDD current after VDD_CORE is lost 0.028 uA worst. The saturation row, which counts device fingers with less than 100 mV between vds and vdsat, is missed at four corners and is an open item. The full table per corner and in mismatch is in the datasheet, and the open items are listed in signoff/pending.

## Commands

The test command, which CI runs through `.ci/run`:

```
make check
```

On a clean clone on an 8-core machine `.ci/run` took 966 s (2026-12-25, 10:10 UTC), with SIGNOFF PASS for alap_core and SIGNOFF OPEN for alap. It installs the pinned Python packages of requirements.txt, builds the controller's netlist with Yosys and the core's layout with KLayout, runs the project's own tests with pytest and its own rule script on the layout, then runs `signoff run signoff/alap_core.toml` and `signoff run signoff/alap.toml` whole, and prints the open items of signoff/pending.

The main job, the step and AC benches at tt with their plots (doc/step_tt.png and doc/ac_tt.png):

```
make main
```

Runs outside CI, each recorded in doc/crossings.md or doc/mismatch.md:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (sweeps/crossings.toml) |
| `make mismatch` | dc and testmode with 100 fixed-seed mismatch samples at tt |
| `make psrr-paths` | supply rejection at 1 MHz block by block, at tt and ss_cold_lowr |
| `make oplist` | operating point of every device at ss_cold with the input at 1.0 and at 1.3 V |
| `make layout` | the core's layout into build/layout/alap_core.gds (no GDS is committed) |

## Tools

The project needs `signoff`, the sign-off command of this workplace, together with ngspice, Yosys, KLayout, Magic, netgen and the IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending. Python 3 runs the measurement scripts and their tests with the packages pinned in requirements.txt (numpy, scipy, matplotlib, pytest), and the layout scripts use KLayout's own Python.

## Documents

- doc/datasheet.md: functions, pins, wake-up sequence, tester procedure and characteristics.
- doc/design_review.rst: the review findings and the bench that covers each.
- doc/failures.md: design failures, each with its cause and fix.
- doc/crossings.md and doc/mismatch.md: the runs outside CI and their figures.
