# ALAP datasheet

ALAP copies one on-die node, usually a core supply rail, onto a probe pad at a gain of +2. The pad sits at 2·Vin − 0.75 V, so inputs from 1.0 to 1.3 V appear at the pad as 1.25 to 1.85 V. ALAP is a current-feedback amplifier built on a second-generation current conveyor on IHP SG13G2 thick-oxide devices. A two-stage follower holds the inverting input X at the probed voltage, and regulated-cascode current followers copy the currents of its output devices to the high-impedance node Z. A class-AB diamond follower drives the pad from Z, and two rsil resistors of 1 kΩ set the gain.

ALAP stays powered down until it is enabled. A small controller on the 1.2 V core supply sequences wake-up and test mode, and level shifters carry its outputs into the 3.3 V domain.

Every figure below is marked with its source: the schematic (sch), the model (mod) or the extracted layout (ext). Only schematic figures exist so far. They come from the sign-off run named in the README, unless the row names another run.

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
| VREF | analog input | 0.75 V | return of the gain resistor; must be driven from at most 2 Ω, because each ohm costs about 0.05% of gain |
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

## Electrical characteristics

Conditions: load 2 pF ∥ 1 kΩ to 1.5 V, PROBE driven through 100 Ω, VREF 0.75 V from 1 Ω, IBIAS 50 µA. The corners are tt (3.3 V, 27 °C), ss_cold (3.15 V, −10 °C), ss_hot (3.15 V, 110 °C), ss_cold_lowr (slow devices, fast passives, 3.45 V, −10 °C) and ff_hot (3.45 V, 110 °C).

| Parameter | Limit | Typical (tt) | Worst over corners | Source |
|---|---|---|---|---|
| Bandwidth, -3 dB | at least 120 MHz | 187 MHz | 145 MHz (ss_hot) | sch |
| Gain error, slope from 1.0 to 1.3 V against 2.000 | at most 1.5% | 0.17% | 0.21% (ss_hot) | sch |
| Gain error, 20 mismatch samples at tt | at most 1.5% | | 0.20% | sch |
| Transfer error against 2·Vin − 0.75 V | at most 2% | 0.089% | 0.11% (ff_hot) | sch |
| Supply rejection at 1 MHz | at least 40 dB | 46.3 dB | 44.3 dB (ss_cold_lowr) | sch |
| Pad error 250 ns after EN | at most 15 mV | below 0.01 mV | below 0.01 mV | sch |
| Active VDD current at Vin 1.15 V, less load current | at most 4.5 mA | 3.28 mA | | sch |
| Power-down VDD current | at most 2 µA | 0.0008 µA | 0.028 µA (ff_hot) | sch |
| VDD current after VDD_CORE is removed while active | at most 2 µA | 0.0005 µA | 0.028 µA (ff_hot) | sch |
| Test-mode error against 2·0.35·VDD − 0.75 V | at most 2% | 0.002% | 0.015% (ss_hot) | sch |
| Test-mode error, 20 mismatch samples at tt | at most 2% | | 1.11% | sch |
| Settling to 1% after a 1.0 to 1.3 V step | at most 20 ns | 12.4 ns | | sch |
| Phase margin, current-feedback loop | at least 45° | 49.1° | 45.7° (ss_cold_lowr) | sch |
| Phase margin, follower loop | at least 45° | 58.8° | 58.0° (ff_hot) | sch |
| Phase margin, weaker booster loop | at least 45° | 67.2° | 66.8° (ss_cold_lowr) | sch |
| Input noise at 10 MHz | | 11.2 nV/√Hz | | sch |

In the wake run at tt the pad first reaches its final value about 40 ns after EN. The clamp release, about 105 ns after EN, kicks it by 19 mV for a few nanoseconds, and it stays within 15 mV of its final value from 111 ns after EN on. These times come from a rerun of that bench with its waveforms written out; they are not a row.

## Typical curves

![Step response at tt](step_tt.png)

![Closed-loop response at tt](ac_tt.png)

Both plots come from `make main` (schematic, tt), as written by doc/plots.py.
