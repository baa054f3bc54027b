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

## One booster line for both NMOS and both PMOS cascodes

The first cut drove the cascode of MN_X and the cascode of its copy from one booster, which sensed only the copy's drain. A correction at the copy then also moved MN_X's current, and the follower loop, restoring X, cancelled it at Z. Z had 0.99 times the resistance of a plain cascode. The X-side cascodes now have boosters of their own in alap_rgc_n and alap_rgc_p, regulating MN_X's and MP_X's drains to the same VRN and VRP as the copies. With the four loops the zres bench gives a ratio of 622 at tt and 387 at ff_hot on the final circuit with the core extracted (`signoff sim signoff/alap.toml zres` at all five corners, 09:49 UTC). The planted fault that joins the two NMOS lines again gave 1.09 at tt in a copy of the project (09:22 UTC), and the sign-off run catches it.

## Loop-break decks without an operating point

Once the X-side boosters were in, the Tian-probe decks of the stability bench stopped with "Transient op failed, timestep too small" at tt, although the plain ac deck of the same circuit converged. Gmin and source stepping failed too. Raising ngspice's iteration limit for the operating point (itl1=1000 in the [spice] options) lets the first Newton attempt finish, and every bench now uses it.

## Pad offset under mismatch

The review measured a pad offset of 9.3 mV sigma. Switching off the kit's mismatch device by device (mm_ok=0 on all others, 20 samples at tt) split the 10.3 mV of the first repaired circuit into the NMOS copy pair (8.9 mV), the PMOS copy pair (4.7 mV), the input pair (4.6 mV) and the fold sinks (4.0 mV). The kit spreads every device's length by 3 nm whatever its area, so at L = 0.5 um each device carries 0.6% of current spread that no width removes. Three attempts at a sigma of 3 mV are recorded:

1. Input pair widened from 100 to 400 um at L = 0.5 um: the sigma did not move (10.3 mV), and the follower margin fell to 27 deg.
2. Copies and MP_X, MN_X at L = 1.5 um (80 um NMOS, 160 um PMOS), input pair 200/1 um: 3.3 mV, but the extra gate capacitance on GP and GN took the current-feedback margin to 28 deg and the follower's to 33 deg at tt, with 6.5 dB of peaking. Fold sinks at L = 3 um with the same width carried less than the pair's current and the operating point failed.
3. Copies at 320/1 um in weak inversion: 3.3 mV with 4.7 mS of output gm, but 9.5 dB of peaking. Miller capacitors of 5.4 pF removed the peaking and slowed the step to 27 ns, against the 20 ns row.

Halving the output stage's rest current instead gave 7.2 mV and less margin. The circuit keeps 160/1 um copies and 144/2 um fold sinks, with the input pair at 100/0.5 um, because a 200/1 um pair took the falling step from 13 to 24 ns. It gives a sigma of 4.1 mV in 100 samples with the core extracted (`make mismatch`, 09:50 to 10:09 UTC). The aim of 3 mV is not met and is listed with its figure in the open items. Every row that the offset feeds (transfer, test mode, gain error, in mismatch) held with a wide margin. The saturation repair later took MN_X and its copy to 64/1 um, MP_X and its copy to 80/1 um and the pair to 85/0.5 um, which raised the sigma to 6.2 mV on the schematics and 4.0 mV with the drawn blocks extracted (see Saturation margin at ff_hot and the crossings, and the mismatch page for why the two differ).

## Phase margin against bandwidth

Cz sets both the current-feedback crossing at the lowest Rf (ss_cold_lowr) and the bandwidth at the highest (ss_hot). With the follower as it is, 0.1 pF of Cz moved the margin at ss_cold_lowr by about 3.4 deg and the bandwidth at ss_hot by about 11 MHz. A resistor in series with Cz adds a zero that buys margin without costing bandwidth, as long as it stays well below Rf. At 950 ohm it gave 56 deg at ss_cold_lowr, but there the loop gain above the zero levels out near Rz/Rf, close to one, and the bandwidth fell to 115 MHz. At 800 ohm the bandwidth stays above 135 MHz at every corner. These figures are from `signoff sim` runs of the stability and ac benches on the schematic between 08:10 and 09:10 UTC, at Vin 1.0 V. On the final circuit (`signoff sim signoff/alap.toml stability --schematic`, all five corners, 09:58 to 10:03 UTC, worst of the three inputs) the current-feedback margin is 56.7 deg at tt but 53.6 deg at ss_cold_lowr and 50.4 deg at ff_hot, below the aim of 55 deg, while the follower and booster loops have 61.7 deg or more. The attempts on Cz (0.7 and 0.8 pF), on Rz (300, 500, 650, 800 and 950 ohm) and on the Miller capacitors (1.5 to 2.4 pF) are recorded above; each step that raised the margin at ss_cold_lowr or ff_hot cost the bandwidth at ss_hot or ss_cold_lowr, or the falling step. The extracted core keeps 50.3 deg at ff_hot, above the 45 deg row, because the drawn wiring moved the current-feedback margin by less than 1 deg; the boosters lost about 8 deg to it (54.2 deg worst).

