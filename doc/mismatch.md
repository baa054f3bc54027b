# Mismatch

The sign-off run holds gain error and test-mode error in 20 fixed-seed mismatch samples at tt. A longer run of 100 samples of the dc and testmode benches, outside CI, gives the spread of the pad itself, which the rows do not print, for the datasheet.

## Command

```
make mismatch
```

This runs `signoff sim signoff/alap.toml dc testmode --corner tt --samples 100 -j 2 --out build/mismatch`, which also judges the gain_error_mismatch and test_mode_mismatch rows on the 100 samples. It then writes the table below to build/mismatch/table.md with benches/run_table.py, which takes mean and sigma over the sample runs. The target fails when a sample run is missing or has no figure, and it also returns the simulation's own status. A run takes about 6.5 minutes on two cores.

## Results

Run on 2026-12-25 from 08:24 to 08:31 UTC at tt, on the schematic with estimated wire loads, with the default seeds of signoff. Sigma is the sample standard deviation, and the nominal column is the run without mismatch.

| Figure | Nominal | Mean | Sigma | Least | Greatest | Samples |
|---|---|---|---|---|---|---|
| pad at Vin 1.0 V, dc.out_lo (V) | 1.2495 | 1.2488 | 0.00641 | 1.2342 | 1.2653 | 100 |
| pad at Vin 1.15 V, dc.out_mid (V) | 1.5492 | 1.5485 | 0.00643 | 1.5338 | 1.565 | 100 |
| pad at Vin 1.3 V, dc.out_hi (V) | 1.8489 | 1.8482 | 0.00645 | 1.8334 | 1.8647 | 100 |
| transfer error, dc.transfer_error_pct (%) | 0.058836 | 0.43548 | 0.285 | 0.028282 | 1.2656 | 100 |
| gain error, dc.gain_error_pct (%) | 0.099 | 0.098753 | 0.0204 | 0.036 | 0.13933 | 100 |
| test-mode error, testmode.test_error_pct (%) | 0.020728 | 0.34083 | 0.222 | 0.00026305 | 1.0403 | 100 |

The pad's sigma is 6.4 mV at all three inputs, so the spread is an offset and not a gain error. The review of the first cut set a target of at most 3 mV for the pad's offset sigma, and that target is not met. Every sample meets the transfer limit of 2% (worst 1.27%), the gain-error limit of 1.5% (worst 0.14%) and the test-mode limit of 2% (worst 1.04%). A Gaussian estimate from the mean and sigma at Vin 1.0 V, where 2% is 25 mV, puts about 0.012% of parts outside the transfer limit.
