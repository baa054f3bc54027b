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

alap_core holds the follower and both current followers, alap_ana every analog block with the feedback network and the level shifters, and alap adds the controller. Each leaf block is one hand-written SPICE subcircuit in cells/. The controller is SystemVerilog in logic/, synthesised onto the kit's standard cells by make.

## Results at tt

Figures at tt from the spec table of the sign-off run that ended at 2026-12-25 04:48 UTC (`signoff run signoff/alap.toml`, verdict SIGNOFF OPEN). Every figure is from the schematic, with estimated wire loads; no layout is extracted yet.

| Row | Limit | tt | Source |
|---|---|---|---|
| -3 dB bandwidth | at least 120 MHz | 187 MHz | schematic |
| gain error, two-point slope | at most 1.5% | 0.17% | schematic |
| gain error, 20 mismatch samples | at most 1.5% | 0.20% worst | schematic |
| transfer error at 1.0, 1.15 and 1.3 V | at most 2% | 0.089% | schematic |
| supply rejection at 1 MHz | at least 40 dB | 46.3 dB | schematic |
| pad error 250 ns after EN | at most 15 mV | below 0.01 mV | schematic |
| active supply current | at most 4.5 mA | 3.28 mA | schematic |
| power-down current | at most 2 uA | 0.0008 uA (0.028 uA at ff_hot) | schematic |
| test-mode error | at most 2% | 0.002% | schematic |
| test-mode error, 20 mismatch samples | at most 2% | 1.11% worst | schematic |
| settling to 1% after a 0.3 V input step | at most 20 ns | 12.4 ns | schematic |
| current-feedback loop phase margin | at least 45 deg | 49.1 deg | schematic |
| follower loop phase margin | at least 45 deg | 58.8 deg | schematic |
| booster loop phase margin, weaker | at least 45 deg | 67.2 deg | schematic |
| model bandwidth against the transistors | at most 10% | not built | |
| controller bench, reset test, slack and routing | | not built | |
| bandwidth, stretch | at least 200 MHz | 187 MHz (missed) | schematic |
| input noise at 10 MHz, stretch | at most 20 nV/rtHz | 11.2 nV/rtHz | schematic |

Every row that is built holds at all five corners in that run. The worst corner figures are in the datasheet, and the open items are listed in signoff/pending.

## Commands

The test command, which CI runs through `.ci/run`:

```
make check
```

It builds the controller's netlist with Yosys, runs the project's own tests with pytest, runs `signoff run signoff/alap.toml` whole, and prints the open items of signoff/pending.

The main job, the step and AC benches at tt with their plots (doc/step_tt.png and doc/ac_tt.png):

```
make main
```

`make oplist` lists the operating point of every device at ss_cold with the input at 1.0 and at 1.3 V.

## Tools

The project needs `signoff`, the sign-off command of this workplace, together with ngspice, Yosys and the IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending. Python 3 with numpy and pytest runs the measurement scripts and their tests, and `make main` also needs matplotlib.

## Documents

- doc/datasheet.md: functions, pins, wake-up sequence, tester procedure and characteristics.
- doc/design_review.rst: the review findings and the bench that covers each.
- doc/failures.md: design failures, each with its cause and fix.
