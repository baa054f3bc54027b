# Corner crossings

The locked corners of the sign-off run put process, supply, temperature and passives at the ends that each row needs. The specification's ranges also allow the combinations in between: slow devices when cold, fast devices when hot at the low supply, and passives at the opposite end from the transistors. Before the corners count as closed, each block's shortest bench is run once at each of these crossings, on the schematic with estimated wire loads. These runs are make targets outside CI.

## Corners

The crossings are defined in sweeps/crossings.toml, a configuration of kind models with its own corners, copies of the sign-off benches and no rows. VDD_CORE goes to the same end of its range as VDD, as in the locked corners. The tt corner is run beside the crossings for comparison, and ss_cold is the same as the locked corner of that name. The configuration also holds a copy of the locked corner ss_cold_lowr for the supply-path runs below.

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
| ac | whole buffer, bandwidth | bw_mhz, peaking_db | bandwidth, peaking |
| psrr | whole buffer, supply rejection | psrr_db | supply_rejection |

The rows gain_error, transfer, test_mode, active_current, powerdown_current, bandwidth and supply_rejection are the specification's, with the limits of the locked limits file. The rows core_loss_current, zres_ratio and peaking are the project's own, in signoff/alap.toml. The wake bench is left out because it runs the controller for minutes.

## Command

```
make crossings
```

This runs `signoff sim sweeps/crossings.toml dc testmode supply coreloss zres ac psrr --corner tt,ss_cold,ff_hot_lowv,ss_lowr_lowv,ff_highr_hot -j 2 --out build/crossings` and then writes the table below to build/crossings/table.md with benches/run_table.py. The script reads each limit from signoff/alap.toml and the file it includes, and marks a figure beyond it with "(missed)". The active current row is held at tt only. The target fails when a run gives no figure, and it also returns the simulation's own status. A run takes about 2 minutes on two cores.

The benches in sweeps/crossings.toml are copies of those in signoff/alap.toml and must be kept equal to them. The configuration has no rows and no Liberty, so `signoff run` on it fails by design. It serves `signoff sim` only.

## Results

Run on 2026-12-25 from 08:21 to 08:24 UTC, on the schematic with estimated wire loads. No layout was extracted.

| Blocks | Figure | Row and limit | tt | ss_cold | ff_hot_lowv | ss_lowr_lowv | ff_highr_hot |
|---|---|---|---|---|---|---|---|
| signal path | dc.out_lo (V) | none | 1.25 | 1.25 | 1.25 | 1.249 | 1.25 |
| signal path | dc.out_mid (V) | none | 1.549 | 1.549 | 1.549 | 1.549 | 1.549 |
| signal path | dc.out_hi (V) | none | 1.849 | 1.849 | 1.849 | 1.849 | 1.849 |
| signal path | dc.gain_error_pct (%) | gain_error, at most 1.5 | 0.099 | 0.0985 | 0.09033 | 0.1298 | 0.068 |
| signal path | dc.transfer_error_pct (%) | transfer, at most 2 | 0.05884 | 0.05645 | 0.05417 | 0.0762 | 0.04121 |
| input selector, divider | testmode.test_error_pct (%) | test_mode, at most 2 | 0.02073 | 0.01933 | 0.05625 | 0.01701 | 0.03631 |
| bias block | supply.active_ma (mA) | active_current, at most 4.5 (at tt only) | 3.342 | 3.221 | 3.36 | 3.32 | 3.358 |
| bias block, power-down | supply.pd_ua (uA) | powerdown_current, at most 2 | 0.002056 | 0.0003536 | 0.02548 | 0.0004076 | 0.02882 |
| level shifters | coreloss.supply_before_ma (mA) | none | 3.391 | 3.27 | 3.41 | 3.369 | 3.407 |
| level shifters | coreloss.coreloss_ua (uA) | core_loss_current, at most 2 | 0.0004574 | 0.0001963 | 0.02648 | 0.0001675 | 0.03043 |
| regulated cascodes | zres.zres_mohm (Mohm) | none | 596.1 | 742.4 | 293.9 | 556.5 | 492.7 |
| regulated cascodes | zres.zres_ratio | zres_ratio, at least 100 | 629.7 | 731.2 | 384.3 | 574.5 | 548.7 |
| whole buffer | ac.bw_mhz (MHz) | bandwidth, at least 120 | 158.9 | 160.3 | 140.9 | 155 | 142.9 |
| whole buffer | ac.peaking_db (dB) | peaking, at most 1 | 0.01747 | 0 | 0.247 | 0 | 0.5818 |
| whole buffer | psrr.psrr_db (dB) | supply_rejection, at least 40 | 43.66 | 44.05 | 42.02 | 41.24 | 50.32 |

