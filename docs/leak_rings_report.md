## Leakage ring (the temperature-monitor paper by Kishimoto, Ishihara and Onodera, section 3, Fig. 7(a) and Table 1), tt corner

Built from sky130_fd_pr devices (templates/nleak_ring.sp): an enable NAND, then 5 delay stages, each a stacked pfet_01v8_hvt pull-up (0.42 um / 0.15 um), an nfet_01v8 switch over a pull-down nfet_01v8 (5.04 um / 0.15 um), then an inverter; buffered output (two inverters, 5 fF). "N_leak": the pull-down's gate on ground (Vgs = 0); "Standard": the same gate on the stage input (a stacked inverter). The nfet is 12x the pfet width, not the paper's 3x: at 3x the pull-up's own Vgs = 0 current (GIDL, junction) held yb at 0.53 V at 1.95 V and f fell 23 % from 1.2 to 1.95 V (measured).

Transient: Gear, chgtol and abstol 1e-18, gmin 1e-18, maximum step period/200 (period found by a coarse first run), 8 cycles after 2; every point must swing full rail on the buffer and keep its period (first vs second half within 0.5 %).

Numerical check at the calibration points: half the step moves f by -0.007 % (20 C) and -0.002 % (80 C); gmin 1e-20 moves it by -0.001 % and -0.003 %.

