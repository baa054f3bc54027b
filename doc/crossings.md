# Corner crossings

The locked corners of the sign-off run put process, supply, temperature and passives at the ends that each row needs. The specification's ranges also allow the combinations in between: slow devices when cold, fast devices when hot at the low supply, and passives at the opposite end from the transistors. Before the corners count as closed, each block's shortest bench is run once at each of these crossings, with the drawn blocks (conveyor core, output follower, feedback network and input selector) extracted and the other blocks as schematics. These runs are make targets outside CI.

## Corners

The crossings are defined in sweeps/crossings.toml, a configuration of kind models with its own corners, copies of the sign-off benches and no rows. VDD_CORE goes to the same end of its range as VDD, as in the locked corners. The tt corner is run beside the crossings for comparison, and ss_cold is the same as the locked corner of that name. The configuration lists the drawn macro, alap_macro, with its layout. The supply-path and line-by-line runs below cut nets inside the macro, so they run on sweeps/blocks.toml, which lists the six drawn blocks with their layouts, the same corners and a copy of the locked corner ss_cold_lowr.

| Corner | Process | VDD (V) | VDD_CORE (V) | Temperature (C) | Passives | Case |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 | typical | comparison |
| ss_cold | ss | 3.15 | 1.08 | -10 | wcs | slow and cold |
| ff_hot_lowv | ff | 3.15 | 1.08 | 110 | bcs | fast and hot at the low supply |
| ss_lowr_lowv | ss | 3.15 | 1.08 | -10 | bcs | slow devices against low passives |
| ff_highr_hot | ff | 3.45 | 1.32 | 110 | wcs | fast devices against high passives |

The ss_lowr_lowv corner is cold and at the low supply, so the least headroom of ss_cold meets the smallest Rf and Cz, and rppd 10% low takes about 45 mV from the sinks under ncas and pcas. The ff_highr_hot corner is hot and at the high supply, where rsil is at its highest (wcs with about +3100 ppm/K) and Cz is largest, so fast devices see the lowest loop crossing.

## Benches

| Bench | Blocks shown working | Figures | Rows that hold them |
|---|---|---|---|
| dc | signal path: follower, current followers, diamond, feedback network | pad at Vin 1.0, 1.15 and 1.3 V, gain_error_pct, transfer_error_pct | gain_error, transfer |
| testmode | input selector, divider | test_error_pct | test_mode |
| supply | bias block, power-down | active_ma, pd_ua | active_current (tt only), powerdown_current |
| coreloss | level shifters | supply_before_ma, coreloss_ua | core_loss_current |
| zres | regulated cascodes | zres_mohm, zres_ratio | zres_ratio |
| ac | whole buffer, bandwidth | bw_mhz, bw_flat_mhz, peaking_db | bandwidth, flat_bandwidth (tt only), peaking |
| psrr | whole buffer, supply rejection | psrr_db, psrr_10mhz_db, psrr_100mhz_db | supply_rejection, supply_rejection_10mhz and supply_rejection_100mhz (tt only) |
| stability | current-feedback, follower and booster loops | cfa_pm_deg, follower_pm_deg, rgc_pm_deg | cfa_phase_margin, follower_phase_margin, rgc_phase_margin |

The rows gain_error, transfer, test_mode, active_current, powerdown_current, bandwidth and supply_rejection are the specification's, with the limits of the locked limits file. The rows core_loss_current, zres_ratio, peaking, flat_bandwidth, supply_rejection_10mhz and supply_rejection_100mhz are the project's own, in signoff/alap.toml. The wake bench is left out because it runs the controller for minutes.

## Command

```
make crossings
```

This runs `signoff sim sweeps/crossings.toml dc testmode supply coreloss zres ac psrr stability --corner tt,ss_cold,ff_hot_lowv,ss_lowr_lowv,ff_highr_hot -j 2 --out build/crossings` and then writes the table below to build/crossings/table.md with benches/run_table.py. The script reads each limit from signoff/alap.toml and the file it includes, and marks a figure beyond it with "(missed)". The active current row is held at tt only. The target fails when a run gives no figure, and it also returns the simulation's own status. A run takes about 20 minutes on two cores, most of it in the stability bench.

The benches in sweeps/crossings.toml are copies of those in signoff/alap.toml and must be kept equal to them. The configuration has no rows and no Liberty, so `signoff run` on it fails by design. It serves `signoff sim` only.

## Results

