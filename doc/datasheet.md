# ALAP datasheet

ALAP copies one on-die node, usually a core supply rail, onto a probe pad at a gain of +2. The pad sits at 2·Vin − 0.75 V, so inputs from 1.0 to 1.3 V appear at the pad as 1.25 to 1.85 V. ALAP is a current-feedback amplifier built on a second-generation current conveyor on IHP SG13G2 thick-oxide devices. A two-stage follower holds the inverting input X at the probed voltage, and regulated-cascode current followers copy the currents of its output devices to the high-impedance node Z. A class-AB diamond follower drives the pad from Z, and two rsil resistors of 1 kΩ set the gain.

ALAP stays powered down until it is enabled. A small controller on the 1.2 V core supply sequences wake-up and test mode, and level shifters carry its outputs into the 3.3 V domain.

Every figure below is marked with its source: the schematic (sch), the model (mod) or the schematic with the conveyor core drawn and extracted (ext). The model is not built yet. Unless a row names another run, figures come from the sign-off run of 2026-12-25, 09:32 to 09:47 UTC (`signoff run signoff/alap.toml`, which simulates alap_core from its extracted layout and the other blocks from their schematics).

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

EN low clears the sequence asynchronously, so a low pulse of any length restarts it. With CLK stopped the clamps stay on and READY stays low.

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
| Cz (XCZ) with Rz (XRZ) | 0.8 pF MIM in series with 800 Ω of rppd | alap_core | dominant pole of the current-feedback loop; Rz's zero near 250 MHz adds phase at the crossing |
| Miller capacitors (XCCN, XCCP) | 2.4 pF MIM each, from X to GN and to GP | alap_vfollow | compensation of the Y-to-X follower, crossing near 50 MHz at tt |
| NBIAS decoupling (XCD1) | 2 pF MIM to VSS | alap_bias | holds NBIAS against the fold sinks' drains and the clamp release |
| PBIAS decoupling (XCD2) | 2 pF MIM to VDD | alap_bias | as XCD1, and keeps the PMOS sources quiet against supply ripple |
| Level-shifter hold (XMC1) | about 18 fF MOS | alap_lshift | holds the latch through a fast VDD ramp |

The regulated-cascode boosters have no capacitor.

## Electrical characteristics

Conditions: load 2 pF ∥ 1 kΩ to 1.5 V, PROBE driven through 100 Ω, VREF 0.75 V from 2 Ω, IBIAS 50 µA. The corners are tt (3.3 V, 27 °C), ss_cold (3.15 V, −10 °C, wcs passives), ss_hot (3.15 V, 110 °C, wcs), ss_cold_lowr (slow devices, bcs passives, 3.45 V, −10 °C) and ff_hot (3.45 V, 110 °C, bcs).

