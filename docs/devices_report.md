# Device sweeps and fits (tt corner)

Models /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice (ngspice-45), gmin 1e-15 S. Sweep: T -40, -20, 0, 25, 50, 75, 100, 125 C; Vsb 0..0.6 V; Vds 0.05..1.8 V (36 steps); Vgs 0..1.8 V (73 steps). Held-out: 40 points at each of -13, 38, 71, 104 C, biases drawn off the grid. Tolerance 5 % on the laws in their regions.

Regions: strong inversion = Vgs >= Vth(T) - lambda*Vds + gamma*Vsb + 0.20 V (subthreshold fit's threshold); subthreshold = channel current between 10 x the floor and 0.1 x I0(T) (I0 = 1e-07 A x W/L x (T/300.15 K)^2); between them moderate inversion, where only the LUT is claimed.

Time: sweep 1.6 s (0 ngspice runs, 0 points simulated, 504 cache hits), whole job 17.3 s.

| device | W/L (um) | subthreshold law worst | alpha-power law worst | LUT worst (all regions) |
|---|---|---|---|---|
| nfet_01v8 | 0.65/0.15 | +54.0 % (median 8.71 %, n 42) | +41.9 % (median 3.72 %, n 90) | -1.8 % |
| nfet_01v8 | 0.65/0.18 | +36.5 % (median 5.32 %, n 35) | +21.7 % (median 3.01 %, n 94) | +3.5 % |
| nfet_01v8_lvt | 0.65/0.15 | +32.1 % (median 5.28 %, n 45) | +23.1 % (median 3.69 %, n 85) | -3.1 % |
| nfet_01v8_lvt | 0.65/0.18 | +16.3 % (median 6.74 %, n 32) | +23.3 % (median 3.11 %, n 94) | -1.8 % |
| pfet_01v8 | 1/0.15 | +100.6 % (median 11.58 %, n 49) | +27.7 % (median 4.95 %, n 89) | -1.7 % |
| pfet_01v8 | 1/0.18 | +139.0 % (median 14.58 %, n 38) | +19.6 % (median 2.07 %, n 80) | -1.6 % |
| pfet_01v8_hvt | 1/0.15 | +75.4 % (median 21.19 %, n 29) | +20.4 % (median 2.93 %, n 84) | -1.6 % |
| pfet_01v8_hvt | 1/0.18 | +86.2 % (median 19.14 %, n 36) | +13.5 % (median 2.38 %, n 65) | -0.9 % |
| pfet_01v8_lvt | 1/0.35 | -30.4 % (median 7.26 %, n 12) | +38.3 % (median 3.92 %, n 116) | -1.2 % |

## sky130_fd_pr__nfet_01v8 W=0.65 um L=0.15 um (tt)

Held-out replay (direct ngspice runs at points no fit saw):

| model | region | points | median | worst | worst at |
|---|---|---|---|---|---|
| LUT | moderate inversion | 21 | 0.00 % | -1.8 % | 71 C, Vgs 0.717, Vds 0.066, Vsb 0.315 V |
| LUT | strong inversion | 90 | 0.00 % | -1.3 % | -13 C, Vgs 1.530, Vds 0.074, Vsb 0.206 V |
| LUT | subthreshold | 42 | 0.00 % | -0.8 % | 71 C, Vgs 0.337, Vds 0.084, Vsb 0.419 V |
| alpha-power law | strong inversion | 90 | 3.72 % | +41.9 % | 38 C, Vgs 0.968, Vds 0.123, Vsb 0.428 V |
| subthreshold law | subthreshold | 42 | 8.71 % | +54.0 % | 71 C, Vgs 0.465, Vds 1.772, Vsb 0.182 V |

Subthreshold fit per temperature (linear least squares in ln I):

| T (C) | n | Vth (V) | lambda | gamma | rms ln I | points |
|---|---|---|---|---|---|---|
| -40 | 1.4432 | 0.6838 | 0.0418 | 0.1652 | 0.1998 | 3404 |
| -20 | 1.4393 | 0.6739 | 0.0441 | 0.1685 | 0.1903 | 3737 |
| 0 | 1.4365 | 0.6645 | 0.0464 | 0.1718 | 0.1816 | 4074 |
| 25 | 1.4346 | 0.6533 | 0.0491 | 0.1758 | 0.1733 | 4502 |
| 50 | 1.4328 | 0.6425 | 0.0517 | 0.1796 | 0.1661 | 4939 |
| 75 | 1.4290 | 0.6320 | 0.0541 | 0.1822 | 0.1577 | 5255 |
| 100 | 1.4256 | 0.6221 | 0.0565 | 0.1840 | 0.1511 | 5325 |
| 125 | 1.4246 | 0.6127 | 0.0584 | 0.1855 | 0.1444 | 5220 |

Vth(T) = 0.65236 -4.4209e-04*(T-300.15 K) +3.8706e-07*(T-300.15 K)^2, residual 0.08 mV rms.

Alpha-power fit (77249 points, rms ln I 0.0755): vt0 0.7125 V, vt1 -6.825e-04 V/K, gs 0.1384, alpha 1.4454 +1.364e-04/K, k = exp(-8.7268)*(T/T0)^-0.811 A/V^alpha, Vdsat = exp(-0.6479)*Vov^(alpha/2), lambda 0.5152 1/V.

Current floor (largest body current at Vgs = 0 over the Vds/Vsb grid: drain junction leakage, GIDL and gmin; gate tunnelling is off in the model card, igcmod = igbmod = 0):

| T (C) | floor (A) | of which gmin at most (A) | channel at Vgs=0, Vds=max, Vsb=0 (A) |
|---|---|---|---|
| -40 | 2.3e-14 | 2.4e-15 | 2.83e-16 |
| -20 | 2.3e-14 | 2.4e-15 | 2.48e-15 |
| 0 | 2.3e-14 | 2.4e-15 | 1.58e-14 |
| 25 | 2.3e-14 | 2.4e-15 | 1.13e-13 |
| 50 | 2.3e-14 | 2.4e-15 | 5.95e-13 |
| 75 | 2.31e-14 | 2.4e-15 | 2.47e-12 |
| 100 | 2.45e-14 | 2.4e-15 | 8.45e-12 |
| 125 | 3.12e-14 | 2.4e-15 | 2.48e-11 |

Plot of the floor: nfet_01v8_w0.65_l0.15_tt_floor.png (channel current at the source against the body current at Vds max, Vsb 0, every temperature). The source current keeps following the law below this floor at Vsb = 0: the floor is what a drain-terminal measurement would see.

Taylor check, exp(x) against 1 + x with x = lambda*Vds/(n*vT): the Vds where they part by

| T (C) | 1 % | 5 % | 10 % |
|---|---|---|---|
| -40 | 0.102 V | 0.244 V | 0.365 V |
| -20 | 0.105 V | 0.252 V | 0.378 V |
| 0 | 0.109 V | 0.260 V | 0.389 V |
| 25 | 0.112 V | 0.268 V | 0.402 V |
| 50 | 0.115 V | 0.276 V | 0.413 V |
| 75 | 0.118 V | 0.283 V | 0.423 V |
| 100 | 0.121 V | 0.289 V | 0.433 V |
| 125 | 0.123 V | 0.295 V | 0.441 V |

(The other eight devices' sections are in `out/reports/devices.md` after `obtra devices`.)

## Reading the figures

- **LUT**: every held-out point of every device within 3.5 % (medians 0.00-0.04 %). The table
  interpolates asinh(I / 1 aA) — the log of the current wherever it is above 10 aA, signed below —
  with cubic Lagrange stencils in Vgs, Vds, Vsb and in 1/T (the current goes as exp(-E/kT)).
  Two things were needed to get there, both measured: `.option abstol=1e-20 reltol=1e-6` in the
  device deck (the default abstol of 1 pA left sub-pA currents with kinks of up to 30 % between
  neighbouring Vgs steps), and Vsb steps of 0.1 V (at 0.2 V steps the L = 0.18 um nfet was 17 % off
  near the floor under body bias, where source-junction leakage bends the source current).
- **Alpha-power law**: medians 2-5 %, worst 14-42 %, always near threshold (Vov of 0.1-0.3 V)
  and mostly at small Vds, where the Sakurai-Newton linear-region parabola (2 − Vds/Vdsat)·Vds/Vdsat
  and a threshold common to all Vds cannot follow a short-channel device: the region starts 0.2 V
  above the subthreshold fit's effective threshold, and the worst points sit just inside it.
- **Subthreshold law**: medians 5-21 %, worst 16-139 %. The law's exponent is linear in Vgs, Vds and
  Vsb; the sweeps are not. Measured on nfet_01v8 L 0.15 at 25 C: d(ln I)/dVds falls from 3.6 /V at
  Vds 0.2 V to 0.8 /V at 1.7 V (DIBL saturates), and a per-temperature least-squares fit of the law
  leaves 0.19 rms in ln I with the largest residuals at Vsb 0.4-0.6 V near the floor. The pfets are
  worse: pfet_01v8's ln I against Vgs bends over the whole subthreshold range (from 6x to 2.5x per
  50 mV between Vgs 0 and 0.5 V at -40 C), so no single n describes it, and the fitted n reaches 2.5.
  Adding Vds², Vgs·Vds, Vgs·Vsb and Vsb² terms to the exponent (measured offline on the same data)
  still left 0.09 rms and 0.3-0.45 worst in ln I: 5 % needs a different law (an EKV-style
  interpolation or the BSIM expressions), not more polynomial terms. The figures stand as measured;
  no point is dropped.
- **Floor**: the body current at Vgs = 0 (drain junction leakage, GIDL and gmin) is 1-3e-14 A for
  the nfets and 3.5e-13 A for pfet_01v8 at every temperature; gmin = 1e-15 S can carry at most
  2.4e-15 A of it. The source (channel) current keeps following the exponential below that at
  Vsb = 0 (see the plot), so the floor is where a drain-terminal measurement stops following the
  law, and the subthreshold region is counted from 10x above it. At high Vgs the body current is
  impact ionisation, not leakage. Gate tunnelling is off in every sky130 FET card (igcmod = igbmod
  = 0), so none of the floor is gate leakage.

![floor](nfet_01v8_w0.65_l0.15_tt_floor.png)

## Time (8 cores)

All five devices at the twin sizes (9 device/L pairs), tt: sweep + held-out runs 37 s with an empty
cache (18 ngspice runs for 9x56 sweep points of 2628 biases each and 9x160 held-out points; peak
worker RSS 292 MB); 17 s warm
(no ngspice; the time is the Levenberg-Marquardt fits).