Run on 2026-12-26 from 01:53 to 02:13 UTC with `make crossings`, on the drawn analog macro: alap_macro is simulated from its extracted layout, every block and the wiring between them included.

| Blocks | Figure | Row and limit | tt | ss_cold | ff_hot_lowv | ss_lowr_lowv | ff_highr_hot |
|---|---|---|---|---|---|---|---|
| signal path | dc.out_lo (V) | none | 1.25 | 1.25 | 1.25 | 1.249 | 1.25 |
| signal path | dc.out_mid (V) | none | 1.549 | 1.549 | 1.549 | 1.549 | 1.549 |
| signal path | dc.out_hi (V) | none | 1.849 | 1.849 | 1.849 | 1.849 | 1.849 |
| signal path | dc.gain_error_pct (%) | gain_error, at most 1.5 | 0.09983 | 0.099 | 0.092 | 0.1305 | 0.06983 |
| signal path | dc.transfer_error_pct (%) | transfer, at most 2 | 0.05742 | 0.05713 | 0.05007 | 0.07545 | 0.03872 |
| input selector, divider | testmode.test_error_pct (%) | test_mode, at most 2 | 0.02245 | 0.01859 | 0.06191 | 0.01814 | 0.03931 |
| bias block | supply.active_ma (mA) | active_current, at most 4.5 (at tt only) | 3.305 | 3.207 | 3.332 | 3.293 | 3.324 |
| bias block, power-down | supply.pd_ua (uA) | powerdown_current, at most 2 | 0.002437 | 0.00136 | 0.02483 | 0.001319 | 0.02688 |
| level shifters | coreloss.supply_before_ma (mA) | none | 3.354 | 3.256 | 3.381 | 3.342 | 3.373 |
| level shifters | coreloss.coreloss_ua (uA) | core_loss_current, at most 2 | 0.001597 | 0.001371 | 0.02385 | 0.001357 | 0.0251 |
| regulated cascodes | zres.zres_mohm (Mohm) | none | 838.8 | 901.4 | 554 | 720.6 | 816.2 |
| regulated cascodes | zres.zres_ratio | zres_ratio, at least 100 | 640.6 | 707.9 | 467.8 | 573 | 599.3 |
| whole buffer | ac.bw_mhz (MHz) | bandwidth, at least 120 | 224.8 | 234.1 | 187.3 | 235 | 188.2 |
| whole buffer | ac.bw_flat_mhz (MHz) | flat_bandwidth, at least 50 (at tt only) | 65.37 | 27.2 | 143.5 | 169.1 | 32.77 |
| whole buffer | ac.peaking_db (dB) | peaking, at most 1 | 0.002647 | 0 | 0.9001 | 0.3625 | 0 |
| whole buffer | psrr.psrr_db (dB) | supply_rejection, at least 40 | 67.25 | 66.43 | 66.72 | 66.98 | 66.76 |
| whole buffer | psrr.psrr_10mhz_db (dB) | supply_rejection_10mhz, at least 40 (at tt only) | 45.22 | 44.65 | 44.33 | 44.18 | 46.28 |
| whole buffer | psrr.psrr_100mhz_db (dB) | supply_rejection_100mhz, at least 20 (at tt only) | 21.6 | 22.32 | 18.5 | 21.25 | 19.64 |
| current-feedback loop | stability.cfa_pm_deg (deg) | cfa_phase_margin, at least 45 | 63.96 | 70.79 | 54.04 | 54.19 | 71.68 |
| Y-to-X follower loop | stability.follower_pm_deg (deg) | follower_phase_margin, at least 45 | 58.49 | 63.04 | 50.4 | 54.71 | 58.63 |
| booster loops | stability.rgc_pm_deg (deg) | rgc_phase_margin, at least 45 | 66.96 | 67.08 | 67.13 | 67.11 | 67.07 |

Every block works at every crossing, and no figure misses a row that holds it there. The rows marked at tt only are the project's aims, and the crossings print them for comparison. The closest to its limit is again the peaking at ff_hot_lowv, 0.90 dB against the project's 1 dB, where the follower's margin is also lowest (50.4 deg) and the current-feedback margin is 54.0 deg. Fast devices hot at the low supply have the least damped follower, as the flatness note explains. The 0.1 dB bandwidth is 27 to 33 MHz at the two crossings with high passives (ss_cold and ff_highr_hot), where the larger Rf and Cz let the response droop before it rolls off. At the two with low passives the gain falls 0.1 dB below its low-frequency value at 144 to 169 MHz only after it rises by more than 0.1 dB, so it does not stay within 0.1 dB up to those frequencies. The lowest bandwidth is 187.3 MHz at ff_hot_lowv. The booster loops keep 67.0 deg or more, 15 deg more than with the blocks drawn alone. The macro's tracks add capacitance at each booster pair (79 to 103 fF for each pair in alap_ana's extraction, where alap_core's own extraction gives 51 to 58 fF, both from the clean-clone run of 4a413d2, 2026-12-26, 03:53 UTC), which most likely slows each booster's output, the node that sets its loop's crossing.