After the flatness repair (XCCP removed, XCCN 2.45 pF, Cz 1.0 pF with Rz 725 ohm, a wider class-AB link and 250 uA of rest current) the current-feedback margin on the schematic, worst of the three inputs, is 65.1 deg at tt, 72.4 deg at ss_cold, 70.5 deg at ss_hot, 56.3 deg at ss_cold_lowr and 55.7 deg at ff_hot (`signoff sim signoff/alap.toml stability --schematic`, one corner a run, 23:08 to 23:14 UTC), so the 55 deg aim is met at every corner on the schematic. With the drawn blocks extracted the least is 54.4 deg, at ss_cold_lowr (stability bench, all five corners, 22:36 to 22:55 UTC).

## Mirror of the folded cascode too small at ss_cold

A 20/0.5 um PMOS mirror under the fold put its pole far out at tt, but at ss_cold the bandwidth fell to 87 MHz on the schematic (64 MHz extracted), with a 14 MHz hump and a slow ring-down in the stability bench's kick. At 30/0.75 um ss_cold gives 151 MHz on the schematic.

## Falling step slowed by the drawn wiring of the fold nodes

On the extracted core the falling step settled in 27 ns against 12 ns on the schematic. Deleting the extracted capacitors of one net at a time showed that the 90 fF on each fold node (f1, f2) and the wiring of n1 caused it: with 75 uA in the fold cascodes those nodes sat too close to the follower's crossing. The fold sinks now carry 330 uA, which leaves 130 uA in the cascodes, and the step settles in 11 to 13 ns at every corner with the core extracted.

## Clamp release kicked the pad

The review saw the pad move 43 mV when the wake clamps let go. The bias lines were right before the release (every replica within 3 mV of its generator in a DC run), so the kick came from the release itself. The weak devices that park the replicas were driven from WAKE and WAKEB and pulled NCAS about 90 mV through the clamps that were still closing. They now switch on the late copies of wake, which brought the kick to 14 mV. The clamps' gates are then driven through 100 kohm of rhigh, so they open over a few ns and their charge returns to the replicas (4.4 mV at tt, 3.7 mV at ss_cold on the schematic). Decoupling NBIAS and PBIAS with 2 pF each, which the falling step also needed, keeps the release below 5 mV at every corner.

## Sinks' drains coupling into NBIAS

With the fold sinks at L = 2 um their drain capacitance pulled NBIAS during a falling step, and the pad settled in 25 ns. A 2 pF MIM from NBIAS to VSS (and one from PBIAS to VDD) brought it to 13 ns on the schematic.

## Saturation margin

Counting devices with less than 100 mV between vds and vdsat found the fold sinks under NCAS, the low-voltage PMOS cascode sinks and mirrors of the boosters under PCAS, and at ss_hot MP_X and its copy. NCAS and PCAS now sit 0.45 V from their rails (rppd units of 86 and 80 um), and VRN and VRP 0.147 VDD from theirs (divider end units of 62.5 um). Widening the fold cascodes to lower their vdsat made it worse, because their sources rose with the lower vgs, and was undone.

## Model closed with plain feedback resistors

The first closure of the model treated Rf and Rg as plain resistors. With the same block responses it gave 163 MHz at tt against the circuit's 178.7 MHz, a 9% error with almost no margin to the 10% row. The rsil resistors' substrate capacitance delays the current returned from OUT and loads X. The feedback network is now simulated alone, and the model carries Rf's lag and the capacitance at X.

## Model parameters read at 100 MHz

Reading the poles, the follower's inductance and the Z branch at 100 MHz missed the circuit's bandwidth by about 13% at some corners, because the lumped forms then match the blocks below the roll-off rather than in it. They are read at 150 MHz, inside the band where the closed loop falls. The bench's figures at all five corners are in the model's reference page. The fit stays sensitive to this frequency, and at ff_hot it leaves Ct slightly negative (−0.006 pF), so Cz holds all of Z's capacitance there.

## Model fault with a feedback resistor typed wrong

A dropped decimal point in one segment of Rf was tried first as the planted fault that moves a model figure. The gain rose to about 3.1, the follower's gain as the loop sees it peaked above 1 at 150 MHz, no single pole fits such a peak, and the model bench stopped with an error instead of a figure. The reader does not handle a peaking follower. The planted fault is now a diamond output device typed 30 µm wide instead of 300 µm, which the model follows, and its bandwidth row catches it.

