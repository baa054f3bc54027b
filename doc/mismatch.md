# Mismatch

The sign-off run holds gain error and test-mode error in 20 fixed-seed mismatch samples at tt. A longer run of 100 samples of the dc and testmode benches, outside CI, gives the spread of the pad itself, which the rows do not print, for the datasheet.

## Command

```
make mismatch
```

This runs `signoff sim signoff/alap.toml dc testmode --corner tt --samples 100 -j 2 --out build/mismatch`, which also judges the gain_error_mismatch and test_mode_mismatch rows on the 100 samples. It then writes the table below to build/mismatch/table.md with benches/run_table.py, which takes mean and sigma over the sample runs. The target fails when a sample run is missing or has no figure, and it also returns the simulation's own status. A run takes about 20 minutes on two cores while other runs share the machine.

## Results

Run on 2026-12-26 from 01:53 to 02:25 UTC at tt with `make mismatch`, on the drawn analog macro: alap_macro is simulated from its extracted layout, so every block, the bias block and the level shifters included, draws its mismatch unit by unit as drawn. The seeds are signoff's defaults. Sigma is the sample standard deviation, and the nominal column is the run without mismatch.

| Figure | Nominal | Mean | Sigma | Least | Greatest | Samples |
|---|---|---|---|---|---|---|
| pad at Vin 1.0 V, dc.out_lo (V) | 1.2495 | 1.2502 | 0.00438 | 1.2381 | 1.2622 | 100 |
| pad at Vin 1.15 V, dc.out_mid (V) | 1.5492 | 1.5499 | 0.00439 | 1.5378 | 1.5619 | 100 |
| pad at Vin 1.3 V, dc.out_hi (V) | 1.8489 | 1.8496 | 0.00439 | 1.8375 | 1.8616 | 100 |
| transfer error, dc.transfer_error_pct (%) | 0.057419 | 0.28042 | 0.21 | 0.019868 | 0.97691 | 100 |
| gain error, dc.gain_error_pct (%) | 0.099833 | 0.098553 | 0.0192 | 0.0515 | 0.14533 | 100 |
| test-mode error, testmode.test_error_pct (%) | 0.022451 | 0.22863 | 0.178 | 0.018748 | 0.83877 | 100 |

The pad's sigma is 4.4 mV at all three inputs, so the spread is an offset and not a gain error. Every sample meets the transfer limit of 2% (worst 0.98%), the gain-error limit of 1.5% (worst 0.15%) and the test-mode limit of 2% (worst 0.84%).

The same command with the four signal-path blocks extracted and the bias block and the level shifters as schematics gave 3.7 mV (2026-12-25, 23:06 to 23:28 UTC, transfer error at most 0.73%), and 4.0 mV before the flatness repair (17:27 to 17:56 UTC). The macro run differs from that one in the bias block and the shifters, now drawn and drawing their mismatch unit by unit, and in the wiring between the blocks. Its sigma is 0.7 mV larger, which is 2.4 mV added in RSS. Which units carry it was not traced here.

The same 100 samples on the schematics, before the flatness repair (`signoff sim signoff/alap.toml dc testmode --corner tt --samples 100 --schematic`, 16:34 to 16:41 UTC), gave a pad sigma of 6.2 mV, with the transfer error at most 1.62% and the test-mode error at most 1.28%; that run was not repeated on the present circuit. The extracted runs and the schematic runs differ because the extracted netlists hold each drawn unit as a device of its own with its own mismatch draw (the copy of MN_X, for example, as 16 units of 4 um), while the schematic draws once for each multi-finger device, and the kit's mismatch has a part that does not shrink with area. The review of the first cut set an aim of at most 3 mV for the pad's offset sigma, which is not met; the attempts are in the failure notes. The aim is the project row pad_offset_sigma of the sign-off configuration, judged in CI on the dc bench's 20 fixed-seed samples, which give 3.27 mV (2026-12-26, 03:22 UTC), and it stands in the open items. The twenty read 25% below these hundred; a sigma from twenty samples spreads by about 16%, so the two differ by about 1.6 times that spread.