The same command with the four signal-path blocks extracted and the bias block and the level shifters as schematics with estimated wire loads (2026-12-25, 23:06 to 23:26 UTC) gave 53.4 deg for the current-feedback loop and 50.8 deg for the follower at ff_hot_lowv, 0.91 dB of peaking there, and 52.1 deg for the weakest booster loop (ss_lowr_lowv). The wiring between the blocks and the drawn bias block and shifters cost 7 to 14 MHz of bandwidth at the crossings and 1.4 to 1.9 dB of rejection at 1 MHz. An earlier run without the stability bench, at 17:27 UTC on the circuit before the flatness repair, gave 50.8 dB of rejection at 1 MHz at ss_lowr_lowv and 0.22 dB of peaking at ff_hot_lowv, and one at 09:50 UTC, before the saturation and supply repairs, gave 41.7 dB and 0.94 dB of peaking at ff_highr_hot.

## Supply rejection

Until the flatness repair the supply rejection at 1 MHz was set by the follower's Miller capacitor from GP to X (XCCP). MP_X and its copy keep their current only while GP moves with VDD, and X stays with the input, so the whole ripple stood across XCCP. Its current had to come from the first stage through the follower loop, and what the loop left reached the pad, so the rejection fell by 20 dB per decade above 1 MHz. XCCP first went from 2.4 to 0.6 pF and then, with the flatness repair, away, and the follower's only Miller capacitor is XCCN, from GN to X. The bias lines are no part of the residue: every line's own term lies at least 11 dB below it at 1 MHz.

### Line by line

benches/psrr_lines.py cuts each bias line (NBIAS, PBIAS, NCAS, PCAS, VRN, VRP) and each level shifter's output at its driver. An inductor of 1 TH keeps the line's operating point, and a source through 1 F sets its AC voltage against its own rail: VSS for NBIAS, NCAS, VRN and the controls that are low in probing, VDD for PBIAS, PCAS, VRP and the controls that are high. For each line, the sensitivity is the pad's ripple per volt on that source alone, with VDD quiet, and the ripple is what the line carries against its rail in the uncut circuit with 1 V on VDD. Their product is the line's term. The direct term is the pad's ripple with 1 V on VDD and every line held by its source at zero, so that a VDD-referenced line moves exactly with VDD. The circuit is linear in AC, so the direct term and the lines' terms add up to the uncut circuit's ripple, and the bench fails if they differ by more than 0.1%.

```
make psrr-lines
```

This runs `signoff sim sweeps/blocks.toml psrr_lines psrr --corner tt,ss_cold_lowr,ss_lowr_lowv -j 2 --out build/psrr_lines` and writes the table of both benches to build/psrr_lines/table.md. Each term is printed as psrr_LINE_db, the rejection that it alone would give, with its phase as term_LINE_deg.

The table gives the terms at 1 MHz at tt and at ss_lowr_lowv, the worst corner, as the rejection that each would give alone. The circuit before the supply repair (XCCP and XCCN of 2.4 pF) was run from 15:35 to 15:37 UTC and the circuit after it (XCCP 0.6 pF, XCCN 4.2 pF) from 16:26 to 16:28 UTC, both on 2026-12-25 with every block as a schematic (`--schematic`), because the drawn core did not yet follow the new sizes.

| Term | Ripple on the line (V/V) | Before, tt (dB) | After, tt (dB) | Before, ss_lowr_lowv (dB) | After, ss_lowr_lowv (dB) |
|---|---|---|---|---|---|
| direct, every line held | | 43.9 | 53.3 | 41.5 | 51.3 |
| PBIAS against VDD | 0.015 | 71.5 | 84.2 | 71.2 | 79.3 |
| VRN | 0.15 | 75.7 | 80.0 | 75.6 | 79.5 |
| VRP against VDD | 0.15 | 81.1 | 83.3 | 81.3 | 83.2 |
| NCAS | 0.04 to 0.05 | 93.9 | 114.3 | 90.6 | 108.0 |
| NBIAS | 0.0007 | 96.0 | 114.4 | 97.3 | 121.8 |
| PCAS against VDD | 0.03 to 0.04 | 96.8 | 105.9 | 100.1 | 106.9 |
| SEL_PROBE against VDD | 0.001 | 138.0 | 138.0 | 136.3 | 136.3 |
| every other control line | | above 200 | above 200 | above 200 | above 200 |
| whole circuit | | 44.4 | 53.2 | 41.8 | 51.1 |

