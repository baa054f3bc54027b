# ALAP datasheet

ALAP copies one on-die node, usually a core supply rail, onto a probe pad at a gain of +2. The pad sits at 2·Vin − 0.75 V, so inputs from 1.0 to 1.3 V appear at the pad as 1.25 to 1.85 V. ALAP is a current-feedback amplifier built on a second-generation current conveyor on IHP SG13G2 thick-oxide devices. A two-stage follower holds the inverting input X at the probed voltage, and regulated-cascode current followers copy the currents of its output devices to the high-impedance node Z. A class-AB diamond follower drives the pad from Z, and two rsil resistors of 1 kΩ set the gain.

ALAP stays powered down until it is enabled. A small controller on the 1.2 V core supply sequences wake-up and test mode, and level shifters carry its outputs into the 3.3 V domain.

Every figure below is marked with its source: the schematic (sch), the model (mod) or the drawn circuit extracted from its layout (ext). Every analog block is drawn and assembled into one macro, and ext figures come from that macro extracted whole, every block and the wiring between the blocks included. Unless a row names another run, figures come from the sign-off run of `.ci/run` on a clean clone of commit 6b923ce (2026-12-26, 02:26 to 02:45 UTC, `signoff run signoff/alap.toml` and the configurations of the six blocks and of the macro under `make check`).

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

