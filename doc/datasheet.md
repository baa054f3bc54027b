# ALAP datasheet

ALAP copies one on-die node, usually a core supply rail, onto a probe pad at a gain of +2. The pad sits at 2·Vin − 0.75 V, so inputs from 1.0 to 1.3 V appear at the pad as 1.25 to 1.85 V. ALAP is a current-feedback amplifier built on a second-generation current conveyor on IHP SG13G2 thick-oxide devices. A two-stage follower holds the inverting input X at the probed voltage, and regulated-cascode current followers copy the currents of its output devices to the high-impedance node Z. A class-AB diamond follower drives the pad from Z, and two rsil resistors of 1 kΩ set the gain.

ALAP stays powered down until it is enabled. A small controller on the 1.2 V core supply sequences wake-up and test mode, and level shifters carry its outputs into the 3.3 V domain.

Every figure below is marked with its source: the schematic (sch), the model (mod) or the circuit with its drawn blocks extracted (ext). The drawn blocks are the conveyor core, the output follower, the feedback network and the input selector; the bias block and the level shifters are schematics with estimated wire loads. Unless a row names another run, figures come from the sign-off run of `.ci/run` on a clean clone of commit 98e18e3 (2026-12-25, 17:11 to 17:24 UTC, `signoff run signoff/alap.toml` and the four drawn blocks' configurations under `make check`).

## Functions

| Mode | EN | TEST | Pad |
|---|---|---|---|
| Power-down | low | any | undriven, held near 1.25 V by the load and the feedback network |
| Probing | high | low | 2·V(PROBE) − V(VREF) |
| Test | high | high | 2·0.35·VDD − V(VREF), from an internal rppd divider; PROBE is disconnected |

## Pins

| Pin | Kind | Range | Function |
|---|---|---|---|
| VDD | supply | 3.15 to 3.45 V | analog supply |
| VSS | ground | 0 V | common ground |
| VDD_CORE | supply | 1.08 to 1.32 V | controller and level-shifter inputs |
| PROBE | analog input | 1.0 to 1.3 V | probed node, source impedance 100 Ω |
| VREF | analog input | 0.75 V | return of the gain resistor; must be driven from at most 2 Ω, because each ohm costs about 0.05% of gain. Every figure here is taken with 2 Ω |
| IBIAS | analog input | 50 µA into the pin | bias reference, sunk by a diode-connected NMOS; it may keep flowing in power-down, where it draws no VDD current |
| OUT | analog output | 1.25 to 1.85 V | probe pad, for a load of 2 pF ∥ 1 kΩ to 1.5 V |
| CLK | 1.2 V logic | 50 MHz | controller clock |
| RST_N | 1.2 V logic | | asynchronous reset, active low |
| EN | 1.2 V logic | | asynchronous enable; low powers ALAP down |
| TEST | 1.2 V logic | | asynchronous; high selects the 0.35·VDD tap |
| READY | 1.2 V logic | | high once the wake-up interval has passed |

CLK must run during wake-up, and for at least six rising edges after every change of TEST. The selector sequence is clocked, so a change of TEST while CLK is stopped has no effect on the pad.

## Supplies

VDD and VDD_CORE may come up in either order. With VDD_CORE absent every level shifter holds its power-down state, and removing VDD_CORE from an active ALAP powers it down (the core-loss row below). RST_N should be held low until VDD_CORE is up.

## Wake-up sequence

EN high enables the bias and the wake clamps at once, through a combinational path of the controller and the level shifters, and connects PROBE to the follower. EN then passes a two-stage synchroniser. The clamps, which pre-charge every bias line from low-impedance replicas, are released on the third rising edge after that, which is the fifth edge after EN. READY rises ten edges later. The pad is within 15 mV of its final value 250 ns after EN rises, with EN arriving at the worst clock phase.

| Event | Rising edge of CLK after EN | Time after EN at 50 MHz |
|---|---|---|
| bias_en, wake and sel_probe high | none, at once | |
| EN taken by the synchroniser | second | 20 to 40 ns |
| wake low, clamps released | fifth | 80 to 100 ns, and about 2 ns through the level shifter |
| READY high | fifteenth | 280 to 300 ns |

EN low clears the sequence asynchronously, so a low pulse of any length restarts it. With CLK stopped the clamps stay on and READY stays low.

![Wake-up and test-mode entry at tt](wake_tt.png)

In the wake run at tt (the sign-off run above) EN rises just after a clock edge, the worst phase, with PROBE at 1.3 V. The clamps release 101.6 ns after EN, the pad moves by 0.58 mV at the release, and it stays within 15 mV of its final value from 69 ns after EN on. TEST rises at 620 ns, and the pad moves to the tap's value through the break-before-make sequence, with one cycle in which neither input drives Y. The curve comes from the same bench in `make main` (2026-12-25, 17:27 to 17:37 UTC), which gave the same figures.

## Controller

alap_ctrl runs on the 1.2 V supply and drives the analog blocks through the level shifters. Every output is low in reset and while EN is low.

| Output | Function |
|---|---|
| bias_en | EN and RST_N combined, with no clock; enables the bias block |
| wake | high with EN, low on the fifth rising edge; holds the wake clamps |
| sel_probe | high with EN; connects PROBE to the follower, low in test mode |
| div_en | high in test mode; enables the divider, first on entering and last on leaving |
| sel_tap | high in test mode once sel_probe is low; connects the 0.35·VDD tap |
| READY | high on the fifteenth rising edge |

TEST passes its own two-stage synchroniser. The selectors then step one clock apart, div_en, sel_probe and sel_tap on entering and the reverse on leaving, so PROBE and the tap never drive Y together.

The RTL (logic/alap_ctrl.sv) is synthesised by Yosys onto the kit's standard cells (`make logic`), and the wake bench simulates that netlist on the cells' SPICE. A self-checking bench in Icarus holds the RTL and the same gate netlist against a reference model of the sequence above, with EN rising at several phases of the clock, EN low pulses shorter and longer than a cycle during wake-up, TEST changing with EN high and low and during a selector sequence, RST_N asserted in a sequence, CLK stopped and restarted, and a fixed-seed random order. The kit's stock OpenROAD flow places and routes the RTL with its slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries and a 5% derate.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Mismatches against the reference model | 0 | 0 in 21 272 checks on each | RTL and gate netlist, Icarus |
| Output bits still unknown after reset | 0 | 0 of 480 on each | RTL and gate netlist, Icarus |
| Worst setup slack | at least 0 ns | 9.17 ns (slow) | routed |
| Worst hold slack | at least 0 ns | 0.123 ns (fast) | routed |
| Router violations | 0 | 0 | routed |
| Flow netlists not proven equal to the simulated one | 0 | 0 of 2 | Yosys, from reset |

The flow synthesises the RTL again with its own script, so its netlist is not the one that the wake bench simulates. The netlist of `make logic` has 36 cells and the flow's synthesis 35, with the same 13 flip-flops and a different choice of gates, because the flow runs abc with its own timing script. The routed netlist has 49 cells, adding a clock tree of three buffers with one inverter as a clock load, port buffers, and a buffer on the clear net, whose fanout exceeds the kit's limit of 8. The flow bench proves both of the flow's netlists, synthesised and routed, equal to the simulated one from the reset state (Yosys sat with temporal induction, the asynchronous clear taken as synchronous).

## Test mode and tester procedure

1. Power ALAP, hold RST_N high, run CLK at 50 MHz, and drive VREF with 0.75 V from at most 2 Ω.
2. Raise EN with TEST low, and wait for READY.
3. Raise TEST and keep CLK running for at least six rising edges. The controller enables the divider, then disconnects PROBE, then connects the tap, one clock apart.
4. Measure the pad and VDD. The pad must lie within 2% of 2·0.35·VDD − 0.75 V. PROBE need not be driven.
5. Lower TEST and keep CLK running for six more edges. The sequence runs in reverse.

The divider draws about 50 µA from VDD only in test mode.

## Capacitors

| Capacitor | Value | Block | Job |
|---|---|---|---|
| Cz (XCZ) with Rz (XRZ) | 1.0 pF MIM in series with 725 Ω of rppd | alap_core | dominant pole of the current-feedback loop; Rz's zero near 220 MHz adds phase at the crossing |
| Miller capacitor (XCCN) | 2.45 pF MIM from X to GN | alap_vfollow | compensation of the Y-to-X follower, which crosses near 90 MHz; none goes from GP to X, because GP follows VDD and the ripple current of such a capacitor reaches the pad as that current times Rf |
| VRP hold (XCR) | 0.5 pF MIM from VRP to VDD | alap_rgc_p | holds the PMOS boosters' reference to VDD above a few MHz, where its gate load to VSS would otherwise let it carry half of the ripple |
| NBIAS decoupling (XCD1) | 2 pF MIM to VSS | alap_bias | holds NBIAS against the fold sinks' drains and the clamp release |
| PBIAS decoupling (XCD2) | 2 pF MIM to VDD | alap_bias | as XCD1, and keeps the PMOS sources quiet against supply ripple |
| Level-shifter hold (XMC1) | about 18 fF MOS | alap_lshift | holds the latch through a fast VDD ramp |

The regulated-cascode boosters have no capacitor.

## Electrical characteristics

Conditions: load 2 pF ∥ 1 kΩ to 1.5 V, PROBE driven through 100 Ω, VREF 0.75 V from 2 Ω, IBIAS 50 µA. The corners are tt (3.3 V, 27 °C), ss_cold (3.15 V, −10 °C, wcs passives), ss_hot (3.15 V, 110 °C, wcs), ss_cold_lowr (slow devices, bcs passives, 3.45 V, −10 °C) and ff_hot (3.45 V, 110 °C, bcs).

| Parameter | Limit | Typical (tt) | Worst over corners | Source |
|---|---|---|---|---|
| Bandwidth, −3 dB | at least 120 MHz | 191 MHz | 155 MHz (ss_hot) | ext |
| Peaking of the closed-loop response | | 0 dB | 0.15 dB (ff_hot) | ext |
| Gain error, slope from 1.0 to 1.3 V against 2.000 | at most 1.5% | 0.100% | 0.131% (ss_cold_lowr) | ext |
| Gain error, 20 mismatch samples at tt | at most 1.5% | | 0.142% | ext |
| Transfer error against 2·Vin − 0.75 V | at most 2% | 0.061% | 0.079% (ss_cold_lowr) | ext |
| Transfer error, 20 mismatch samples at tt | at most 2% | | 1.13% | ext |
| Supply rejection at 1 MHz | at least 40 dB | 52.8 dB | 51.2 dB (ss_cold_lowr) | ext |
| Supply rejection at 10 MHz | | 32.3 dB | 30.5 dB (ss_cold_lowr) | ext |
| Supply rejection at 100 MHz | | 13.9 dB | 12.3 dB (ss_cold_lowr) | ext |
| Largest pad error from 250 ns after EN until TEST rises | at most 15 mV | 0.001 mV | 0.002 mV (ff_hot) | ext |
| Pad move at the clamp release | | 0.58 mV | 0.75 mV (ss_cold_lowr) | ext |
| Active VDD current at Vin 1.15 V, less load current | at most 4.5 mA | 3.25 mA | | ext |
| Power-down VDD current | at most 2 µA | 0.002 µA | 0.026 µA (ff_hot) | ext |
| VDD current after VDD_CORE is removed while active | at most 2 µA | 0.002 µA | 0.025 µA (ff_hot) | ext |
| Test-mode error against 2·0.35·VDD − 0.75 V | at most 2% | 0.018% | 0.060% (ss_hot) | ext |
| Test-mode error, 20 mismatch samples at tt | at most 2% | | 0.79% | ext |
| Settling to 1% after a 1.0 to 1.3 V step, slower edge | at most 20 ns | 11.8 ns | | ext |
| Settling to 0.1%, slower edge | | 21.7 ns | | ext |
| Phase margin, current-feedback loop | at least 45° | 60.5° | 52.4° (ff_hot) | ext |
| Phase margin, follower loop | at least 45° | 72.1° | 68.3° (ff_hot) | ext |
| Phase margin, weakest of the four booster loops | at least 45° | 52.6° | 52.4° (ss_cold_lowr) | ext |
| Z resistance with the boosters against plain cascodes | | 629 | 473 (ff_hot) | ext |
| Least margin between vds and vdsat in the signal path | at least 100 mV | 145 mV | 112 mV (ff_hot) | ext |
| Input noise at 10 MHz | | 10.1 nV/√Hz | | ext |

Every phase margin is the worst of Vin 1.0, 1.15 and 1.3 V, and every stability run first checks that a 5 mV input step rings down. Z itself is 970 MΩ at tt with the boosters and 1.54 MΩ with every cascode gate held. Every device of the signal path carries its current with at least 100 mV between vds and vdsat at every corner, with the input at 1.0 and at 1.3 V.

### Supply rejection

The rejection at 1 MHz is set by the follower's Miller capacitor from GP to X (XCCP). MP_X and its copy keep their current only while GP moves with VDD, and X stays with the input, so the whole ripple stands across XCCP, and its current must come from the first stage through the follower loop. Most of the Miller capacitance therefore sits on GN (4.2 pF), and only 0.6 pF on GP, enough to keep GP's pole clear of the current-feedback crossing. No bias line adds a term within 26 dB of that path; the line-by-line split is in the corner crossings document (section Supply rejection). The path is capacitive, so the rejection falls by about 20 dB per decade above 1 MHz.

| Corner | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|
| tt | 52.8 dB | 32.3 dB | 13.9 dB |
| ss_cold | 52.6 dB | 32.2 dB | 14.3 dB |
| ss_hot | 54.5 dB | 34.2 dB | 13.2 dB |
| ss_cold_lowr | 51.2 dB | 30.5 dB | 12.3 dB |
| ff_hot | 52.4 dB | 31.9 dB | 12.7 dB |

### By corner

Every figure of the locked rows and of the project's own rows at each corner, from the same run. The analog rows are simulated with the four drawn blocks extracted (ext), model_bandwidth and model_bandwidth_planning come from the model (mod), and the controller's rows (logic_* and controller_netlist) from Icarus and the stock flow, which run once and are listed under tt. The row names are those of the sign-off configuration, and the mismatch rows give the spread of their 20 fixed-seed samples at tt.

<!-- corner table begins -->

Generated by doc/corner_table.py from the sign-off run of .ci/run on a clean clone of commit 98e18e3, 2026-12-25, 17:11 to 17:24 UTC.

| Row | Limit | tt | ss_cold | ss_hot | ss_cold_lowr | ff_hot |
|---|---|---|---|---|---|---|
| bandwidth | at least 120 MHz | 191 | 181 | 155 | 195 | 181 |
| gain_error | at most 1.5 % | 0.0997 | 0.099 | 0.0695 | 0.131 | 0.0918 |
| supply_rejection | at least 40 dB | 52.8 | 52.6 | 54.5 | 51.2 | 52.4 |
| wake_up | at most 15 mV | 0.0009 | 0.0004 | 0.001 | 0.0011 | 0.0016 |
| active_current | at most 4.5 mA | 3.25 |  |  |  |  |
| powerdown_current | at most 2 uA | 0.0018 | 0.000453 | 0.0061 | 0.000494 | 0.0264 |
| test_mode | at most 2 % | 0.0185 | 0.0154 | 0.0595 | 0.000562 | 0.0354 |
| transfer | at most 2 % | 0.0608 | 0.0597 | 0.0423 | 0.0787 | 0.0594 |
| step_settling | at most 20 ns | 11.8 |  |  |  |  |
| cfa_phase_margin | at least 45 deg | 60.5 | 66.5 | 62.7 | 55.6 | 52.4 |
| follower_phase_margin | at least 45 deg | 72.1 | 74.2 | 69.9 | 71.7 | 68.3 |
| rgc_phase_margin | at least 45 deg | 52.6 | 53.1 | 53.6 | 52.4 | 52.4 |
| model_bandwidth | at most 10 % | 5.1 | 5.34 | 4.11 | 2.61 | 2.56 |
| bandwidth_stretch | at least 200 MHz (stretch) | 191 | 181 | 155 | 195 | 181 |
| input_noise_stretch | at most 20 nV/rtHz (stretch) | 10.1 |  |  |  |  |
| logic_bench | at most 0 | 0 |  |  |  |  |
| logic_reset | at most 0 | 0 |  |  |  |  |
| logic_setup_slack | at least 0 ns | 9.17 |  |  |  |  |
| logic_hold_slack | at least 0 ns | 0.123 |  |  |  |  |
| logic_route_violations | at most 0 | 0 |  |  |  |  |
| wake_settled | at most 2 % | 0.0608 | 0.0597 | 0.0423 | 0.0787 | 0.0594 |
| wake_tap | at most 2 % | 0.0185 | 0.0154 | 0.0595 | 0.000541 | 0.0354 |
| core_loss_current | at most 2 uA | 0.00187 | 0.00118 | 0.00542 | 0.00111 | 0.025 |
| saturation | at most 0 | 0 | 0 | 0 | 0 | 0 |
| wake_release | at most 5 mV | 0.581 | 0.562 | 0.74 | 0.751 | 0.612 |
| peaking | at most 1 dB | 0 | 0 | 0 | 0 | 0.149 |
| zres_ratio | at least 100 | 629 | 696 | 524 | 597 | 473 |
| controller_netlist | at most 0 | 0 |  |  |  |  |
| model_bandwidth_planning | at least 120 MHz | 181 | 171 | 149 | 190 | 176 |

| Row | Limit | Samples | Mean | Sigma | Worst |
|---|---|---|---|---|---|
| gain_error_mismatch | at most 1.5 % | 20 | 0.0976 | 0.0178 | 0.142 |
| test_mode_mismatch | at most 2 % | 20 | 0.174 | 0.181 | 0.785 |
| transfer_mismatch | at most 2 % | 20 | 0.242 | 0.254 | 1.13 |

<!-- corner table ends -->

## Model

The model computes the closed-loop response from lumped parameters of the blocks: the follower's gain with its pole and delay, the resistance and inductance at X, the current followers' gain, the resistance and capacitance of Z with the Cz and Rz branch, the diamond's gain and pole into its load, and Rf and Rg with their substrate capacitance. The model bench reads every parameter from block benches at the corner, with the drawn blocks extracted, and runs the full circuit's AC beside it. Its equations, the frequency at which each parameter is read and its records (noise spectrum, linearity and a probe-window table) are in the model's reference page.

| Corner | Model bandwidth (mod) | Circuit bandwidth (ext) | Difference | Gain error (mod) | Input noise at 10 MHz (mod) |
|---|---|---|---|---|---|
| tt | 181.2 MHz | 191.0 MHz | 5.1% | 0.100% | 10.5 nV/√Hz |
| ss_cold | 171.5 MHz | 181.1 MHz | 5.3% | 0.099% | 9.8 nV/√Hz |
| ss_hot | 148.7 MHz | 155.1 MHz | 4.1% | 0.070% | 14.3 nV/√Hz |
| ss_cold_lowr | 190.3 MHz | 195.4 MHz | 2.6% | 0.131% | 9.0 nV/√Hz |
| ff_hot | 175.9 MHz | 180.6 MHz | 2.6% | 0.092% | 12.6 nV/√Hz |

At ss_hot the follower's gain as the loop sees it peaks slightly in the band, so the model takes a zero (1.28 GHz) in place of the follower's pole there. The specification's limit on the difference is 10% at every corner. The model has no slew limit, so its settling is shorter than the circuit's, and above 20 MHz its noise reads high. Both are stated in the model's records, which were made on the circuit before the saturation and supply repairs and have not been repeated since.

![Model against transistors at tt](model_tt.png)

## Mismatch

A run of 100 fixed-seed mismatch samples at tt (`make mismatch`, 2026-12-25, 17:27 to 17:56 UTC, drawn blocks extracted) gives the spread below. The pad's offset sigma is 4.0 mV, the same at every input. On the schematics the same samples give 6.2 mV, because the schematic draws one mismatch for each multi-finger device while the extracted netlists draw one for each drawn unit; the mismatch page gives both.

| Figure | Mean | Sigma | Worst | Source |
|---|---|---|---|---|
| Pad at Vin 1.0 V | 1.2496 V | 4.04 mV | | ext |
| Pad at Vin 1.15 V | 1.5493 V | 4.04 mV | | ext |
| Pad at Vin 1.3 V | 1.8490 V | 4.04 mV | | ext |
| Transfer error | 0.25% | 0.21% | 1.13% | ext |
| Gain error | 0.102% | 0.019% | 0.15% | ext |
| Test-mode error | 0.20% | 0.17% | 0.79% | ext |

## Layout

Four blocks are drawn with the kit's PCells, each by a short script that holds only its placement and matching, on one row module that reads the devices from the block's SPICE. Every drawn block passes the kit's KLayout DRC deck and its LVS, and the kit's rules LU.b and the wide-line spacing are also measured by the project's rule script, with no violation on any block (`make rules`). The bias block and the level shifters are not drawn yet and are simulated as schematics with estimated wire loads.

The areas are those that the run above gives for each cell's drawing.

| Block | Cell | Size | Area | Matching |
|---|---|---|---|---|
| Conveyor core (follower, both current followers, Cz and Rz) | alap_core | 104.2 × 197.1 µm | 20 538 µm² | MP_X with its copy, MN_X with its copy, both cascode pairs and the input pair interleaved ABBA with a dummy at each end |
| Output follower | alap_diamond | 91.0 × 56.5 µm | 5 137 µm² | XM1 beside XM5 and XM2 beside XM6, with equal fingers in the same orientation; XM1 and XM5 each in an isolated p-well |
| Feedback network | alap_fbnet | 92.0 × 78.4 µm | 7 213 µm² | the eight Rf and eight Rg units interleaved with a dummy at each end, every joint of both chains the same Metal2 strap over the same Via1 cuts |
| Input selector and test divider | alap_insel | 117.5 × 74.7 µm | 8 777 µm² | the seven divider units below the tap and the thirteen above share one centroid in a row of 21 places with a dummy in the middle, and dummies at the ends |

![alap_core layout](layout_core.png)

![alap_diamond layout](layout_diamond.png)

![alap_fbnet layout](layout_fbnet.png)

![alap_insel layout](layout_insel.png)

Extraction gives capacitance only, so the resistance of the drawn wiring is not simulated. Rf's chain and Rg's each carry 33.46 Ω of metal and cuts in series, with a difference below 0.001 Ω, measured from the drawing with the kit's typical sheet and via resistances in the feedback network's configuration of the run above. The two chains match, so the gain does not move, but each feedback resistor is about 3% above its simulated value, which lowers the bandwidth by about as much. The diamond's isolated wells are added to Magic's netlist at their drawn size (0.42 pF on OUT at tt). The sign-off command's own LVS cannot read the kit's isolbox, so the diamond's LVS is checked by the kit's KLayout deck instead (`make lvs-wells`), an open item of the command.

## Typical curves

![Step response at tt](step_tt.png)

![Closed-loop response at tt](ac_tt.png)

These plots, the wake-up curve and the model's come from `make main` (2026-12-25, 17:27 to 17:37 UTC, tt, the four drawn blocks extracted), as written by doc/plots.py, and the layout pictures from the same target. Its figures equal those of the sign-off run above. The step runs up from 1.0 to 1.3 V and back down.