Before the change the direct term alone gave 43.9 dB at tt, at a phase of +89 deg, and the largest line term, PBIAS, lay 28 dB below it. In the same run, with the lines held, 1.2 pF on GP and 3.6 pF on GN raised the direct term to 49.3 dB, and all 4.8 pF on GN to 66.8 dB. VRN carries 0.147 V per volt of ripple, as its divider sets, but the X-side and copy boosters both regulate to it, so its sensitivity is only about 1 mV per volt.

With the flatness repair and the drawn blocks extracted, the same target (`make psrr-lines`, 2026-12-25, 23:26 to 23:35 UTC) gives the terms below at 1 MHz. The direct term is still the largest, now 68 dB, and VRN, which carries 0.149 V per volt of ripple, comes 11 to 12 dB below it.

| Term | tt (dB) | ss_cold_lowr (dB) | ss_lowr_lowv (dB) |
|---|---|---|---|
| direct, every line held | 68.1 | 68.9 | 68.1 |
| VRN | 79.9 | 80.2 | 79.5 |
| VRP against VDD | 84.3 | 85.1 | 83.9 |
| PBIAS against VDD | 89.7 | 86.2 | 85.3 |
| NCAS | 100.9 | 101.3 | 99.7 |
| NBIAS | 108.0 | 109.7 | 109.1 |
| PCAS against VDD | 109.7 | 111.8 | 110.8 |
| SEL_PROBE against VDD | 138.2 | 137.0 | 136.5 |
| whole circuit | 68.8 | 69.2 | 68.3 |

### Every corner

The psrr bench prints the rejection at 1, 10 and 100 MHz. With the drawn macro extracted, the locked corners come from the sign-off run named in the README (2026-12-26, 02:26 UTC) and the crossings from `make crossings` (01:53 to 02:13 UTC).

| Corner | 1 MHz (dB) | 10 MHz (dB) | 100 MHz (dB) |
|---|---|---|---|
| tt | 67.3 | 45.2 | 21.6 |
| ss_cold | 66.4 | 44.7 | 22.3 |
| ss_hot | 65.5 | 44.2 | 18.5 |
| ss_cold_lowr | 67.8 | 44.8 | 21.8 |
| ff_hot | 67.2 | 44.9 | 19.2 |
| ff_hot_lowv | 66.7 | 44.3 | 18.5 |
| ss_lowr_lowv | 67.0 | 44.2 | 21.3 |
| ff_highr_hot | 66.8 | 46.3 | 19.6 |

The rejection at 1 MHz is at least 65.5 dB at every locked corner and crossing, against the specification's 40 dB and the project's aim of 50 dB, and at least 44.2 dB at 10 MHz. At 100 MHz the project aims at 20 dB at tt, and ss_hot, ff_hot, ff_hot_lowv and ff_highr_hot fall 0.4 to 1.5 dB short of that figure. With the four signal-path blocks extracted and the bias block and shifters as schematics (2026-12-25, 23:06 to 23:49 UTC) the same bench gave 67.3 to 69.2 dB at 1 MHz, 45.7 to 49.0 dB at 10 MHz and 19.6 to 23.1 dB at 100 MHz; before the flatness repair 51.1 to 58.6 dB, 30.6 to 38.5 dB and 13.3 to 16.3 dB on the schematic (16:13 to 16:28 UTC).

### By block

The split by block came first, when the rejection at 1 MHz was 43.7 dB at tt and 41.5 dB at ss_cold_lowr. benches/psrr_paths.py gives each block of alap_ana on VDD (xcore, xdia, xbias, xinsel and the level shifters xls1 to xls5) its own VDD net, fed from the fixture's VDD through a 0 V source. The feedback network xfb has no VDD. AC is then put on one block's source at a time with the others quiet, then on all of them together, then on the fixture's VDD as the psrr bench does. Each figure is the rejection from that source to the pad, psrr_INSTANCE_db. The figure psrr_quiet_INSTANCE_db is the rejection with that block's supply clean and every other one carrying the ripple, found from the others by superposition. The bench fails if the paths do not add up to the total, or if the total differs from the fixture's injection by more than 0.5 dB, since either means that a supply connection was missed. The three blocks inside alap_core are not split, because the follower and the PMOS current follower form the GP mirror, and a supply split between a mirror's halves gives a ripple that no real supply makes.

