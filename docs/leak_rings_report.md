<!-- Written by `obtra -j 6 rings --kind cells,leak` at commit 5eec43f (this machine, 8 cores, ngspice-45): out/rings/leak_rings.md. -->

## Leakage ring (the temperature-monitor paper by Kishimoto, Ishihara and Onodera, section 3, Fig. 7(a) and Table 1), tt corner

Built from sky130_fd_pr devices (templates/nleak_ring.sp): an enable NAND, then 5 delay stages, each a stacked pfet_01v8_hvt pull-up (0.42 um / 0.15 um), an nfet_01v8 switch over a pull-down nfet_01v8 (5.04 um / 0.15 um), then an inverter; buffered output (two inverters, 5 fF). "N_leak": the pull-down's gate on ground (Vgs = 0); "Standard": the same gate on the stage input (a stacked inverter). The nfet is 12x the pfet width, not the paper's 3x: at 3x the pull-up's own Vgs = 0 current (GIDL, junction) held yb at 0.53 V at 1.95 V and f fell 23 % from 1.2 to 1.95 V (measured).

Transient: Gear, chgtol and abstol 1e-18, gmin 1e-18, maximum step period/200 (period found by a coarse first run), 8 cycles after 2; every point must swing full rail on the buffer and keep its period (first vs second half within 0.5 %).

Numerical check at the calibration points: half the step moves f by -0.007 % (20 C) and -0.002 % (80 C); gmin 1e-20 moves it by -0.001 % and -0.003 %.

Model: f = (I/V)^m / (2 N K), I the subthreshold law of the pull-down nfet (this project's fit) at Vgs = 0, Vds = V/2, Vsb = 0; N = 5. With m = 1 this is d = K V / I (k1 C = K); m takes up the error of the law's temperature slope at Vgs = 0 (with m = 1 the error reached 30 %, measured). Calibrated at 20 C 1.8 V and 80 C 1.8 V: K = 2.198e-15 (SI), m = 0.9895.

| set | points | median | worst | worst at |
|---|---|---|---|---|
| held-out, 10..100 C x 1.2..1.95 V | 20 | 6.85 % | -20.1 % | 64.5 C, 1.229 V |
| 1.8 V sweep, 10..100 C every 5 C | 17 | 0.26 % | -1.2 % | 10 C, 1.8 V |

Served domain (`predict ring --leak` answers inside it only): 10..100 C x 1.692..1.897 V, 5 stages: the widest supply interval around 1.8 V in which every held-out point and the 1.8 V sweep pass 5 %. Left out: the rest of 1.2..1.95 V (held-out worst -20.1 % at 64.5 C, 1.229 V).

| T (C) | f sim (Hz) | f model (Hz) | error | leakage, enable off (nA) | oscillating current (uA) |
|---|---|---|---|---|---|
| -40 (outside 10..100) | 0.7505 | 0.2011 | -73.2 % | 12.882 | 0.607 |
| -35 (outside 10..100) | 0.8921 | 0.344 | -61.4 % | 13.151 | 0.720 |
| -30 (outside 10..100) | 1.121 | 0.5761 | -48.6 % | 12.138 | 0.850 |
| -25 (outside 10..100) | 1.482 | 0.9452 | -36.2 % | 10.034 | 0.995 |
| -20 (outside 10..100) | 2.045 | 1.521 | -25.6 % | 7.420 | 1.150 |
| -15 (outside 10..100) | 2.908 | 2.404 | -17.3 % | 4.965 | 1.311 |
| -10 (outside 10..100) | 4.209 | 3.736 | -11.2 % | 3.069 | 1.476 |
| -5 (outside 10..100) | 6.145 | 5.712 | -7.0 % | 1.791 | 1.644 |
| 0 (outside 10..100) | 8.98 | 8.601 | -4.2 % | 1.009 | 1.816 |
| 5 (outside 10..100) | 13.08 | 12.77 | -2.4 % | 0.559 | 1.991 |
| 10 | 18.92 | 18.69 | -1.2 % | 0.309 | 2.172 |
| 15 | 27.13 | 27.01 | -0.5 % | 0.172 | 2.358 |
| 20 | 38.56 | 38.56 | -0.0 % | 0.098 | 2.549 |
| 25 | 54.26 | 54.4 | +0.3 % | 0.058 | 2.747 |
| 30 | 75.61 | 75.9 | +0.4 % | 0.036 | 2.950 |
| 35 | 104.3 | 104.8 | +0.4 % | 0.025 | 3.159 |
| 40 | 142.6 | 143.2 | +0.4 % | 0.018 | 3.373 |
| 45 | 193.1 | 193.8 | +0.4 % | 0.016 | 3.594 |
| 50 | 259.1 | 260 | +0.3 % | 0.015 | 3.820 |
| 55 | 344.6 | 345.6 | +0.3 % | 0.015 | 4.051 |
| 60 | 454.6 | 455.6 | +0.2 % | 0.016 | 4.288 |
| 65 | 595 | 595.9 | +0.2 % | 0.018 | 4.530 |
| 70 | 772.7 | 773.4 | +0.1 % | 0.020 | 4.777 |
| 75 | 996 | 996.4 | +0.0 % | 0.022 | 5.028 |
| 80 | 1275 | 1275 | +0.0 % | 0.025 | 5.284 |
| 85 | 1620 | 1620 | -0.0 % | 0.029 | 5.543 |
| 90 | 2046 | 2045 | -0.0 % | 0.034 | 5.807 |
| 95 | 2566 | 2566 | -0.0 % | 0.041 | 6.074 |
| 100 | 3200 | 3200 | -0.0 % | 0.049 | 6.345 |
| 105 (outside 10..100) | 3967 | 3968 | +0.0 % | 0.060 | 6.619 |
| 110 (outside 10..100) | 4889 | 4894 | +0.1 % | 0.074 | 6.896 |
| 115 (outside 10..100) | 5993 | 6003 | +0.2 % | 0.092 | 7.175 |
| 120 (outside 10..100) | 7308 | 7327 | +0.3 % | 0.115 | 7.457 |
| 125 (outside 10..100) | 8865 | 8899 | +0.4 % | 0.144 | 7.741 |

Supply sensitivity at 25 C over 1.2..1.95 V (least-squares slope of ln f):

| configuration | f at 1.8 V (Hz) | slope (%/V) | change over the range | equivalent (C/V) |
|---|---|---|---|---|
| N_leak | 54.26 | -23.34 | 20.0 % | -3.466 |
| Standard | 3.361e+08 | +190.29 | 331.5 % | +28.258 |

d ln f/dT of N_leak at 25 C: 0.0673 /K (6.73 %/K); C/V = (d ln f/dV) / (d ln f/dT).

Time: 9 s for 72 ring points on 6 workers (0.8 s per point-worker), with the device fits.
