# Design failures

Each note gives what failed, why, and what was changed. The figures come from `signoff sim signoff/alap.toml BENCH --corner tt` runs on the schematic as it stood at that step, or from the block's own scratch benches at the corners named, and were not rerun on the final circuit.

## Current-feedback loop unstable with only parasitic capacitance at Z

The first core had no capacitor at Z. The parasitics there (both copy cascodes, the diamond input and wiring) came to about 0.2 pF, well under the 0.6 pF of the bandwidth budget. The current-feedback loop then crossed near 400 MHz, where the diamond's output pole (0.84 GHz with 2 pF) and the follower leave no phase. The stability bench gave a margin of -10 deg and the AC bench 10 to 14 dB of peaking. A 0.8 pF MIM capacitor from Z to VSS (in alap_rgc_n) brings the crossing to about 125 MHz. The margin at tt is then 49 deg, and the closed-loop bandwidth 187 MHz. The regulated-cascode boosters still need no capacitor of their own.

## Follower compensated by gate capacitance alone

With GP and GN loaded only by the output devices, their copies and a capacitor to the rail, the follower's loop crosses where its X pole and the fold poles of the first stage already cost more than 90 deg. Opening the current-feedback loop at X leaves the follower driving only capacitance, and it is unstable on its own. The current-feedback loop gain then has right-half-plane poles, so its Bode margin means nothing, and the bench printed margins such as -110 deg or 280 deg while the closed loop peaked by only 2 dB. Miller capacitors of 1.5 pF from X to GP and to GN make the follower's crossing (about 70 MHz) independent of its load, and both loop gains become well defined.

## Miller capacitors at the fold nodes

Feeding the compensation current into the fold nodes of the first stage (Ahuja) put 0.4 pF on nodes that carry only 50 uA of cascode current. That made a pole near 190 MHz, and the follower's margin fell to 19 deg. The capacitors now go to GP and GN.

## Nulling resistor in the Miller branch

A 300 ohm resistor in series with each Miller capacitor raised the follower's margin by about 10 deg but took 5 to 7 deg from the current-feedback loop, because it raises the impedance at X above the follower's crossing. It was removed. The right-half-plane zero it was meant to cancel sits near 470 MHz, above both crossings.

## Series resistor at X

A 200 or 400 ohm resistor between the follower's output and X, meant to slow the current-feedback loop, sat inside the Miller loop and made the follower unstable. It was not kept.

## Level shifter pull-down tied on

The first weak pull-down on the shifter's true node had its gate on VDD. On a VDD ramp of 10 or 100 ns its gate capacitance coupled that node up, and OUT reached 2.1 to 3.45 V for 20 to 80 ns before it settled low. The pull-down is now gated by the complement node, which the always-on weak pull-up raises, so it conducts only when the power-down state is wanted and draws nothing while IN is high.

## Bias line joined to IBIAS at enable

Closing the switch from the IBIAS diode to the empty NBIAS line (1.5 pF) at the moment bias_en rose pulled the IBIAS node down and starved every mirror for about 25 ns. The join now stays open while WAKE is high, and a four-times copy of the NBIAS generator charges the line instead.

## Booster references from a current and a resistor

VRN and VRP were first made from a mirrored current into rppd resistors, so any disturbance on IBIAS moved them one for one, and 1% of 0.4 V is only 4 mV. They now come from a string of eight equal rppd units across VDD, opened in the middle in power-down.

## Replica release disturbed IBIAS

When WAKE fell, switching off the strong replicas at once kicked the IBIAS node by 45 mV. Their gate line is now joined to IBIAS only while WAKE is high and discharged slowly afterwards, so the replicas fade out after the clamps have opened. The kick fell to about 0.1 mV.

## Wake bench operating point in power-down

At ss_cold the wake bench could not find its operating point with EN low: gmin stepping, source stepping and the transient fallback all failed, because nearly every node of the powered-down buffer is held only by leakage. The bench now ramps VDD and VDD_CORE up from zero over 20 ns, with RST_N low until 40 ns, so the run starts from a trivial operating point and passes through power-up as a chip does.