## Model noise above 20 MHz

The model's output noise follows the circuit's .noise within 5% below 20 MHz, but reads up to 2.1 times high near 100 MHz at tt, so its integrated output noise from 100 kHz to 1 GHz (585 µV rms) is about 45% above the circuit's (403 µV rms). Z's noise current is read with X open for AC, and there it rises near the resonance of the follower's own loop, which the closed circuit does not show. It is not fixed. The model's integrated noise is a pessimistic planning figure, and the circuit's is listed beside it in the model's records.

## Resistor units too close in a row

The first rows of poly resistors placed their units 0.8 µm apart, the gap between MOS units. Two rppd units and an rhigh unit drawn that way failed Sal.b (SalBlock space 0.42 µm), because each PCell's SalBlock reaches past the resistor body. Resistor units are now placed 1.0 µm apart, and a test block with rsil, rppd and rhigh units in both orientations is DRC clean and matches its schematic.

## LVS of the isolated wells

The diamond's NMOS followers sit in isolated p-wells, which the schematic models with isolbox. Magic can't extract that device, so the sign-off command takes the project's own netlist for the diamond, and its pex check matches that netlist against the schematic. Its LVS check, however, sends such a cell to the kit's KLayout deck, and its own reading of the schematic knows no isolbox, so it stops with "XISO1 uses isolbox, which is neither a defined subcircuit nor a device of the kit". That item fails for a reason of the sign-off command, not of the drawing.

Run by hand, the kit's deck extracts each isolbox with its NWell terminal on a net of its own. The cause is the deck, not the drawing. The deck takes that terminal from the nBuLay under the ring and connects the nBuLay to no other layer, and it takes the PCell's contacted n+ ring, which lies under Recog:diode, for no tap at all, so no drawing can join the terminal to the ring's net. The fault is known to the kit's maintainers (IHP Open PDK, report 875 of its tracker). In silicon the buried layer is tied to VDD. The PCell's NWell ring overlaps the nBuLay by 0.65 µm all round, where nmosi.d asks for 0.62 µm, and the kit's DRC deck joins the two layers.

Two more things kept the deck from matching the diamond at first. It reads the kit's devices only from M and D lines, so the schematic's X lines left its reference netlist empty, and it reads port names only from the text purpose of each metal, while the rows put them on the pin purpose. The diamond now repeats its port labels on the text purpose. `make lvs-wells` writes the schematic in the deck's form under build/, with each isolbox's NWell terminal on a net of its own, runs the kit's deck and fails unless the deck logs a match. The same target has layout/isolbox.py trace each ring's n+ tap to the schematic's NWell net (VDD) and check that the ring overlaps its nBuLay by at least 0.62 µm all round. Given the schematic's own NWell nets, the deck reports a mismatch on exactly the two isolbox devices and the nets they touch. A later deck that joins the terminal to the ring will fail the target, and the free nets should then be dropped.

## Feedback chain seen as open by the wiring measurement

The first chain measurement took a resistor to be the GatPoly that touches PolyRes. The kit's rsil and rppd PCells draw the body on PolyRes alone and only the heads on GatPoly, so each head became a resistor of its own, and the drawn feedback network read as an open chain from OUT to X. A resistor is now GatPoly and PolyRes merged, and the rule tests draw their resistors the kit's way as well as with GatPoly across the body.

## Supply rejection set by the PMOS Miller capacitor

The split by block could not say what held the rejection at 42 dB at ss_cold_lowr, because the core's and the bias block's paths cancel by design. Cutting every bias and control line at its driver (benches/psrr_lines.py) showed that no line matters: with every line held where it should be, VDD's direct path gave 43.9 dB at tt by itself, at +89 deg, and the largest line term, PBIAS, gave 71.5 dB. The direct term followed the Miller capacitor from GP to X. GP must move with VDD for MP_X and its copy to hold their current, X stays with the input, and the capacitor's ripple current has to come from the first stage. In that run at tt, with the lines held, 1.2 pF on GP and 3.6 pF on GN gave 49.3 dB and all 4.8 pF on GN gave 66.8 dB.