Model: f = (I/V)^m / (2 N K), I the subthreshold law of the pull-down nfet (this project's fit) at Vgs = 0, Vds = V/2, Vsb = 0; N = 5. With m = 1 this is d = K V / I (k1 C = K); m takes up the error of the law's temperature slope at Vgs = 0 (with m = 1 the error reached 30 %, measured). Calibrated at 20 C 1.8 V and 80 C 1.8 V: K = 2.46e-15 (SI), m = 0.9695.

| set | points | median | worst | worst at |
|---|---|---|---|---|
| held-out, 10..100 C x 1.2..1.95 V | 20 | 7.63 % | -20.0 % | 64.5 C, 1.229 V |
| 1.8 V sweep, 10..100 C every 5 C | 17 | 0.16 % | -0.9 % | 10 C, 1.8 V |

| T (C) | f sim (Hz) | f model (Hz) | error | leakage, enable off (nA) | oscillating current (uA) |
|---|---|---|---|---|---|
| -40 (outside 10..100) | 0.7505 | 0.2083 | -72.2 % | 12.882 | 0.607 |
| -35 (outside 10..100) | 0.8921 | 0.3546 | -60.3 % | 13.151 | 0.720 |
| -30 (outside 10..100) | 1.121 | 0.591 | -47.3 % | 12.138 | 0.850 |
| -25 (outside 10..100) | 1.482 | 0.9657 | -34.9 % | 10.034 | 0.995 |
| -20 (outside 10..100) | 2.045 | 1.548 | -24.3 % | 7.420 | 1.150 |
| -15 (outside 10..100) | 2.908 | 2.439 | -16.1 % | 4.965 | 1.311 |
| -10 (outside 10..100) | 4.209 | 3.779 | -10.2 % | 3.069 | 1.476 |
| -5 (outside 10..100) | 6.145 | 5.762 | -6.2 % | 1.791 | 1.644 |
| 0 (outside 10..100) | 8.98 | 8.657 | -3.6 % | 1.009 | 1.816 |
| 5 (outside 10..100) | 13.08 | 12.82 | -1.9 % | 0.559 | 1.991 |
| 10 | 18.92 | 18.74 | -0.9 % | 0.309 | 2.172 |
| 15 | 27.13 | 27.04 | -0.3 % | 0.172 | 2.358 |
| 20 | 38.56 | 38.56 | -0.0 % | 0.098 | 2.549 |
| 25 | 54.26 | 54.35 | +0.2 % | 0.058 | 2.747 |
| 30 | 75.61 | 75.77 | +0.2 % | 0.036 | 2.950 |
| 35 | 104.3 | 104.5 | +0.2 % | 0.025 | 3.159 |
| 40 | 142.6 | 142.8 | +0.2 % | 0.018 | 3.373 |
| 45 | 193.1 | 193.3 | +0.1 % | 0.016 | 3.594 |
| 50 | 259.1 | 259.2 | +0.1 % | 0.015 | 3.820 |
| 55 | 344.6 | 344.6 | +0.0 % | 0.015 | 4.051 |
| 60 | 454.6 | 454.5 | -0.0 % | 0.016 | 4.288 |
| 65 | 595 | 594.6 | -0.1 % | 0.018 | 4.530 |
| 70 | 772.7 | 772.2 | -0.1 % | 0.020 | 4.777 |
| 75 | 996 | 995.5 | -0.0 % | 0.022 | 5.028 |
| 80 | 1275 | 1275 | -0.0 % | 0.025 | 5.284 |
| 85 | 1620 | 1621 | +0.1 % | 0.029 | 5.543 |
| 90 | 2046 | 2049 | +0.2 % | 0.034 | 5.807 |
| 95 | 2566 | 2574 | +0.3 % | 0.041 | 6.074 |
| 100 | 3200 | 3214 | +0.4 % | 0.049 | 6.345 |
| 105 (outside 10..100) | 3967 | 3991 | +0.6 % | 0.060 | 6.619 |
| 110 (outside 10..100) | 4889 | 4929 | +0.8 % | 0.074 | 6.896 |
| 115 (outside 10..100) | 5993 | 6056 | +1.0 % | 0.092 | 7.175 |
| 120 (outside 10..100) | 7308 | 7403 | +1.3 % | 0.115 | 7.457 |
| 125 (outside 10..100) | 8865 | 9006 | +1.6 % | 0.144 | 7.741 |

Supply sensitivity at 25 C over 1.2..1.95 V (least-squares slope of ln f):

| configuration | f at 1.8 V (Hz) | slope (%/V) | change over the range | equivalent (C/V) |
|---|---|---|---|---|
| N_leak | 54.26 | -23.34 | 20.0 % | -3.466 |
| Standard | 3.361e+08 | +190.29 | 331.5 % | +28.258 |

d ln f/dT of N_leak at 25 C: 0.0673 /K (6.73 %/K); C/V = (d ln f/dV) / (d ln f/dT).

Time: 145 s for 72 ring points on 8 workers (16.2 s per point-worker), with the device fits.

Plot: `leak_rings.png` (f against T at 1.8 V, simulated and model; f against supply at 25 C,
normalised at 1.8 V, N_leak and Standard).

## Reading the results

- The N_leak ring oscillates full-swing from -40 to 125 C and from 1.2 to 1.95 V: 0.75 Hz at -40 C,
  38.6 Hz at 20 C, 1275 Hz at 80 C (tt, 1.8 V). ln f is straight in 1/T from about 10 C up; below
  that f flattens (at -40 C it is 3.6x the model): the pull-down's Vgs = 0 channel current has
  fallen to the level of the currents the law does not hold (junction, GIDL).
- Supply: N_leak f falls 20 % from 1.2 to 1.95 V (-23 %/V, -3.5 C/V at 25 C); Standard rises
  330 % (+190 %/V, +28 C/V). The ratio (8x lower %/V) is the paper's point, in sky130.
- Model misses (not within 5 %): the held-out worst is -20 % at 64.5 C, 1.229 V and the error is a
  function of supply alone (-19 % at 1.2 V, +6 % at 1.95 V, at every temperature). The model's
  current rises with V (the law's DIBL; the device itself gives 1.6x from Vds 0.6 to 0.975 V) while
  the ring slows. What slows it is not in the pull-down's law: the pull-up's own drain current at
  Vgs = 0 (GIDL and junction, rising with V) opposes the discharge. Evidence: with the nfet 3x the
  pfet this held yb at 0.53 V at 1.95 V and f fell 23 % from 1.2 to 1.95 V (tolerances of that run:
  default chgtol); widening the nfet to 12x cut that fall to 5 % at the same tolerances. Calibrating at two supplies would
  fit V but then lose the temperature slope the law gets wrong by 3 % (m = 0.97); two points do not
  fix both, and no third parameter is fitted.