In the wake run at tt (the sign-off run above) EN rises just after a clock edge, the worst phase, with PROBE at 1.3 V. The clamps release 103.0 ns after EN, the pad moves by 0.45 mV at the release, and it stays within 15 mV of its final value from 76 ns after EN on. TEST rises at 620 ns, and the pad moves to the tap's value through the break-before-make sequence, with one cycle in which neither input drives Y. The curve comes from the same bench in `make main` (2026-12-26, 02:50 to 02:56 UTC).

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
| Bandwidth, −3 dB | at least 120 MHz | 225 MHz | 161 MHz (ss_hot) | ext |
| Bandwidth, 0.1 dB | at least 50 MHz at tt (project's aim) | 65.4 MHz | 27.2 MHz (ss_cold) where the gain droops. At ff_hot and ss_cold_lowr it rises past 0.1 dB first (Gain flatness) | ext |
| Peaking of the closed-loop response | at most 1 dB (project's row) | 0.003 dB | 0.78 dB (ff_hot) | ext |
| Gain error, slope from 1.0 to 1.3 V against 2.000 | at most 1.5% | 0.100% | 0.131% (ss_cold_lowr) | ext |
| Gain error, 20 mismatch samples at tt | at most 1.5% | | 0.145% | ext |
| Transfer error against 2·Vin − 0.75 V | at most 2% | 0.057% | 0.076% (ss_cold_lowr) | ext |
| Transfer error, 20 mismatch samples at tt | at most 2% | | 0.70% | ext |
| Supply rejection at 1 MHz | at least 40 dB | 67.3 dB | 65.5 dB (ss_hot) | ext |
| Supply rejection at 10 MHz | at least 40 dB at tt (project's aim) | 45.2 dB | 44.2 dB (ss_hot) | ext |
| Supply rejection at 100 MHz | at least 20 dB at tt (project's aim) | 21.6 dB | 18.5 dB (ss_hot) | ext |
| Largest pad error from 250 ns after EN until TEST rises | at most 15 mV | 0.0026 mV | 0.0035 mV (ff_hot) | ext |
| Pad move at the clamp release | at most 5 mV (project's row) | 0.45 mV | 0.55 mV (ss_hot) | ext |
| Active VDD current at Vin 1.15 V, less load current | at most 4.5 mA | 3.30 mA | | ext |
| Power-down VDD current | at most 2 µA | 0.002 µA | 0.027 µA (ff_hot) | ext |
| VDD current after VDD_CORE is removed while active | at most 2 µA (project's row) | 0.002 µA | 0.025 µA (ff_hot) | ext |
| Test-mode error against 2·0.35·VDD − 0.75 V | at most 2% | 0.022% | 0.068% (ss_hot) | ext |
| Test-mode error, 20 mismatch samples at tt | at most 2% | | 0.55% | ext |
| Settling to 1% after a 1.0 to 1.3 V step, slower edge | at most 20 ns | 8.2 ns (rising; 6.8 ns falling) | 10.8 ns (ss_cold_lowr, falling)¹ | ext |
| Settling to 0.1%, slower edge | at most 19 ns at tt (project's aim) | 12.4 ns (rising; 12.0 ns falling) | 17.3 ns (ss_hot, falling)¹ | ext |
| Phase margin, current-feedback loop | at least 45° | 64.0° | 55.0° (ss_cold_lowr) | ext |
| Phase margin, follower loop | at least 45° | 58.5° | 51.5° (ff_hot) | ext |
| Phase margin, weakest of the four booster loops | at least 45° | 67.0° | 67.0° (tt) | ext |
| Z resistance with the boosters against plain cascodes | at least 100 (project's row) | 641 | 487 (ff_hot) | ext |
| Least margin between vds and vdsat in the signal path | at least 100 mV (project's row) | 145 mV | 111 mV (ff_hot) | ext |
| Input noise at 10 MHz | | 10.15 nV/√Hz | | ext |

¹ The sign-off run holds the step bench at tt only; the other corners come from `signoff sim signoff/alap.toml step` at all five corners on the same circuit (2026-12-26, 02:05 to 02:11 UTC).

Every phase margin is the worst of Vin 1.0, 1.15 and 1.3 V, and every stability run first checks that a 5 mV input step rings down. Z itself is 839 MΩ at tt with the boosters and 1.31 MΩ with every cascode gate held. Every device of the signal path carries its current with at least 100 mV between vds and vdsat at every corner, with the input at 1.0 and at 1.3 V.

### Supply rejection

The follower's only Miller capacitor runs from GN to X. GN is referred to VSS, so no ripple stands across it, and the capacitor from GP to X that earlier set the rejection is gone: GP must move with VDD for MP_X and its copy to keep their current, and the ripple current of such a capacitor entered X and reached the pad as that current times Rf. What remains is VDD's direct path through the devices' own capacitances, about 67 dB at 1 MHz with the macro drawn, with every bias line at least 11 dB below it (the line-by-line table is in the corner crossings document). VRP, the reference of the PMOS boosters, is held to VDD by 0.5 pF, because above a few MHz its load to VSS let it carry half of the ripple. The rejection falls by about 20 dB per decade above 1 MHz.

| Corner | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|
| tt | 67.3 dB | 45.2 dB | 21.6 dB |
| ss_cold | 66.4 dB | 44.7 dB | 22.3 dB |
| ss_hot | 65.5 dB | 44.2 dB | 18.5 dB |
| ss_cold_lowr | 67.8 dB | 44.8 dB | 21.8 dB |
| ff_hot | 67.2 dB | 44.9 dB | 19.2 dB |

The curve from 100 kHz to 1 GHz is under Typical curves.

### Gain flatness

The follower's closed-loop gain from Y to X multiplies the whole response, so the follower's own crossing (near 90 MHz) sets how flat the gain stays, and the current-feedback loop's slight lift near its crossing offsets part of the follower's droop. Fast devices hot give the least damped follower, so the response lifts there before it rolls off (0.78 dB of peaking at ff_hot), and slow devices with high passives droop first. The ac bench prints where the gain first falls 0.1 dB below its low-frequency value. At ss_cold_lowr and ff_hot the gain rises more than 0.1 dB before that, so it does not stay within 0.1 dB up to that frequency.

| Corner | −3 dB | 0.1 dB | Peaking |
|---|---|---|---|
| tt | 225 MHz | 65.4 MHz | 0.003 dB |
| ss_cold | 234 MHz | 27.2 MHz | 0 dB |
| ss_hot | 161 MHz | 35.0 MHz | 0 dB |
| ss_cold_lowr | 244 MHz | none, rises first | 0.32 dB |
| ff_hot | 194 MHz | none, rises first | 0.78 dB |

### By corner

Every figure of the locked rows and of the project's own rows at each corner, from the same run. The analog rows are simulated with the drawn macro extracted (ext), model_bandwidth and model_bandwidth_planning come from the model (mod), and the controller's rows (logic_* and controller_netlist) from Icarus and the stock flow, which run once and are listed under tt. The row names are those of the sign-off configuration, and the mismatch rows give the spread of their 20 fixed-seed samples at tt; pad_offset_sigma is judged on the sigma itself, and it is the one row that the circuit misses (an open item).

<!-- corner table begins -->

Generated by doc/corner_table.py from the sign-off run of .ci/run on a clean clone of commit b36dc02, 2026-12-26 03:25 to 03:45 UTC, whose figures equal those of the run named at the top.

| Row | Limit | tt | ss_cold | ss_hot | ss_cold_lowr | ff_hot |
|---|---|---|---|---|---|---|
| bandwidth | at least 120 MHz | 225 | 234 | 161 | 244 | 194 |
| gain_error | at most 1.5 % | 0.0998 | 0.099 | 0.0697 | 0.131 | 0.0918 |
| supply_rejection | at least 40 dB | 67.3 | 66.4 | 65.5 | 67.8 | 67.2 |
| wake_up | at most 15 mV | 0.0026 | 0.0034 | 0.0032 | 0.0031 | 0.0035 |
| active_current | at most 4.5 mA | 3.3 |  |  |  |  |
| powerdown_current | at most 2 uA | 0.00244 | 0.00136 | 0.0068 | 0.00135 | 0.0269 |
| test_mode | at most 2 % | 0.0225 | 0.0186 | 0.068 | 0.00259 | 0.044 |
| transfer | at most 2 % | 0.0574 | 0.0571 | 0.0356 | 0.0759 | 0.0516 |
| step_settling | at most 20 ns | 8.16 |  |  |  |  |
| cfa_phase_margin | at least 45 deg | 64 | 70.8 | 69 | 55 | 55.1 |
| follower_phase_margin | at least 45 deg | 58.5 | 63 | 57.2 | 55.5 | 51.5 |
| rgc_phase_margin | at least 45 deg | 67 | 67.1 | 67.6 | 67.1 | 67.1 |
| model_bandwidth | at most 10 % | 2.89 | 3.76 | 7.32 | 3.27 | 2.39 |
| bandwidth_stretch | at least 200 MHz (stretch) | 225 | 234 | 161 | 244 | 194 |
| input_noise_stretch | at most 20 nV/rtHz (stretch) | 10.1 |  |  |  |  |
| logic_bench | at most 0 | 0 |  |  |  |  |
| logic_reset | at most 0 | 0 |  |  |  |  |
| logic_setup_slack | at least 0 ns | 9.17 |  |  |  |  |
| logic_hold_slack | at least 0 ns | 0.123 |  |  |  |  |
| logic_route_violations | at most 0 | 0 |  |  |  |  |
| wake_settled | at most 2 % | 0.0575 | 0.0571 | 0.0356 | 0.0759 | 0.0516 |
| wake_tap | at most 2 % | 0.0225 | 0.0186 | 0.068 | 0.00258 | 0.044 |
| core_loss_current | at most 2 uA | 0.0016 | 0.00137 | 0.00711 | 0.00135 | 0.025 |
| saturation | at most 0 | 0 | 0 | 0 | 0 | 0 |
| wake_release | at most 5 mV | 0.451 | 0.432 | 0.547 | 0.332 | 0.331 |
| peaking | at most 1 dB | 0.00265 | 0 | 0 | 0.319 | 0.781 |
| flat_bandwidth | at least 50 MHz | 65.4 |  |  |  |  |
| fine_settling | at most 19 ns | 12.4 |  |  |  |  |
| supply_rejection_10mhz | at least 40 dB | 45.2 |  |  |  |  |
| supply_rejection_100mhz | at least 20 dB | 21.6 |  |  |  |  |
| macro_feedback_wiring | at most 1 ohm | 0 |  |  |  |  |
| zres_ratio | at least 100 | 641 | 708 | 546 | 604 | 487 |
| controller_netlist | at most 0 | 0 |  |  |  |  |
| model_bandwidth_planning | at least 120 MHz | 218 | 225 | 149 | 236 | 190 |

| Row | Limit | Samples | Mean | Sigma | Worst |
|---|---|---|---|---|---|
| gain_error_mismatch | at most 1.5 % | 20 | 0.0993 | 0.0203 | 0.145 |
| test_mode_mismatch | at most 2 % | 20 | 0.189 | 0.164 | 0.548 |
| transfer_mismatch | at most 2 % | 20 | 0.222 | 0.163 | 0.699 |
| pad_offset_sigma | at most 0.003 V | 20 |  | 0.00327 (sigma) | |

<!-- corner table ends -->

## Model

The model computes the closed-loop response from lumped parameters of the blocks: the follower's gain as a second-order closed loop with a zero, the resistance and inductance at X, the current followers' gain, the resistance and capacitance of Z with the Cz and Rz branch, the diamond's gain, pole and delay into its load, and Rf and Rg with their substrate capacitance. The model bench reads every parameter from block benches at the corner, on the drawn macro extracted, and runs the full circuit's AC beside it. Its equations, the frequency at which each parameter is read and its records (noise spectrum, linearity and a probe-window table) are in the model's reference page.

| Corner | Model bandwidth (mod) | Circuit bandwidth (ext) | Difference | Gain error (mod) | Input noise at 10 MHz (mod) | 1% settling (mod) | 1% settling (ext) |
|---|---|---|---|---|---|---|---|
| tt | 218.3 MHz | 224.8 MHz | 2.9% | 0.100% | 10.3 nV/√Hz | 7.4 ns | 8.2 ns |
| ss_cold | 225.3 MHz | 234.1 MHz | 3.8% | 0.099% | 9.6 nV/√Hz | 5.0 ns | 8.2 ns |
| ss_hot | 149.1 MHz | 160.9 MHz | 7.3% | 0.070% | 14.0 nV/√Hz | 5.8 ns | 8.7 ns |
| ss_cold_lowr | 236.0 MHz | 244.0 MHz | 3.3% | 0.130% | 8.9 nV/√Hz | 9.2 ns | 10.8 ns |
| ff_hot | 189.6 MHz | 194.2 MHz | 2.4% | 0.092% | 12.4 nV/√Hz | 11.2 ns | 9.9 ns |

Both settling columns are the slower edge of the step bench's 1.0 to 1.3 V step and back. The sign-off run holds the step bench at tt only, so the circuit's settling at the other corners comes from `signoff sim signoff/alap.toml step` at all five corners on the same circuit (2026-12-26, 02:05 to 02:11 UTC). The model's error rose with the drawn macro, most at ss_hot, from 2.4% with the blocks drawn alone; the model's reference page says what was tried, and the cause is not yet traced.

The follower's own loop is less damped since the flatness repair, so the model takes the follower's gain as a second-order closed loop with a zero, read at 150 and 250 MHz, and the inductance at X with a lag of its own. The specification's limit on the difference is 10% at every corner. The model's step is limited by the follower's slew rate, the first stage's current over the Miller capacitance, and settles faster than the circuit at every corner but ff_hot, because it leaves out how the gate nodes return to rest after the slew. Above 20 MHz its noise reads high. Both are stated in the model's records, which were made on the present circuit.

![Model against transistors at tt](model_tt.png)

## Mismatch

A run of 100 fixed-seed mismatch samples at tt (`make mismatch`, 2026-12-26, 01:53 to 02:25 UTC, the drawn macro extracted) gives the spread below. The pad's offset sigma is 4.4 mV, the same at every input. With the four signal-path blocks extracted and the bias block and the level shifters as schematics, the same run gave 3.7 mV (2026-12-25), and the four drawn blocks before the flatness repair 4.0 mV. The schematics, which draw one mismatch for each multi-finger device while the extracted netlists draw one for each drawn unit, gave 6.2 mV before the flatness repair and were not rerun; the mismatch page gives each run. The project's aim is 3 mV (row pad_offset_sigma, judged on 20 samples in CI, 3.27 mV there), which is not met and stands in the open items.

| Figure | Mean | Sigma | Worst | Source |
|---|---|---|---|---|
| Pad at Vin 1.0 V | 1.2502 V | 4.38 mV | | ext |
| Pad at Vin 1.15 V | 1.5499 V | 4.39 mV | | ext |
| Pad at Vin 1.3 V | 1.8496 V | 4.39 mV | | ext |
| Transfer error | 0.28% | 0.21% | 0.98% | ext |
| Gain error | 0.099% | 0.019% | 0.15% | ext |
| Test-mode error | 0.23% | 0.18% | 0.84% | ext |

## Layout

ALAP's analog part is one drawn macro, alap_ana, of 559.9 × 276.1 µm (154 560 µm²), which a test chip places beside its controller. Its six blocks are drawn with the kit's PCells, each by a short script that holds only its placement and matching, on one row module that reads the devices from the block's SPICE. The macro's own script places the blocks as cells: the five level shifters in a row at the bottom left with the selector above them, then the bias block and the core side by side, and the output follower with the feedback network above it at the right. Every net between the blocks runs as one straight horizontal TopMetal2 track, with a via stack through a TopMetal1 landing down to the block's Metal5 trunk where the track crosses it, so the blocks keep Metal1 to Metal5 to themselves. VSS and VDD run as rings round the macro and as straps across the blocks, and the same two VDD straps feed the bias block's and the core's VDD trunks, so the VDD-referenced lines (PBIAS, PCAS, VRP) and the PMOS sources they bias see one supply. The blocks fill 45% of the outline.

![alap_ana layout](layout_macro.png)

Every pin of alap_ana is a TopMetal2 track end at the left or right edge, labelled on the pin and text purposes. Positions are the label's height above the macro's bottom edge. The LEF abstract (`make layout`, build/layout/alap_ana.lef) gives each pin its track and the rest of the metal as obstructions.

| Pin | Metal | Edge | Position |
|---|---|---|---|
| VDD | TopMetal2 | left | 15.75 µm |
| VSS | TopMetal2 | left | 21.75 µm |
| BIAS_EN_C | TopMetal2 | left | 26.77 µm |
| DIV_EN_C | TopMetal2 | left | 31.27 µm |
| VDD_CORE | TopMetal2 | left | 35.27 µm |
| PROBE | TopMetal2 | left | 45.42 µm |
| SEL_TAP_C | TopMetal2 | left | 87.77 µm |
| WAKE_C | TopMetal2 | left | 91.77 µm |
| SEL_PROBE_C | TopMetal2 | left | 100.27 µm |
| OUT | TopMetal2 | right | 77.70 µm |
| IBIAS | TopMetal2 | right | 108.12 µm |
| VREF | TopMetal2 | right | 155.60 µm |

The *_C inputs are the controller's 1.2 V outputs (bias_en, wake, sel_probe, sel_tap and div_en), which the macro's level shifters carry into the 3.3 V domain. alap_macro, the drawing on which every row is judged, is the same macro with the loops open: it also brings out X, XFB and FBX, FBOUT, Z and ZD, and the four booster pairs at its right edge, which alap_ana joins with TopMetal1 straps in a column right of the blocks. The pad pin OUT is labelled where the feedback network's track ends, so the strap from the output follower's track lies inside the loop.

| Block | Cell | Size | Area | Matching |
|---|---|---|---|---|
| Conveyor core (follower, both current followers, Cz and Rz) | alap_core | 103.8 × 187.3 µm | 19 434 µm² | MP_X with its copy, MN_X with its copy, both cascode pairs and the input pair interleaved ABBA with a dummy at each end |
| Output follower | alap_diamond | 91.0 × 56.4 µm | 5 137 µm² | XM1 beside XM5 and XM2 beside XM6, with equal fingers in the same orientation; XM1 and XM5 each in an isolated p-well |
| Feedback network | alap_fbnet | 92.0 × 78.4 µm | 7 213 µm² | the eight Rf and eight Rg units interleaved with a dummy at each end, every joint of both chains the same Metal2 strap over the same Via1 cuts |
| Input selector and test divider | alap_insel | 117.5 × 74.7 µm | 8 777 µm² | the seven divider units below the tap and the thirteen above share one centroid in a row of 21 places with a dummy in the middle, and dummies at the ends |
| Bias block | alap_bias | 102.3 × 250.1 µm | 25 580 µm² | every replica beside the generator it copies, split into units of the generator's size with the generator in the middle |
| Level shifter, placed five times | alap_lshift | 37.1 × 17.7 µm | 654 µm² | the latch pair and its loads side by side in one orientation |

![alap_core layout](layout_core.png)

![alap_bias layout](layout_bias.png)

![alap_diamond layout](layout_diamond.png)

![alap_fbnet layout](layout_fbnet.png)

![alap_insel layout](layout_insel.png)

![alap_lshift layout](layout_lshift.png)

Every drawn cell, the macro's two included, passes the kit's KLayout DRC deck, and the kit's rules LU.b and the wide-line spacing are also measured by the project's rule script, with no violation on any cell (`make rules`). Magic's extraction matches the schematic on every block and on both macro cells. The sign-off command's own LVS cannot read the kit's isolbox, so the LVS of the output follower and of both macro cells is checked by the kit's KLayout deck instead (`make lvs-wells`), an open item of the command. The isolated wells are added to Magic's netlists at their drawn size (0.42 pF on OUT at tt).

Extraction gives capacitance only, so the resistance of the drawn wiring is not simulated. The project's rule script measures the metal and cuts in series with each feedback chain on alap_macro, Rf's from FBOUT to FBX and Rg's from FBX to the VREF pin with the macro's route from that pin included: 49.83 Ω on each chain, of which 33.46 Ω lie in the feedback network's own joints and the rest in the macro's tracks and via stacks (one TopVia1 cut is about 2.2 Ω), with a difference below 0.001 Ω (the project's row macro_feedback_wiring, at most 1 Ω, in the run named at the top). The chains match, so the gain does not move, but each feedback resistor is about 5% above its simulated value, which lowers the bandwidth by about as much. The resistance of the supply rings and straps is not simulated either, nor is any IR drop on VDD and VSS. Each strap meets a block's VDD or VSS trunk through a single TopVia1 cut, and the current density in those cuts and in the blocks' 0.3 µm Metal5 trunks has not been checked against the kit's electromigration rules.

## Typical curves

![Step response at tt](step_tt.png)

![Closed-loop response at tt](ac_tt.png)

![Gain flatness at tt, 1 MHz to 1 GHz on a 1 dB grid](flatness_tt.png)

![Supply rejection at tt, 100 kHz to 1 GHz](psrr_tt.png)

These plots, the wake-up curve and the model's come from `make main` (2026-12-26, 02:50 to 02:56 UTC, tt, the drawn macro extracted), as written by doc/plots.py, and the layout pictures from the same target. The step runs up from 1.0 to 1.3 V and back down. The flatness plot gives the gain against its value at 100 kHz, with the 0.1 dB line dashed.