All of the Miller capacitance on GN gave 65.0 dB at ss_cold_lowr, but the current-feedback margin fell to 50.5 deg at ff_hot and 50.9 deg at ss_cold_lowr, and the peaking at ff_hot reached 1.04 dB against the project's 1 dB. With 0.3 pF on GP the margin was 51.6 deg at ff_hot and the peaking 0.65 dB. These runs (`signoff sim signoff/alap.toml stability ac psrr --schematic`, 15:23 to 15:25 UTC) were on the circuit of that step, before the cascode bias below. XCCP is now 0.6 pF and XCCN 4.2 pF. The rejection at 1 MHz is 51.1 dB or more at every locked corner and crossing on the schematic, and the Supply rejection section of the crossings record has the line-by-line table. Both capacitors were changed again when the gain's flatness was restored, and XCCP is now gone (see Flatness lost to the follower's crossing, and Supply rejection above 1 MHz).

## Saturation margin at ff_hot and the crossings

The stack that feeds GN (fold sink and fold cascode) and the one that feeds GP (low-voltage cascode mirror and its cascode) had about one Vgs of MN_X or MP_X to share, which is smallest hot and fast. Every figure below is from `signoff sim ... oplist --schematic` between 15:15 and 15:45 UTC. The steps, in order:

1. MN_X, MP_X and their copies from 160 to 80 um, with the class-AB references scaled: GN rose by 86 mV and MP_X's Vsg by 146 mV at ff_hot. Nine devices were still short there, the mirror under the fold 40 mV into triode, because its 30/0.75 um devices had a vdsat of 0.39 V.
2. Fold cascodes from 20 to 40 um, the mirror at 40/0.5 um and PCAS 0.08 V further from VDD: one device short at ff_hot. At tt and cold, however, the mirror branch's PMOS class-AB device took the whole fold current in triode, because p1 now sat above GP. It was removed, and the branch's NMOS device was doubled so that n1 sits at GN.
3. Fold sinks widened from 144 to 180 um for a lower vdsat: their current rose with the width, since a mirror of NBIAS keeps NBIAS's overdrive, and the cascodes carried 243 uA. Undone.
4. MN_X and its copy at 64 um and NCAS 25 mV higher: every locked corner met the row, the least margin 112 mV at ff_hot. At the crossings ff_highr_hot lost 7 devices (32 mV) and ff_hot_lowv one (99.9 mV). NCAS and PCAS were an rppd drop plus one Vgs, and rppd's bcs and wcs ends move the drop by about 45 mV, more than the room at ff.
5. The NCAS and PCAS generators now run at about six times the cascodes' density, with a smaller rppd drop (0.31 V for NCAS and 0.2 V for PCAS, from 0.45 V), so more of the cascodes' source voltage grows with their vdsat and less follows rppd. The fold cascodes are 80 um and the booster cascodes 5 um, so every cascode under one line runs at the same density. No device is short at any locked corner or crossing, and the least margin is 104 mV (ff_hot_lowv), 107 mV (ff_highr_hot) and 112 mV (ff_hot).

Two tries to win back the copy matching lost in step 4 were undone. MN_X at 96/1.5 um lowered the pad offset sigma from 5.05 to 4.42 mV in 20 samples at tt but took the current-feedback margin to 45.4 deg at ff_hot. MP_X at 120 um left it at 5.06 mV and cost 1.5 deg. On the final circuit, 100 fixed-seed samples at tt on the schematic (`signoff sim signoff/alap.toml dc testmode --corner tt --samples 100 --schematic`, 16:34 to 16:41 UTC) give a pad offset sigma of 6.2 mV, against 4.1 mV with the core extracted before these changes, with the transfer error at most 1.62% and the test-mode error at most 1.28%, against 2%. The narrower MN_X and input pair cost that matching, and the 3 mV aim is further away.

## Follower gain above 1 at ss_hot

With the smaller XCCP and the wider fold cascodes, the model bench stopped at ss_hot with "a magnitude of 1.0691 at 1.5e+08 Hz is no single pole": the follower's gain as the loop sees it rose 7% above its low-frequency value near 100 MHz, and the model's single pole can't follow that. Its magnitude at 150 MHz and ss_hot, from the model's block benches on the schematic (16:02 to 16:12 UTC), was 1.042 with XCCN at 5.4 pF, 1.026 at 6.5 pF, 1.036 with 40 um fold cascodes, 1.024 with both Miller capacitors back at 2.4 pF, 1.113 with 300 ohm in series with XCCN and 1.067 with the class-AB pair doubled. A narrower input pair cuts the fold nodes' capacitance and the follower's gm together: 80 um gave 0.926 but only 121 MHz of bandwidth at ss_hot, and 90 um gave 1.000 and 139 MHz, both with Cz at 0.9 pF. Cz had been raised to 0.9 pF one step earlier, when 0.57 dB of peaking at ff_hot followed the smaller XCCP. With the pair at 85 um and Cz back at 0.8 pF the gain is 0.964 at 150 MHz and ss_hot (0.959 before these changes), the bandwidth 149 MHz at ss_hot, the peaking 0 dB at ff_hot, and the model agrees with the circuit within 3.4% at all five corners. With the four blocks drawn and extracted the gain at ss_hot rose to 1.0068 and the model bench stopped again. The follower's term in the model now takes a zero in place of its pole wherever the gain read in the band lies above its low-frequency value (a zero at 1.28 GHz at ss_hot), and the model agrees with the extracted circuit within 5.4% at all five corners (`signoff sim signoff/alap.toml model`, 17:20 UTC).

## Z resistance read at the wrong operating point

The zres bench starts its decks from .nodeset lines of the closed circuit. The nets that it creates by cutting (x_fb, and the held cascode gate lines cnz_held to cpx_held) get none. At ss_cold on the present circuit the deck with the boosters then converged to an operating point with Z far off, and read 0.79 Mohm (a ratio of 0.54), and at an earlier step the deck with the gates held failed with "Transient op failed, timestep too small". The same decks without the .nodeset lines, or with each cut net given the nodeset of the net it was cut from, give 1055 and 1.48 Mohm, a ratio of 712. Every cut net of the zres and stability decks now starts from the voltage of the net it was cut from, and zres reads a ratio of 696 at ss_cold with the drawn blocks extracted (`signoff sim signoff/alap.toml zres --corner ss_cold`, 16:55 UTC).

## Planted output-follower fault no longer caught

The planted fault that types the diamond's N output device 30 um wide instead of 300 um was caught by the row on the model's bandwidth while the loop's worst bandwidth was 138 MHz. After the saturation and supply repairs, with the four blocks extracted, the faulty circuit still gave 163 to 167 MHz at ss_cold and tt, and at ss_hot the model bench stopped before it gave a figure, which is no catch. The circuit fault that moves the model's figure is now a transposed pair of digits in the length of Cz (32 um for 23 um), which takes the model's bandwidth at ss_hot to 104 MHz against the row's 120 MHz (`signoff sim signoff/alap.toml model --corner ss_hot` on a patched copy, 17:25 UTC).

When the flatness repair took Cz to 1.0 pF (25.7 um square), the patch no longer applied. The same slip now types the length as 52.7 um, which doubles Cz, and the model's bandwidth at ss_hot falls to 49.2 MHz against the circuit's 48.1 MHz (`signoff sim signoff/alap.toml model --corner ss_hot` on a patched copy, 2026-12-25, after 23:14 UTC).

## Flatness lost to the follower's crossing

After the saturation and supply repairs the gain at tt, with the drawn blocks extracted, was 0.044 dB down at 10 MHz, 0.15 dB at 20 MHz, 0.46 dB at 50 MHz and 0.75 dB at 100 MHz, so it stayed within 0.1 dB only to 15.6 MHz, and it settled to 0.1% in 21.7 ns rising and 18.5 ns falling (`signoff sim signoff/alap.toml ac` and `step --corner tt`, 21:11 UTC). A pole near 100 MHz set by gm1 and the whole 4.8 pF of Miller capacitance was suspected. The runs show instead that the follower's own loop crossed at 53.1 MHz (stability bench, tt, extracted, 21:13 UTC), and that the capacitor on GN alone set that crossing.

The block responses of the model bench (tt, extracted, 21:12 UTC) were split with the model's own formulas at every frequency rather than at its reading points. The follower's gain from Y to X fell 0.07 dB at 10 MHz, 0.24 dB at 20 MHz, 0.74 dB at 50 MHz and 1.05 dB at 100 MHz, while the current-feedback factor rose 0.03, 0.08, 0.26 and 0.26 dB and hid part of the loss. The lumped fit had read the same follower as a pole at 233 MHz with a negative delay and an inductance at X of 548 nH. V(x)/V(y) in the closed loop equals T/(1 + T) of the follower's Tian probe within 0.03 dB up to 50 MHz, so the Y-to-X gain is simply that loop closed.

Scratch copies of the ac deck that `signoff sim signoff/alap.toml ac --corner tt --schematic` writes were rerun with the capacitors changed and V(x)/V(y) saved (21:15 to 21:16 UTC). The follower's gain at 10 MHz was −0.13 dB with 4.2 pF on GN and 0.6 pF on GP, −0.06 dB with 2.4 pF on each, −0.21 dB with all 4.8 pF on GN, and +0.01 dB with 2.4 pF on GN whatever GP carried. The capacitor on GP hardly moves the follower's crossing, so moving capacitance from GP to GN for supply rejection slowed the follower and cost the flatness.

Which way the gain leaves its low-frequency value depends on the follower's phase lag near 100 MHz, where its loop gain is close to 1. Adding 0.1 pF at one node at a time at ff_hot (follower probe on the schematic, 21:25 UTC) showed that the lag comes from the PMOS half, GP and the mirror path into it (p1, e2, n1), and hardly from X, GN or the cascode sources. At ff_hot that lag is about 10 deg larger than at tt, which turns a droop of 0.7 dB at 100 MHz at tt into a rise of 0.6 dB. Flatness at tt and peaking at ff_hot therefore trade along one line, and every setting tried sits on it.

The repair takes XCCN to 2.45 pF and removes XCCP. The class-AB link MA and MB is twice as wide, and the references run the output stage at about 250 uA instead of 220 uA, which raises gm_o and moves the trade. On the schematic, with XCCN at 2.4 pF, the gain stayed within 0.1 dB to 41.1 MHz at 0.79 dB of peaking at ff_hot without them (21:24 UTC) and to 48.4 MHz at 0.77 dB with them (21:27 UTC). Cz is 1.0 pF with Rz at 725 ohm, which damps the current-feedback loop at ff_hot with less loss of flatness at tt than Cz alone. With the drawn blocks extracted the final circuit stays within 0.1 dB to 60.9 MHz at tt, peaks 0.77 dB at ff_hot, and settles to 0.1% in 13.7 ns rising and 13.6 ns falling at tt (ac and step benches, all five corners, 22:36 to 22:55 UTC).

## All Miller capacitance on GN

With XCCP removed and its capacitance added to XCCN (4.8 pF), the supply rejection at tt was 64.6, 41.4 and 22.7 dB at 1, 10 and 100 MHz, but the gain stayed within 0.1 dB only to 12.0 MHz (scratch ac and psrr decks, tt, schematic, 21:16 UTC). It is the same slow follower as above.

## Peaking at ff_hot without the GP capacitor

XCCN at 3.0 pF with no XCCP kept the gain at tt within 0.1 dB to 187 MHz (0.26 dB of peaking), but the response peaked 1.61 dB at ff_hot and 1.02 dB at ss_cold_lowr against the 1 dB row, and the current-feedback margin fell to 48.3 deg at ff_hot (ac and stability benches on the schematic, 21:17 to 21:18 UTC). At 2.4 pF the peaking at ff_hot was 2.4 dB and the follower's margin 49.1 deg (21:19 UTC). Cz, Rz and the output stage were then set as in the flatness note.

## Nulling resistor tried again

A resistor of about 100 or 200 ohm in series with XCCN, on the circuit without XCCP, raised the peaking at ff_hot from 1.61 to 1.65 and 1.74 dB and lowered the current-feedback margin there to 47.9 and 47.5 deg (schematic, 21:23 UTC). It was not kept, for the reason in Nulling resistor in the Miller branch.

## Extracted core less damped than its schematic

The first setting chosen on the schematic (XCCN 2.3 pF, Cz 1.0 pF, Rz 650 ohm) gave 60 MHz of 0.1 dB bandwidth at tt and 0.81 dB of peaking at ff_hot. With the core drawn and extracted it gave 75 MHz at tt but 0.97 dB at ff_hot and 0.63 dB at ss_cold_lowr (`signoff sim signoff/alap.toml ac`, 21:31 UTC), because the drawn wiring adds lag in the PMOS half of the follower. XCCN at 2.45 pF moves the extracted circuit back along the trade, to 58 MHz at tt and 0.76 dB at ff_hot (scratch copies of the extracted decks, 21:37 UTC).

## Supply rejection above 1 MHz

The rejection above 1 MHz fell at 20 dB per decade, to 32.3 dB at 10 MHz and 13.9 dB at 100 MHz at tt with the drawn blocks extracted (psrr bench, 21:11 UTC). XCCP was the path. GP follows VDD and X follows the input, so the ripple current of XCCP enters X, the follower sinks it through MN_X and MP_X, their copies take the same current from Z, and the pad moves by about that current times Rf. For 0.6 pF that is 38 mV per volt of ripple at 10 MHz. Without XCCP the rejection was 69.6, 47.8 and 22.1 dB on the schematic at tt (XCCN 2.4 pF, 21:16 UTC).

Any VDD-following capacitance at Z acts the same way, and at X it acts with the opposite sign. Adding 50 fF from Z to VDD lowered the rejection at 100 MHz from 22.1 to 18.9 dB, and 50 fF from X to VDD raised it to 23.9 dB (schematic, 21:27 UTC). The cascodes of MP_X and its copy are equal, so their drain capacitances largely cancel, and halving both changed nothing.

The line-by-line bench on the extracted circuit (`signoff sim sweeps/crossings.toml psrr_lines --corner tt`, 21:43 UTC), read at 100 MHz from its own sweeps, gave 20.5 dB in all, with the direct term at 23.7 dB and the VRP term at 29.9 dB. VRP is the divider's tap 0.147·VDD below VDD, and its only load is the boosters' NMOS gates and wiring to VSS, so at 100 MHz it carried 0.56 V per volt of ripple against VDD, where it carries 0.15 V at 1 MHz. The X-side and copy boosters answer it unequally above their crossings. A 0.5 pF capacitor from VRP to VDD in alap_rgc_p holds the line to VDD above a few MHz and raised the rejection at 100 MHz from 20.5 to 22.6 dB (psrr bench, tt, extracted, 21:48 UTC). What is left at 100 MHz is the direct term.

## MP_X short of margin at ss_hot

With the references set for about 300 uA of rest current, MP_X and its copy kept only 83 mV between vds and vdsat at ss_hot, and the saturation row counted their 32 fingers (oplist bench, all five corners, extracted, 22:14 UTC). Their vds is VRP's drop of 0.147·VDD, which is smallest at 3.15 V. At about 250 uA the margin is 112 mV at ss_hot (a scratch copy of the same deck, 22:29 UTC).

## Model bandwidth with a flat follower

The model reads the follower as one pole, or one zero where its gain is above 1, from its magnitude at 150 MHz, with the phase left over as a delay. The repaired follower is less damped, and its gain from Y to X dips by about 0.6 dB near 100 MHz and comes back above 200 MHz at ss_cold_lowr. No single pole follows that, and the model then gave 206 to 220 MHz where the circuit gave 235 to 250 MHz. Its error was 12.5% at ss_hot, 12.0% at ss_cold_lowr and 11.9% at ss_cold against the 10% row (model bench, all five corners, extracted, 22:14 UTC). The block responses themselves are sound. Composed at every frequency with the model's own formulas they give the circuit's bandwidth within 1% at tt, ss_hot and ss_cold_lowr, and only the lumped follower term and the lumped X inductance miss. Attempts on scratch copies of the model bench's decks (22:15 to 22:31 UTC), each at all five corners with the drawn blocks extracted:

1. Rest current, XCCN, Cz and Rz over the range that keeps the 0.1 dB bandwidth at tt above 50 MHz and the peaking at ff_hot below 1 dB: the largest error of the five corners stayed between 10.4% and 15.5% at every setting, at ss_hot, ss_cold_lowr or ss_cold.
2. Cz at 0.9 pF with Rz at 800 ohm: errors of 4.4%, 2.6%, 7.5%, 12.7% and 3.8%, with 1.21 dB of peaking at ff_hot.
3. XCCN at 2.1 pF with Cz 1.0 pF and Rz 800 ohm: every error within 9.7% and 71 MHz of 0.1 dB bandwidth at tt, but 1.03 dB of peaking at ff_hot.

The model row and the peaking row meet only at settings without margin on either. The circuit keeps the flat follower, and the model's follower term needs a second-order form. On the final circuit the model's error is 9.4% at tt, 12.2% at ss_cold, 14.0% at ss_hot, 13.4% at ss_cold_lowr and 6.2% at ff_hot (model bench, extracted, 22:55 UTC).

The model bench was repeated at each corner on the final circuit with the old model (23:07 to 23:14 UTC), and its block responses were composed at every frequency with one lumped term at a time put back. At tt, ss_cold, ss_hot and ss_cold_lowr the lumped Zx alone cost 2.9% to 11.4%, the diamond's pole alone 3.8% to 5.1% and the Z node's fit 1.2% to 3.2%, all on the low side. The real part of Zx fell to −53 ohm at 150 MHz at tt and −163 ohm at ss_hot, so X's inductance carries the lag of the follower's loop, and rx + s·Lx read at one frequency misses the loop's damping. The diamond's single pole, read from its phase at 150 MHz, put 0.24 dB of loss there at ss_hot where the diamond loses 0.05 dB, because most of its phase is delay.

Three changes to the model repaired it. Zx is now rx + s·Lx·(1 + s·τx), with Lx from the reactance and τx from the resistance at 200 MHz. The follower is the closed loop of a two-pole loop with a zero, α0·(1 + s/ωαz)/(1 + s/ωα + s²/(ωα·ωl)), fitted in least squares to its gain at 150 and 250 MHz. The diamond takes its pole from the magnitude at 150 MHz and a delay from the phase left over. At tt the follower reads as a crossing at 242 MHz, its lag at 436 MHz and a zero at 458 MHz. The model's error is now 2.3% at tt, 2.0% at ss_cold, 2.4% at ss_hot, 2.8% at ss_cold_lowr and 2.1% at ff_hot, the model lower at every corner (`signoff sim signoff/alap.toml model step`, five corners, extracted, 23:18 to 23:23 UTC). Reading Zx at 150 MHz instead left up to 5.3% at ss_cold_lowr, and leaving the diamond as a single pole left up to 6.7% at ss_cold, on the same block responses. The planted fault with Cz's length typed 52.7 um for 25.7 um is still caught, with the model at 49.2 MHz against the circuit's 48.1 MHz at ss_hot (`signoff sim signoff/alap.toml model --corner ss_hot` on a patched copy, 23:23 UTC).

## Thin-oxide PMOS PCell draws its gates twice

The first drawing of alap_lshift stopped in the row module, which takes each transistor's contact columns and gates from its PCell, with "the sg13_lv_pmos PCell drew 2 contact columns and 2 gates for 1 fingers" (`klayout -zz -r layout/alap_lshift.py`, 2026-12-26 01:00 UTC). The kit's pmos PCell draws every gate and every source and drain strip twice, one on top of the other; nmos, nmosHV and pmosHV draw each once. The module now counts distinct gates, and the shifter drew, passed DRC and matched its schematic.

## Shifter row too short for its tracks

The first floorplan ran every net of the five shifters on TopMetal2 tracks through the shifters' own trunks, which span 17.5 um, room for four tracks at the 4 um pitch of TopMetal2. The row needs twelve where it ends: nine outputs (the fifth shifter's OUTB is unused) and VDD, VSS and VDD_CORE. The shifters' pins now also rise on TopMetal1 bars from a TopVia1 at the top of their trunks to tracks above the row, and the row module keeps the trunks of a block's ports 3.6 um apart on request (a bar of 1.9 um and its space of 1.64 um), which the shifter asks for. Only the supplies land in the row itself, and the shifter still matches its schematic (`signoff extract signoff/alap_lshift.toml alap_lshift`, 2026-12-26 01:17 UTC).

