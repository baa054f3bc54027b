# Design failures

Each note gives what failed, why, and what was changed. Figures come from `signoff sim signoff/alap.toml BENCH --corner tt` on the schematic, unless a note says otherwise.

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
