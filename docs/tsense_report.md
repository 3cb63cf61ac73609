# Temperature estimate from the N_leak ring (5 stages)

ln F = a/T + b (T in kelvin) calibrated at 20 C and 80 C of each corner and supply, then the estimate at every 5 C from 10 to 100 C, against the temperature simulated. Correction (reference paper, section 5): the shape g(1/T) of ln F at tt, 1.8 V (0..110 C every 10 C, cubic in 1/T), ln F = A g + B calibrated at the same two points. At tt 1.8 V the corrected estimate is shown only between the reference points. Reported results, not pass marks.

| corner | V | f at 20 C (Hz) | f at 80 C (Hz) | linear: worst (C) | at | median | corrected: worst (C) | at | median |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 44.99 | 1599 | +0.38 | 100 C | 0.18 | +0.27 | 100 C | 0.12 |
| tt | 1.5 | 40.54 | 1412 | +0.26 | 10 C | 0.12 | +0.08 | 100 C | 0.04 |
| tt | 1.8 | 38.56 | 1275 | +0.20 | 10 C | 0.08 | +0.00 | 15 C | 0.00 |
| tt | 1.95 | 37.7 | 1218 | +0.18 | 10 C | 0.07 | -0.02 | 10 C | 0.01 |
| ss | 1.2 | 20.4 | 819.2 | +0.74 | 10 C | 0.31 | +0.55 | 10 C | 0.22 |
| ss | 1.5 | 17.04 | 680.3 | +0.59 | 10 C | 0.24 | +0.40 | 10 C | 0.16 |
| ss | 1.8 | 15.77 | 609.5 | +0.46 | 10 C | 0.17 | +0.27 | 10 C | 0.09 |
| ss | 1.95 | 15.39 | 583.4 | +0.41 | 10 C | 0.16 | +0.22 | 10 C | 0.08 |
| ff | 1.2 | 137.6 | 3620 | +0.44 | 100 C | 0.26 | +0.33 | 100 C | 0.19 |
| ff | 1.5 | 131.2 | 3263 | +0.33 | 10 C | 0.18 | -0.15 | 45 C | 0.10 |
| ff | 1.8 | 124.5 | 2910 | +0.32 | 10 C | 0.19 | +0.21 | 100 C | 0.12 |
| ff | 1.95 | 121.2 | 2775 | +0.36 | 100 C | 0.20 | +0.26 | 100 C | 0.12 |
| sf | 1.2 | 87.36 | 2726 | +0.29 | 100 C | 0.12 | +0.18 | 100 C | 0.04 |
| sf | 1.5 | 83.52 | 2551 | +0.16 | 100 C | 0.07 | -0.06 | 10 C | 0.01 |
| sf | 1.8 | 83.78 | 2434 | +0.15 | 100 C | 0.07 | -0.09 | 10 C | 0.02 |
| sf | 1.95 | 83.75 | 2387 | +0.15 | 100 C | 0.06 | -0.10 | 10 C | 0.02 |

Time: 30 min for these 308 ring points plus the fs corner on 8 workers, cold (the table was then
rebuilt from the cache in 2 s). **fs was not finished**: its 1.2 V deck ran about 80 s per point
(20x tt) and hit the 1260 s deck time-out; fs is left out of this table.

Plot: tsense_error.png (error vs temperature).