```
make psrr-paths
```

This runs `signoff sim sweeps/blocks.toml psrr_paths psrr --corner tt,ss_cold_lowr -j 2 --out build/psrr_paths` and writes the table of both benches to build/psrr_paths/table.md. The run below was made on 2026-12-25 from 09:56 to 09:58 UTC, on the circuit before the saturation and supply repairs, with the core extracted, and was not repeated after them.

| Block | Driven alone, tt (dB) | Quiet, tt (dB) | Driven alone, ss_cold_lowr (dB) | Quiet, ss_cold_lowr (dB) |
|---|---|---|---|---|
| xcore | 37.21 | 34.73 | 39.22 | 34.83 |
| xdia | 49.21 | 51.39 | 51.83 | 45.26 |
| xbias | 36.08 | 38.40 | 36.03 | 40.84 |
| xinsel | 111.4 | 44.24 | 111.4 | 41.96 |
| xls1 | 103.2 | 44.25 | 105.9 | 41.96 |
| xls2 | 112.4 | 44.24 | 115.9 | 41.96 |
| xls3 | 78.53 | 44.41 | 79.13 | 42.08 |
| xls4 | 122.6 | 44.24 | 123.4 | 41.96 |
| xls5 | 315.6 | 44.24 | 370.0 | 41.96 |
| all together | 44.24 | | 41.96 | |
| fixture VDD | 44.24 | | 41.96 | |
| psrr bench | 44.24 | | 41.96 | |

The bias block and the core are the two strong paths, at 36.1 and 37.2 dB alone at tt, and they largely cancel each other, because PBIAS, PCAS and VRP are meant to follow the core's VDD. A split by block therefore shows how closely the lines follow the core's supply, not what sets the residue, and the line-by-line run above was needed to find it. The table above is from the circuit before the change of the Miller capacitors.

## Supply rejection against the current-feedback margin

Above 1 MHz the rejection was set by XCCP, the Miller capacitor from GP to X, whose ripple current reaches the pad as about that current times Rf (failure notes, Supply rejection above 1 MHz). The same capacitor gave GP's half of the follower a direct path, and with it the current-feedback loop some of its margin. The table gives the trade on the schematic with XCCN at 3.0 pF, Cz at 0.8 pF and Rz at 800 ohm, the rejection at tt from the psrr bench and the margin at ff_hot from the stability bench, run as scratch copies of the sign-off decks with XCCP changed (21:16 to 21:52 UTC).

| XCCP (pF) | 1 MHz (dB) | 10 MHz (dB) | 100 MHz (dB) | Current-feedback margin at ff_hot (deg) |
|---|---|---|---|---|
| 0 | 68.1 | 45.7 | 22.3 | 48.3 |
| 0.2 | 60.4 | 39.6 | 18.6 | 49.6 |
| 0.6 | 53.6 | 33.5 | 14.8 | 52.2 |

The first 0.2 pF on GP buys 1.3 deg and costs 6 to 8 dB at 1 and 10 MHz and 4 dB at 100 MHz, so the aim of 40 dB at 10 MHz leaves room for less than 0.2 pF. XCCP is therefore gone, and the margin is won back elsewhere, by a larger Cz with a smaller Rz, a wider class-AB link and more rest current in the output stage. VRP is also held to VDD by 0.5 pF, because above a few MHz its load to VSS made it carry half the ripple. With the drawn blocks extracted, the final circuit gives 68.8, 47.0 and 22.5 dB at tt, and a current-feedback margin of 54.6 deg at ff_hot and 54.4 deg at ss_cold_lowr, where the circuit with XCCP had 52.4 deg at ff_hot as the open items record it (`signoff sim signoff/alap.toml` with the ac, psrr, stability and other benches at all five corners, 22:36 to 22:55 UTC). The cost lies in the follower, whose margin at ff_hot fell from 68.9 deg on the schematic to 52.0 deg, in 0.77 dB of peaking at ff_hot where there was none, and in 60 uA more supply current at tt.
