# Mismatch

The sign-off run holds gain error and test-mode error in 20 fixed-seed mismatch samples at tt. A longer run of 100 samples of the dc and testmode benches, outside CI, gives the spread of the pad itself, which the rows do not print, for the datasheet.

## Command

```
make mismatch
```

This runs `signoff sim signoff/alap.toml dc testmode --corner tt --samples 100 -j 2 --out build/mismatch`, which also judges the gain_error_mismatch and test_mode_mismatch rows on the 100 samples. It then writes the table below to build/mismatch/table.md with benches/run_table.py, which takes mean and sigma over the sample runs. The target fails when a sample run is missing or has no figure, and it also returns the simulation's own status. A run takes about 6.5 minutes on two cores.

## Results

Run on 2026-12-25 from 09:50 to 10:09 UTC at tt with `make mismatch`, with the conveyor core extracted from its layout and the other blocks as schematics, and with the default seeds of signoff. Sigma is the sample standard deviation, and the nominal column is the run without mismatch.

| Figure | Nominal | Mean | Sigma | Least | Greatest | Samples |
|---|---|---|---|---|---|---|
| pad at Vin 1.0 V, dc.out_lo (V) | 1.2497 | 1.2494 | 0.00406 | 1.2377 | 1.2602 | 100 |
| pad at Vin 1.15 V, dc.out_mid (V) | 1.5494 | 1.5491 | 0.00406 | 1.5375 | 1.5599 | 100 |
| pad at Vin 1.3 V, dc.out_hi (V) | 1.8491 | 1.8488 | 0.00406 | 1.8372 | 1.8596 | 100 |
| transfer error, dc.transfer_error_pct (%) | 0.046458 | 0.26861 | 0.188 | 0.019119 | 0.98124 | 100 |
| gain error, dc.gain_error_pct (%) | 0.099167 | 0.09526 | 0.0203 | 0.021667 | 0.1325 | 100 |
| test-mode error, testmode.test_error_pct (%) | 0.03542 | 0.21798 | 0.159 | 0.0015179 | 0.79015 | 100 |

The pad's sigma is 4.1 mV at all three inputs, so the spread is an offset and not a gain error. The review of the first cut set an aim of at most 3 mV for the pad's offset sigma, and that aim is not met (it was 9.3 mV before the repairs); the attempts are in the failure notes. Every sample meets the transfer limit of 2% (worst 0.98%), the gain-error limit of 1.5% (worst 0.13%) and the test-mode limit of 2% (worst 0.79%). A Gaussian estimate at Vin 1.0 V, where 2% is 25 mV, puts the limit 6 sigma from the mean.