| Parameter | Limit | Typical (tt) | Worst over corners | Source |
|---|---|---|---|---|
| Bandwidth, −3 dB | at least 120 MHz | 179 MHz | 138 MHz (ss_hot) | ext |
| Peaking of the closed-loop response | | 0.15 dB | 0.58 dB (ss_hot) | ext |
| Gain error, slope from 1.0 to 1.3 V against 2.000 | at most 1.5% | 0.099% | 0.13% (ss_cold_lowr) | ext |
| Gain error, 20 mismatch samples at tt | at most 1.5% | | 0.12% | ext |
| Transfer error against 2·Vin − 0.75 V | at most 2% | 0.046% | 0.14% (ff_hot) | ext |
| Transfer error, 20 mismatch samples at tt | at most 2% | | 0.66% | ext |
| Supply rejection at 1 MHz | at least 40 dB | 44.2 dB | 42.0 dB (ss_cold_lowr) | ext |
| Largest pad error from 250 ns after EN until TEST rises | at most 15 mV | 0.002 mV | 0.002 mV | ext |
| Pad move at the clamp release | | 0.69 mV | 1.28 mV (ff_hot) | ext |
| Active VDD current at Vin 1.15 V, less load current | at most 4.5 mA | 3.26 mA | | ext |
| Power-down VDD current | at most 2 µA | 0.001 µA | 0.028 µA (ff_hot) | ext |
| VDD current after VDD_CORE is removed while active | at most 2 µA | 0.001 µA | 0.028 µA (ff_hot) | ext |
| Test-mode error against 2·0.35·VDD − 0.75 V | at most 2% | 0.035% | 0.20% (ss_hot) | ext |
| Test-mode error, 20 mismatch samples at tt | at most 2% | | 0.57% | ext |
| Settling to 1% after a 1.0 to 1.3 V step, slower edge | at most 20 ns | 11.4 ns | | ext |
| Settling to 0.1%, slower edge | | 19.1 ns | | ext |
| Phase margin, current-feedback loop | at least 45° | 56.4° | 50.3° (ff_hot) | ext |
| Phase margin, follower loop | at least 45° | 64.7° | 62.8° (ff_hot) | ext |
| Phase margin, weakest of the four booster loops | at least 45° | 54.2° | 54.2° (ss_cold_lowr) | ext |
| Z resistance with the boosters against plain cascodes | | 622 | 387 (ff_hot) | ext |
| Input noise at 10 MHz | | 9.9 nV/√Hz | | ext |

Every phase margin is the worst of Vin 1.0, 1.15 and 1.3 V, and every stability run first checks that a 5 mV input step rings down. The Z-resistance figures come from a rerun of the zres bench after its shunt option was added (`signoff sim signoff/alap.toml zres`, all five corners, 09:49 UTC). Z itself is 981 MΩ at tt with the boosters and 1.58 MΩ with every cascode gate held.

Every device carries current in saturation, but not every one has 100 mV to spare. Below GN the fold cascodes and their sinks share about 0.19 V at ff_hot, and the device fingers with less than 100 mV of margin number 8 at tt and 80 at ff_hot. That figure is an open item.

## Mismatch

A run of 100 fixed-seed mismatch samples at tt (`make mismatch`, 2026-12-25, 09:50 to 10:09 UTC, core extracted) gives the spread below. The pad's offset sigma is 4.1 mV, the same at every input.

| Figure | Mean | Sigma | Worst | Source |
|---|---|---|---|---|
| Pad at Vin 1.0 V | 1.2494 V | 4.06 mV | | ext |
| Pad at Vin 1.15 V | 1.5491 V | 4.06 mV | | ext |
| Pad at Vin 1.3 V | 1.8488 V | 4.06 mV | | ext |
| Transfer error | 0.27% | 0.19% | 0.98% | ext |
| Gain error | 0.095% | 0.020% | 0.13% | ext |
| Test-mode error | 0.22% | 0.16% | 0.79% | ext |

## Wake-up timing

In the wake run at tt (the sign-off run above) the clamps release 101.6 ns after EN, the pad moves by 0.69 mV at the release, and it stays within 15 mV of its final value from 72 ns after EN on.

## Layout

The conveyor core (alap_vfollow, both current followers, Cz and Rz) is drawn as one flat cell of 111 × 182 µm (20 290 µm²) by layout/alap_core.py with the kit's PCells. MP_X with its copy, MN_X with its copy, both cascode pairs and the input pair are interleaved ABBA with a dummy at each end. It passes the kit's DRC deck and LVS, and the kit's rules LU.b and the wide-line spacing are also measured by layout/rules.py (no violation). `signoff run signoff/alap_core.toml` (09:32 UTC) gave a bandwidth of 179 MHz at tt and 138 MHz at ss_hot with the core extracted.

![alap_core layout](layout.png)

## Typical curves

![Step response at tt](step_tt.png)

![Closed-loop response at tt](ac_tt.png)

Both plots come from `make main` (tt, core extracted), as written by doc/plots.py. The step runs up from 1.0 to 1.3 V and back down.
