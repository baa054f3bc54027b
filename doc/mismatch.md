# Mismatch

The sign-off run holds gain error and test-mode error in 20 fixed-seed mismatch samples at tt. A longer run of 100 samples of the dc and testmode benches, outside CI, gives the spread of the pad itself, which the rows do not print, for the datasheet.

## Command

```
make mismatch
```

This runs `signoff sim signoff/alap.toml dc testmode --corner tt --samples 100 -j 2 --out build/mismatch`, which also judges the gain_error_mismatch and test_mode_mismatch rows on the 100 samples. It then writes the table below to build/mismatch/table.md with benches/run_table.py, which takes mean and sigma over the sample runs. The target fails when a sample run is missing or has no figure, and it also returns the simulation's own status. A run takes about 20 minutes on two cores while other runs share the machine.

## Results

Run on 2026-12-25 from 23:06 to 23:28 UTC at tt with `make mismatch`, on the circuit with the flattened follower, with the conveyor core, the output follower, the feedback network and the input selector extracted from their layouts and the bias block and the level shifters as schematics, and with the default seeds of signoff. Sigma is the sample standard deviation, and the nominal column is the run without mismatch.

| Figure | Nominal | Mean | Sigma | Least | Greatest | Samples |
|---|---|---|---|---|---|---|
| pad at Vin 1.0 V, dc.out_lo (V) | 1.2495 | 1.2492 | 0.00368 | 1.2409 | 1.2577 | 100 |
| pad at Vin 1.15 V, dc.out_mid (V) | 1.5492 | 1.5489 | 0.00368 | 1.5407 | 1.5574 | 100 |
| pad at Vin 1.3 V, dc.out_hi (V) | 1.8489 | 1.8486 | 0.00369 | 1.8406 | 1.8572 | 100 |
| transfer error, dc.transfer_error_pct (%) | 0.05745 | 0.24961 | 0.168 | 0.023389 | 0.7268 | 100 |
| gain error, dc.gain_error_pct (%) | 0.099833 | 0.09751 | 0.0208 | 0.047333 | 0.1425 | 100 |
| test-mode error, testmode.test_error_pct (%) | 0.022491 | 0.19331 | 0.13 | 0.0043682 | 0.56903 | 100 |

The pad's sigma is 3.7 mV at all three inputs, so the spread is an offset and not a gain error. Every sample meets the transfer limit of 2% (worst 0.73%), the gain-error limit of 1.5% (worst 0.14%) and the test-mode limit of 2% (worst 0.57%). The run before the flatness repair (17:27 to 17:56 UTC) gave 4.0 mV, with the transfer error at most 1.13%.

The same 100 samples on the schematics, before the flatness repair (`signoff sim signoff/alap.toml dc testmode --corner tt --samples 100 --schematic`, 16:34 to 16:41 UTC), gave a pad sigma of 6.2 mV, with the transfer error at most 1.62% and the test-mode error at most 1.28%; that run was not repeated on the present circuit. The two differ because the extracted netlists hold each drawn unit as a device of its own with its own mismatch draw (the copy of MN_X, for example, as 16 units of 4 um), while the schematic draws once for each multi-finger device, and the kit's mismatch has a part that does not shrink with area. The review of the first cut set an aim of at most 3 mV for the pad's offset sigma, which is not met; the attempts are in the failure notes.