Every block works at every crossing, and no figure misses its row. The closest is supply rejection at ss_lowr_lowv, 41.2 dB against 40 dB. The lowest bandwidth is 140.9 MHz at ff_hot_lowv, and the Z resistance there is 294 Mohm, about half of that at tt. A peaking of 0 dB means that the response never rose above its low-frequency gain.

An earlier run of the same command at 07:59 UTC, on the circuit as it stood before later changes to alap_bias and alap_core, missed the peaking row at two crossings (1.16 dB at ff_hot_lowv and 1.69 dB at ff_highr_hot, with peaks near 94 and 78 MHz), and its zres run at tt stopped with "Transient op failed, timestep too small" in the run with the cascode gates held. Neither happens on the circuit recorded above.

The loop margins at the crossings are not part of this target. They can be run with `signoff sim sweeps/crossings.toml stability --corner ss_cold,ff_hot_lowv,ss_lowr_lowv,ff_highr_hot -j 2 --out build/crossings_stability`, which was not run on the circuit recorded above.

## Supply rejection by path

The supply rejection at 1 MHz is 43.7 dB at tt and 41.5 dB at ss_cold_lowr. To find which block sets it, benches/psrr_paths.py gives each block of alap_ana on VDD (xcore, xdia, xbias, xinsel and the level shifters xls1 to xls5) its own VDD net, fed from the fixture's VDD through a 0 V source. The feedback network xfb has no VDD. AC is then put on one block's source at a time with the others quiet, then on all of them together, then on the fixture's VDD as the psrr bench does. Each figure is the rejection from that source to the pad, psrr_INSTANCE_db. The figure psrr_quiet_INSTANCE_db is the rejection with that block's supply clean and every other one carrying the ripple, found from the others by superposition. The bench fails if the paths do not add up to the total, or if the total differs from the fixture's injection by more than 0.5 dB, since either means that a supply connection was missed. The three blocks inside alap_core are not split, because the follower and the PMOS current follower form the GP mirror, and a supply split between a mirror's halves gives a ripple that no real supply makes.

```
make psrr-paths
```

This runs `signoff sim sweeps/crossings.toml psrr_paths psrr --corner tt,ss_cold_lowr -j 2 --out build/psrr_paths` and writes the table of both benches to build/psrr_paths/table.md. The run below was made on 2026-12-25 from 08:23 to 08:25 UTC, on the same schematic as the crossings above.

| Block | Driven alone, tt (dB) | Quiet, tt (dB) | Driven alone, ss_cold_lowr (dB) | Quiet, ss_cold_lowr (dB) |
|---|---|---|---|---|
| xcore | 34.23 | 31.91 | 34.55 | 31.57 |
| xdia | 49.26 | 49.89 | 51.71 | 44.58 |
| xbias | 33.01 | 35.55 | 32.35 | 35.52 |
| xinsel | 111.4 | 43.66 | 111.4 | 41.49 |
| xls1 | 112.8 | 43.65 | 111.0 | 41.48 |
| xls2 | 110.2 | 43.66 | 110.8 | 41.49 |
| xls3 | 78.53 | 43.81 | 79.13 | 41.60 |
| xls4 | 122.6 | 43.66 | 123.4 | 41.49 |
| xls5 | 315.6 | 43.66 | 370.0 | 41.49 |
| all together | 43.66 | | 41.49 | |
| fixture VDD | 43.66 | | 41.49 | |
| psrr bench | 43.66 | | 41.49 | |

The bias block and the core are the two strong paths, at 33.0 and 34.2 dB alone at tt (22.4 and 19.4 mV/V). They are 182 deg apart, so they largely cancel, and together they leave 3.1 mV/V (50.2 dB). The diamond's own path is 3.4 mV/V (49.3 dB) and nearly in phase with that residue, so the two add to 6.6 mV/V (43.7 dB). At ss_cold_lowr the residue of the bias block and the core grows to 5.8 mV/V (44.8 dB) while the diamond falls to 2.6 mV/V (51.7 dB), and the total is 8.4 mV/V (41.5 dB).

The rejection at 1 MHz is therefore set by how closely the core's supply sensitivity is cancelled by that of the bias lines. At ss_cold_lowr that residue alone would give 44.6 dB, and the diamond costs a further 3.1 dB. At tt the residue and the diamond are equal, and a clean diamond supply would raise the rejection by 6.2 dB. A clean supply for the core alone or for the bias block alone would make the rejection worse (31.9 and 35.5 dB at tt), because it would remove the cancellation. The selector and the level shifters do not matter: the largest of them, the probe-select shifter xls3, is 78.5 dB alone and moves the total by 0.16 dB.