## Strap on the feedback path

In alap_ana the diamond's OUT track and the feedback network's FBOUT track are joined by a TopMetal1 strap with one TopVia2 cut at each end. With the pad labelled on the diamond's track, the strap sat in series with Rf alone: the wiring from OUT to VREF measured 85.98 ohm against 83.70 ohm from FBOUT to VREF on alap_macro, 2.28 ohm more on Rf's side, or 0.11% of gain (`python layout/rules.py build/layout/alap_ana.gds --cell alap_ana --only chains --chain whole OUT VREF`, 01:19 UTC). alap_ana's OUT is now labelled where the feedback network's track ends, so the strap lies inside the loop, and both measure 83.70 ohm.

## Chain measurement on the macro

`layout/rules.py --chain` meshed every conductor of the cell and stopped on the macro with "cell dev needs more than 2000000 mesh cells" (a trial macro of four blocks, 01:08 UTC). It now meshes only the conductors, cuts and resistor bodies that the chain's pins reach, and reads pin labels from the top cell alone, since each placed block keeps its own port labels (the feedback network's VREF would be labelled twice). On the feedback network alone the figures are unchanged, 33.457 and 33.458 ohm.

## Model bench on the extracted macro

With alap_macro extracted the model bench stopped twice at tt. The block deck loaded OUT with a copy of alap_fbnet, which the netlist no longer defines, since the macro's extraction is flat ("unknown subckt: xdut.xload ... alap_fbnet", `signoff sim signoff/alap.toml model --corner tt`, 01:52 UTC). The copy that loads OUT is now the network's schematic under a name of its own, and the network whose admittances the model reads is the macro's own, reached at its open pins FBOUT, FBX and VREF with every other pin grounded, so its drawn wiring comes with it. Before that, on the schematic of the new levels, the noise deck's operating point failed ("Transient op failed, timestep too small", 01:09 UTC) because the net that the cut at FBX made started at 0 V. The noise deck now carries that net into its operating point at X's voltage, as the stability and zres decks do, and the model's error is 2.9% at tt with the macro extracted (01:54 UTC).

## Noise groups lost in the extraction

The model's noise groups picked the selector's and the feedback network's sources by instance path (xdut.xinsel, xdut.xfb), which a flat extraction numbers away, so every source of the macro would have counted as the follower's. The groups are now taken from each device's model and nets, which the extraction keeps: every rsil resistor is the feedback network, and the selector is every device whose channel or body reaches PROBE or Y or that sits on the selector's own nets. The bench stops if either group comes out empty. At tt the selector's noise is 1.11 nV/rtHz and the input noise 10.32 nV/rtHz with the macro extracted, as with the drawn blocks before the macro (01:10 and 01:54 UTC).
