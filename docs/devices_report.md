<!-- Written by `obtra -j 6 devices` at commit 5eec43f (this machine, 8 cores, ngspice-45); trimmed to the summary, the first device's section and what is served: `obtra devices` writes all nine sections to out/reports/devices.md. -->

# Device sweeps and fits (tt corner)

Models /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice (ngspice-45), gmin 1e-15 S. Sweep: T -40, -20, 0, 25, 50, 75, 100, 125 C; Vsb 0..0.6 V; Vds 0.05..1.8 V (36 steps); Vgs 0..1.8 V (73 steps). Held-out: at each of -13, 38, 71 and 104 C, 40 biases drawn uniformly off the grid (seed 1000 + device) and 40 in each law's domain (seed 2000 + device); the same at the fitted ends -40 and 125 C (seeds 3000, 4000), reported apart. Gate device_law: worst |error| <= 5 % of each law in its domain at the held-out temperatures; the LUT gate takes the uniform draws above 10 x the drain floor, as before.

Time: whole job 16.9 s (0 ngspice runs, 0 points simulated, 9600 cache hits; fits 7.7 s on 6 threads, one device each).

## Held-out replay per device and region

| device | W/L (um) | region | held-out n | refined median | refined worst | worst at | bare median | bare worst | LUT worst (gated sample) |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.65/0.15 | subthreshold | 259 | 0.17 % | +1.2 % | -34.2 C, Vgs 0.589, Vds 0.062, Vsb 0.380 V | 10.08 % | +125.3 % | -1.8 % |
| nfet_01v8 | 0.65/0.15 | strong inversion | 343 | 0.40 % | +2.5 % | -13 C, Vgs 0.867, Vds 1.792, Vsb 0.476 V | 4.72 % | +46.2 % | -1.8 % |
| nfet_01v8 | 0.65/0.18 | subthreshold | 254 | 0.19 % | -2.4 % | 38 C, Vgs 0.006, Vds 0.345, Vsb 0.016 V | 7.39 % | +113.3 % | -1.7 % |
| nfet_01v8 | 0.65/0.18 | strong inversion | 351 | 0.50 % | +2.4 % | -13 C, Vgs 0.830, Vds 1.674, Vsb 0.058 V | 3.49 % | -43.8 % | -1.7 % |
| nfet_01v8_lvt | 0.65/0.15 | subthreshold | 271 | 0.17 % | -2.5 % | -13 C, Vgs 0.039, Vds 0.367, Vsb 0.008 V | 6.18 % | +54.9 % | -1.9 % |
| nfet_01v8_lvt | 0.65/0.15 | strong inversion | 335 | 0.89 % | +3.8 % | -13 C, Vgs 1.792, Vds 0.065, Vsb 0.465 V | 4.22 % | +36.4 % | -1.9 % |
| nfet_01v8_lvt | 0.65/0.18 | subthreshold | 257 | 0.20 % | -3.0 % | -13 C, Vgs 0.012, Vds 1.473, Vsb 0.020 V | 6.82 % | +53.7 % | -1.8 % |
| nfet_01v8_lvt | 0.65/0.18 | strong inversion | 340 | 0.75 % | -3.1 % | -13 C, Vgs 1.466, Vds 0.316, Vsb 0.042 V | 3.55 % | +24.2 % | -1.8 % |
| pfet_01v8 | 1/0.15 | subthreshold | 264 | 0.79 % | +4.2 % | -13 C, Vgs 0.139, Vds 0.073, Vsb 0.508 V | 10.88 % | +1958.5 % | -1.7 % |
| pfet_01v8 | 1/0.15 | strong inversion | 303 | 0.64 % | +3.3 % | 38 C, Vgs 1.796, Vds 0.985, Vsb 0.559 V | 5.12 % | +19.8 % | -1.7 % |
| pfet_01v8 | 1/0.18 | subthreshold | 262 | 0.31 % | -2.4 % | -13 C, Vgs 0.013, Vds 1.769, Vsb 0.049 V | 17.33 % | +1157.1 % | -1.6 % |
| pfet_01v8 | 1/0.18 | strong inversion | 326 | 0.55 % | +3.4 % | 71 C, Vgs 1.791, Vds 0.959, Vsb 0.586 V | 3.22 % | +25.9 % | -1.6 % |
| pfet_01v8_hvt | 1/0.15 | subthreshold | 267 | 0.29 % | +2.3 % | 104 C, Vgs 0.557, Vds 0.762, Vsb 0.542 V | 26.72 % | +1697.0 % | -2.0 % |
| pfet_01v8_hvt | 1/0.15 | strong inversion | 306 | 0.85 % | +3.6 % | -33.4 C, Vgs 1.787, Vds 0.640, Vsb 0.356 V | 3.08 % | +18.0 % | -2.0 % |
| pfet_01v8_hvt | 1/0.18 | subthreshold | 276 | 0.23 % | -2.4 % | 71 C, Vgs 0.011, Vds 0.683, Vsb 0.044 V | 27.01 % | +950.6 % | -1.9 % |
| pfet_01v8_hvt | 1/0.18 | strong inversion | 292 | 0.64 % | +2.8 % | 71 C, Vgs 1.779, Vds 0.840, Vsb 0.557 V | 2.15 % | +10.9 % | -1.9 % |
| pfet_01v8_lvt | 1/0.35 | subthreshold | 200 | 0.31 % | +1.9 % | 38 C, Vgs 0.043, Vds 0.084, Vsb 0.008 V | 29.63 % | +96.9 % | -1.5 % |
| pfet_01v8_lvt | 1/0.35 | strong inversion | 377 | 0.82 % | +4.5 % | -13 C, Vgs 1.795, Vds 1.637, Vsb 0.475 V | 4.57 % | +62.0 % | -1.5 % |

## The fitted ends (-40 and 125 C)

| device | W/L (um) | region | n | median | worst | worst at |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.65/0.15 | subthreshold | 135 | 0.28 % | +1.0 % | -40 C, Vgs 0.219, Vds 1.711, Vsb 0.292 V |
| nfet_01v8 | 0.65/0.15 | strong inversion | 155 | 0.67 % | +3.3 % | -40 C, Vgs 0.914, Vds 1.477, Vsb 0.346 V |
| nfet_01v8 | 0.65/0.18 | subthreshold | 119 | 0.30 % | +1.2 % | -40 C, Vgs 0.268, Vds 0.525, Vsb 0.241 V |
| nfet_01v8 | 0.65/0.18 | strong inversion | 161 | 0.56 % | +2.8 % | -40 C, Vgs 0.857, Vds 1.593, Vsb 0.155 V |
| nfet_01v8_lvt | 0.65/0.15 | subthreshold | 130 | 0.20 % | +1.4 % | -40 C, Vgs 0.212, Vds 0.057, Vsb 0.251 V |
| nfet_01v8_lvt | 0.65/0.15 | strong inversion | 157 | 0.90 % | +3.4 % | -40 C, Vgs 1.780, Vds 0.679, Vsb 0.573 V |
| nfet_01v8_lvt | 0.65/0.18 | subthreshold | 120 | 0.33 % | -1.6 % | -40 C, Vgs 0.132, Vds 0.191, Vsb 0.005 V |
| nfet_01v8_lvt | 0.65/0.18 | strong inversion | 166 | 0.71 % | +4.1 % | -40 C, Vgs 1.764, Vds 0.067, Vsb 0.286 V |
| pfet_01v8 | 1/0.15 | subthreshold | 126 | 0.71 % | +5.4 % | -40 C, Vgs 0.237, Vds 0.083, Vsb 0.232 V |
| pfet_01v8 | 1/0.15 | strong inversion | 143 | 0.73 % | +2.9 % | -40 C, Vgs 1.744, Vds 0.821, Vsb 0.539 V |
| pfet_01v8 | 1/0.18 | subthreshold | 131 | 0.53 % | -2.5 % | 125 C, Vgs 0.307, Vds 0.092, Vsb 0.094 V |
| pfet_01v8 | 1/0.18 | strong inversion | 157 | 0.57 % | +2.8 % | 125 C, Vgs 1.708, Vds 1.017, Vsb 0.555 V |
| pfet_01v8_hvt | 1/0.15 | subthreshold | 130 | 0.46 % | +1.7 % | 125 C, Vgs 0.380, Vds 1.016, Vsb 0.035 V |
| pfet_01v8_hvt | 1/0.15 | strong inversion | 143 | 0.86 % | +3.8 % | -40 C, Vgs 1.786, Vds 0.612, Vsb 0.548 V |
| pfet_01v8_hvt | 1/0.18 | subthreshold | 135 | 0.37 % | +1.4 % | 125 C, Vgs 0.584, Vds 0.521, Vsb 0.594 V |
| pfet_01v8_hvt | 1/0.18 | strong inversion | 140 | 0.80 % | +2.9 % | -40 C, Vgs 1.467, Vds 0.484, Vsb 0.017 V |
| pfet_01v8_lvt | 1/0.35 | subthreshold | 71 | 0.78 % | +2.0 % | 125 C, Vgs 0.015, Vds 0.054, Vsb 0.588 V |
| pfet_01v8_lvt | 1/0.35 | strong inversion | 173 | 1.12 % | +4.2 % | -40 C, Vgs 1.741, Vds 1.338, Vsb 0.526 V |

## Domains at 25 C, Vsb = 0 (Vds 0.05 V / 1.8 V)

| device | W/L (um) | Vth (V), Vds 0.05 / 1.8 | subthreshold up to (V) | strong inversion from (V) | moderate band (V) | margins | floor bound (A) |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.65/0.15 | 0.691 / 0.599 | 0.544 / 0.445 | 0.841 / 0.749 | 0.297 / 0.304 | 4 n*vT, 0.15 V | 3.2e-14 |
| nfet_01v8 | 0.65/0.18 | 0.655 / 0.581 | 0.481 / 0.401 | 0.805 / 0.731 | 0.324 / 0.330 | 5 n*vT, 0.15 V | 3.21e-14 |
| nfet_01v8_lvt | 0.65/0.15 | 0.617 / 0.523 | 0.460 / 0.365 | 0.817 / 0.723 | 0.358 / 0.358 | 4 n*vT, 0.20 V (not within 4 %) | 3.2e-14 |
| nfet_01v8_lvt | 0.65/0.18 | 0.597 / 0.524 | 0.445 / 0.372 | 0.797 / 0.724 | 0.352 / 0.353 | 4 n*vT, 0.20 V (not within 4 %) | 3.17e-14 |
| pfet_01v8 | 1/0.15 | 0.772 / 0.534 | 0.479 / 0.241 | 1.272 / 1.034 | 0.794 / 0.793 | 8 n*vT (not within 4 %), 0.50 V | 3.16e-14 |
| pfet_01v8 | 1/0.18 | 0.815 / 0.697 | 0.567 / 0.446 | 0.965 / 0.847 | 0.398 / 0.401 | 7 n*vT, 0.15 V | 3.3e-14 |
| pfet_01v8_hvt | 1/0.15 | 0.909 / 0.790 | 0.740 / 0.622 | 1.109 / 0.990 | 0.368 / 0.368 | 5 n*vT, 0.20 V (not within 4 %) | 3.26e-14 |
| pfet_01v8_hvt | 1/0.18 | 0.916 / 0.840 | 0.750 / 0.675 | 1.116 / 1.040 | 0.365 / 0.365 | 5 n*vT, 0.20 V | 3.2e-14 |
| pfet_01v8_lvt | 1/0.35 | 0.368 / 0.224 | 0.103 / -0.043 | 0.518 / 0.374 | 0.415 / 0.417 | 8 n*vT, 0.15 V (not within 4 %) | 3.29e-14 |

## Fit time

| device | W/L (um) | fitDevice (s; one thread, the fits of this run side by side) | subthreshold points | alpha-power points |
|---|---|---|---|---|
| nfet_01v8 | 0.65/0.15 | 4.99 | 9713 | 12017 |
| nfet_01v8 | 0.65/0.18 | 4.38 | 9169 | 12255 |
| nfet_01v8_lvt | 0.65/0.15 | 3.91 | 8853 | 13045 |
| nfet_01v8_lvt | 0.65/0.18 | 4.61 | 8762 | 13037 |
| pfet_01v8 | 1/0.15 | 3.94 | 9055 | 12075 |
| pfet_01v8 | 1/0.18 | 3.78 | 10545 | 10969 |
| pfet_01v8_hvt | 1/0.15 | 3.64 | 10179 | 10109 |
| pfet_01v8_hvt | 1/0.18 | 2.90 | 10479 | 9542 |
| pfet_01v8_lvt | 1/0.35 | 3.77 | 2912 | 16196 |

## Reading the figures

- **Held-out, refined laws** (the gate): subthreshold worst +4.2 % (pfet_01v8_w1_l0.15, -13 C, Vgs 0.139, Vds 0.073, Vsb 0.508 V); strong inversion worst +4.5 % (pfet_01v8_lvt_w1_l0.35, -13 C, Vgs 1.795, Vds 1.637, Vsb 0.475 V). The bare laws on the same points: subthreshold worst +1958.5 % (pfet_01v8_w1_l0.15, -13 C, Vgs 0.139, Vds 0.073, Vsb 0.508 V), strong inversion worst +62.0 % (pfet_01v8_lvt_w1_l0.35, -13 C, Vgs 0.613, Vds 0.061, Vsb 0.194 V).
- **The fitted ends** (-40 and 125 C, not gated): subthreshold worst +5.4 % (pfet_01v8_w1_l0.15, -40 C, Vgs 0.237, Vds 0.083, Vsb 0.232 V); strong inversion worst +4.2 % (pfet_01v8_lvt_w1_l0.35, -40 C, Vgs 1.741, Vds 1.338, Vsb 0.526 V).
- **Domains**: each margin is the smallest rung whose worst error on the fitted grid (-20..100 C) is within 4 %. No rung reached 4 % for nfet_01v8_lvt_w0.65_l0.15 (strong inversion) nfet_01v8_lvt_w0.65_l0.18 (strong inversion) pfet_01v8_w1_l0.15 (subthreshold) pfet_01v8_hvt_w1_l0.15 (strong inversion) pfet_01v8_lvt_w1_l0.35 (strong inversion): the rung with the smallest worst is used and the held-out replay is the test.
- **Floor**: at Vsb > 0 the source junction, Isj*(1 - exp(-Vsb/vT)) + gmin*Vsb, carries 1.05e-14 to 1.1e-14 A at Vsb = 0.6 V (gmin = 1e-15 S carries 0.6e-15 A of it); the subthreshold law includes it and claims nothing below 3 x that, by current. The drain side sees 2.3e-14 to 3.49e-12 A (drain junction, GIDL, gmin), which the source current does not carry. Gate current is off in every card (igcmod = igbmod = 0).
- **The Vds term**: the bare law's exp(lambda*Vds/(n*vT)) is one constant slope in ln I; the sweeps' d(ln I)/dVds falls several-fold from Vds = 0.1 V to 1.75 V (the per-device tables): the refined law's drain factor and (1 + theta*Vds/vT)^p follow it.

## The laws

Both are fitted globally over temperature, by least squares on ln I (Levenberg-Marquardt on Eigen, derivatives by forward-mode differentiation), in stages from the mission's form to the full law, each stage starting where the last ended; starting points and iteration counts are fixed (a step counts when it lowers the cost by more than 1e-5 of it), so a fit depends on its data alone. The fits see every other Vgs step (the alpha-power fit every fourth) and every other Vds step above 0.2 V; the domains are then measured on every grid point.

- **Subthreshold**: I = I0(T)*(1 - exp(-A*Vds/vT))*(1 + theta*Vds/vT)^p*exp(u)/exp(k*softplus(s*(x - xc)/(k*n*vT))) - Isj*(1 - exp(-Vsb/vT)) - gmin*Vsb, with the core u = (Vgs - Vth(T, Vsb))/(n*vT) + lambda*Vds/(n(T)*vT) and x = u*n*vT; I0(T) = 1e-07 A x W/L x (T/300.15 K)^2 is fixed (a constant I0 and a Vth(T) are not separable); Vth(T, Vsb) = Vth(T) + gamma*2*sqrt(phi)*(sqrt(phi + Vsb) - sqrt(phi)); n(T, Vsb, Vds) = n(T) + terms in Vsb, Vsb^2, t*Vsb, Vds, Vsb*Vds, t*Vds. The factor (1 + theta*Vds/vT)^p is the DIBL that saturates; the softplus divisor is the onset of moderate inversion (the local slope factor goes from n to n/(1 - s) above xc); the last terms are the source junction that carries the floor at Vsb > 0. Fitted on 3 x the source floor <= I <= 0.02 x I0(T).
- **Alpha-power**: Id = K(T)*Vgt^alpha(T)/(1 + theta*Vgt + theta2*Vgt^2)*u*(2 - u)*(1 + clm*(Vds - Vdseff)/(Vgt + 2 vT)), then Id/(1 + rs*Id/(Vgt + 2 vT)); Vgt = 2*ns*vT*ln(1 + exp((Vgs - Vth)/(2*ns*vT))), Vth with a square-root body effect and DIBL in Vds; u = Vdseff/Vdsat, Vdsat = Kv(T)*Vgt^beta/(1 + ab*Vsb). Fitted on the grid points at least 0.10 V above the measured constant-current threshold of their sweep.
- **Domains**: from the fitted constant-current threshold Vth(T, Vsb, Vds), where the alpha-power law reaches I0(T): subthreshold Vgs <= Vth - m*n*vT and |I| >= 3 x the source floor; strong inversion Vgs >= Vth + dSI; between them moderate inversion, where only the LUT is claimed. m (ladder 4, 5, 6, 7, 8, 10, 12) and dSI (ladder 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5 V) are the smallest rungs whose worst error on the fitted grid at -20..100 C is within 4 %.
- **The bare laws** (the mission's form, beside the refined ones): the subthreshold law fitted per temperature by linear least squares with polynomials in T after, and the Sakurai-Newton alpha-power law with channel-length modulation, on the old regions; replayed on the same held-out points and domains.

## sky130_fd_pr__nfet_01v8 W=0.65 um L=0.15 um (tt)

Held-out replay (direct ngspice runs at -13, 38, 71 and 104 C and at biases no fit saw; the laws in their domains, the bare laws on the same points):

| model | region | points | median | worst | worst at |
|---|---|---|---|---|---|
| LUT | moderate inversion | 35 | 0.00 % | -1.8 % | 71 C, Vgs 0.717, Vds 0.066, Vsb 0.315 V |
| LUT | strong inversion | 139 | 0.00 % | -1.4 % | 116.3 C, Vgs 1.393, Vds 0.069, Vsb 0.214 V |
| LUT | subthreshold | 54 | 0.00 % | -1.2 % | 38 C, Vgs 0.395, Vds 0.062, Vsb 0.383 V |
| alpha-power law | strong inversion | 343 | 0.40 % | +2.5 % | -13 C, Vgs 0.867, Vds 1.792, Vsb 0.476 V |
| subthreshold law | subthreshold | 259 | 0.17 % | +1.2 % | -34.2 C, Vgs 0.589, Vds 0.062, Vsb 0.380 V |
| bare alpha-power law (mission's form) | strong inversion | 343 | 4.72 % | +46.2 % | -13 C, Vgs 0.942, Vds 0.079, Vsb 0.188 V |
| bare subthreshold law (mission's form) | subthreshold | 259 | 10.08 % | +125.3 % | 71 C, Vgs 0.016, Vds 0.140, Vsb 0.325 V |
| LUT (points drawn in the laws' domains; gated in obtra check) | strong inversion | 204 | 0.00 % | -1.4 % | -13 C, Vgs 1.440, Vds 0.064, Vsb 0.542 V |
| LUT (points drawn in the laws' domains; gated in obtra check) | subthreshold | 180 | 0.00 % | -1.4 % | 71 C, Vgs 0.182, Vds 0.069, Vsb 0.467 V |

The fitted end temperatures, -40 and 125 C (off-grid biases; reported apart, not gated):

| model | region | points | median | worst | worst at |
|---|---|---|---|---|---|
| LUT | moderate inversion | 11 | 0.00 % | +0.1 % | 125 C, Vgs 0.783, Vds 0.164, Vsb 0.359 V |
| LUT | strong inversion | 51 | 0.00 % | -1.3 % | 125 C, Vgs 1.719, Vds 0.062, Vsb 0.238 V |
| LUT | subthreshold | 32 | 0.00 % | -1.3 % | 125 C, Vgs 0.115, Vds 0.077, Vsb 0.319 V |
| alpha-power law | strong inversion | 155 | 0.67 % | +3.3 % | -40 C, Vgs 0.914, Vds 1.477, Vsb 0.346 V |
| subthreshold law | subthreshold | 135 | 0.28 % | +1.0 % | -40 C, Vgs 0.219, Vds 1.711, Vsb 0.292 V |
| bare alpha-power law (mission's form) | strong inversion | 155 | 4.60 % | +73.6 % | -40 C, Vgs 0.912, Vds 0.055, Vsb 0.169 V |
| bare subthreshold law (mission's form) | subthreshold | 135 | 7.97 % | +93.0 % | -40 C, Vgs 0.285, Vds 0.219, Vsb 0.273 V |
| LUT (points drawn in the laws' domains; gated in obtra check) | strong inversion | 104 | 0.00 % | -1.4 % | -40 C, Vgs 1.465, Vds 0.069, Vsb 0.451 V |
| LUT (points drawn in the laws' domains; gated in obtra check) | subthreshold | 93 | 0.00 % | -1.6 % | 125 C, Vgs 0.507, Vds 0.073, Vsb 0.450 V |

Domains (from the fitted constant-current threshold Vth(T, Vsb, Vds), where the alpha-power law reaches I0(T)): subthreshold Vgs <= Vth - 4*n*vT and |I| >= 3.2e-14 A (3 x the source floor 1.07e-14 A); strong inversion Vgs >= Vth + 0.15 V; Vds 0.05..1.8 V, Vsb 0..0.6 V, -40..125 C. At 25 C, Vsb = 0: Vth 0.691 V (Vds 0.05 V) / 0.599 V (Vds 1.8 V); subthreshold up to 0.544 / 0.445 V; strong inversion from 0.841 / 0.749 V; moderate-inversion band 0.297 / 0.304 V wide (the LUT).

How the margins were chosen (the law against every fitted grid point at -20..100 C in that domain; the smallest margin within 4 % is taken):

| margin (n*vT below Vth) | grid points | median | worst | worst at |
|---|---|---|---|---|
| 4 | 27447 | 0.18 % | -3.1 % | -20 C, Vgs 0.600, Vds 0.050, Vsb 0.100 V |

| margin (V above Vth) | grid points | median | worst | worst at |
|---|---|---|---|---|
| 0.1 | 62997 | 0.46 % | +6.2 % | 50 C, Vgs 0.825, Vds 0.150, Vsb 0.400 V |
| 0.15 | 59973 | 0.44 % | +3.9 % | 0 C, Vgs 0.900, Vds 0.200, Vsb 0.400 V |

Refined subthreshold law (t = (T - 300.15 K)/100 K; fitted on 9713 grid points):

| parameter | value | unit | meaning |
|---|---|---|---|
| vth[0] | 0.659207 | V | Vth(T) at Vsb = 0, Vds -> 0 at T0 = 300.15 K |
| vth[1] | -0.000427152 | V/K^1 | Vth(T) at Vsb = 0, Vds -> 0: T^1 coefficient |
| vth[2] | 2.78779e-07 | V/K^2 | Vth(T) at Vsb = 0, Vds -> 0: T^2 coefficient |
| n[0] | 1.4302 | - | slope factor n(T) at Vsb = Vds = 0 at T0 = 300.15 K |
| n[1] | 7.61641e-06 | -/K^1 | slope factor n(T) at Vsb = Vds = 0: T^1 coefficient |
| n[2] | 1.20586e-07 | -/K^2 | slope factor n(T) at Vsb = Vds = 0: T^2 coefficient |
| lambda[0] | -0.00011771 | - | DIBL coefficient lambda(T) at T0 = 300.15 K |
| lambda[1] | -9.19441e-06 | -/K^1 | DIBL coefficient lambda(T): T^1 coefficient |
| gamma[0] | 0.204299 | - | body effect dVth/dVsb at Vsb = 0 at T0 = 300.15 K |
| gamma[1] | 4.14159e-05 | -/K^1 | body effect dVth/dVsb at Vsb = 0: T^1 coefficient |
| phi | 0.327024 | V | surface potential of the square-root body effect (0: linear in Vsb) |
| n_vsb | -0.237375 | 1/V | slope factor n: Vsb term |
| n_vsb2 | 0.110682 | 1/V^2 | slope factor n: Vsb^2 term |
| n_tvsb | -0.00470113 | 1/V | slope factor n: t*Vsb term |
| n_vds | 0.0380486 | 1/V | slope factor n: Vds term |
| n_vsbvds | 0.0289865 | 1/V^2 | slope factor n: Vsb*Vds term |
| n_tvds | 8.68564e-05 | 1/V | slope factor n: t*Vds term |
| lambda_vsb | 0.00956775 | 1/V | DIBL coefficient lambda: Vsb term |
| a0 | 1.19722 | - | drain factor 1 - exp(-A*Vds/vT): A = a0*exp(a1*t); a0 = A at T0 |
| a1 | 0.0754573 | - | drain factor: ln A per t |
| theta0 | 0.105522 | - | output conductance (1 + theta*Vds/vT)^p: theta at T0, Vsb = 0 (0: off) |
| theta_t | -0.0213237 | - | output conductance: ln theta per t |
| theta_vsb | 0.132156 | 1/V | output conductance: ln theta per V of Vsb |
| p | 0.940962 | - | output conductance: exponent p (0: off) |
| s0 | 0.382063 | - | moderate-inversion onset: strength s at T0 (0: off); n becomes n/(1-s) above xc |
| s_t | -0.0223467 | - | onset: s per t |
| s_vsb | -0.11287 | 1/V | onset: s per V of Vsb |
| k | 0.624785 | - | onset: width factor of the softplus |
| xc0 | -0.0655325 | V | onset: overdrive xc where it sets in, at T0 |
| xc_t | 0.0139298 | V | onset: xc per t |
| xc_vsb | 0.0149894 | - | onset: xc per V of Vsb |
| isj | 1.00575e-14 | A | source junction: saturation current Isj (the floor at Vsb > 0) |
| gmin | 1e-15 | S | the simulator's gmin across the source junction (not fitted) |

| stage | points | iterations | rms ln I | worst ln I |
|---|---|---|---|---|
| core (bare form, global in T), I <= 1e-3 I0 | 7094 | 7 | 0.1786 | 0.701 |
| + moderate-inversion onset s, xc; I <= 0.02 I0 | 9713 | 9 | 0.1820 | 0.748 |
| + sqrt body effect, n(T, Vsb, Vds), lambda(Vsb) | 9713 | 30 | 0.1306 | 0.488 |
| + drain factor A(T), output conductance, source junction, onset(T, Vsb) | 9713 | 10 | 0.0033 | 0.019 |
| all parameters (onset width k free) | 9713 | 31 | 0.0033 | 0.016 |

Refined alpha-power law:

| parameter | value | unit | meaning |
|---|---|---|---|
| vt0 | 0.771209 | V | threshold at T0, Vsb = 0, Vds = 0 |
| vt1 | -0.0601672 | V | threshold per t |
| vt2 | 0.0301365 | V | threshold per t^2 |
| gamma | 0.203826 | - | body effect: dVth/dVsb at Vsb = 0, T0 |
| gamma_t | 0.000654045 | - | body effect: gamma per t |
| phi | 0.365572 | V | body effect: surface potential of the square-root form (0: linear) |
| sigma | 0.00314381 | - | DIBL: threshold lowering per V of Vds |
| sigma_vsb | 0.0145166 | 1/V | DIBL: sigma per V of Vsb |
| sigma_t | -0.00613564 | - | DIBL: sigma per t |
| ns | 1.49495 | - | overdrive smoothing: Vgt = 2*ns*vT*ln(1 + exp((Vgs - Vth)/(2*ns*vT))) |
| alpha0 | 1.84302 | - | velocity-saturation index alpha at T0 |
| alpha1 | 0.233166 | - | alpha per t |
| alpha2 | -0.128799 | - | alpha per t^2 |
| lnk0 | -7.45761 | ln(A/V^alpha) | ln K at T0 (drive factor) |
| lnk1 | 0.287426 | - | ln K per t |
| lnk2 | -0.049284 | - | ln K per t^2 |
| theta0 | 1.3183 | 1/V | mobility degradation 1/(1 + theta*Vgt) at T0 |
| theta1 | 1.12214 | 1/V | theta per t |
| theta2 | 0.0350618 | 1/V^2 | mobility degradation: the Vgt^2 term |
| theta_vsb | -0.0570178 | 1/V^2 | theta per V of Vsb |
| lnkv0 | -0.40622 | ln V | ln of the saturation-voltage factor Kv at T0 (Vdsat = Kv*Vgt^beta) |
| lnkv1 | 0.145255 | - | ln Kv per t |
| beta | 0.74064 | - | saturation voltage: exponent beta of Vgt |
| ab | -0.0618203 | 1/V | saturation voltage: Vdsat/(1 + ab*Vsb) |
| clm0 | 0.138369 | - | channel-length modulation at T0: 1 + clm*(Vds - Vdseff)/(Vgt + 2*vT) |
| clm1 | 0.0153602 | - | clm per t |
| delta | 0.0298432 | V | smoothing of Vdseff = min(Vds, Vdsat) |
| rs | 0 | ohm | series resistance: Id/(1 + rs*Id/(Vgt + 2*vT)) |

| stage | points | iterations | rms ln I | worst ln I |
|---|---|---|---|---|
| saturation (Vds >= 0.9 V): threshold(T, Vsb), K(T), alpha(T), clm | 6154 | 20 | 0.0374 | 0.345 |
| all points: + Vdsat = Kv*Vgt^beta | 12017 | 15 | 0.0492 | 0.345 |
| + DIBL, sqrt body effect, mobility degradation, Vdsat(T, Vsb), clm(T) | 12017 | 15 | 0.0117 | 0.072 |
| all parameters (overdrive smoothing, Vdseff delta, series resistance) | 12017 | 25 | 0.0091 | 0.060 |

The bare subthreshold law (the mission's form), linear least squares in ln I per temperature on 10 x the drain floor < I < 0.1 I0:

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

Vth(T) = 0.652364 V -0.000442095*(T-300.15 K)^1 +3.8706e-07*(T-300.15 K)^2, residual 0.08 mV rms. The bare alpha-power law (21671 points, rms ln I 0.0820): vt0 0.7116 V, vt1 -6.877e-04 V/K, gs 0.1386, alpha 1.4559 +9.859e-05/K, k = exp(-8.7438)*(T/T0)^-0.837 A/V^alpha, Vdsat = exp(-0.6646)*Vov^(alpha/2), lambda 0.5424 1/V.

The floor. Source side (what the laws model): the reverse-biased source junction, Isj*(1 - exp(-Vsb/vT)) + gmin*Vsb, fitted with the subthreshold law; at Vsb = 0 the source current follows the channel down to 1e-17 A and below. Drain side (what a drain-terminal measurement sees): the largest body current at Vgs = 0 over the Vds/Vsb grid, drain junction leakage, GIDL and gmin. Gate tunnelling is off in the model card (igcmod = igbmod = 0), so none of it is gate current.

| T (C) | source floor at Vsb max (A) | drain floor (A) | of which gmin at most (A) | channel at Vgs=0, Vds=max, Vsb=0 (A) |
|---|---|---|---|---|
| -40 | 1.07e-14 | 2.3e-14 | 2.4e-15 | 2.83e-16 |
| -20 | 1.07e-14 | 2.3e-14 | 2.4e-15 | 2.48e-15 |
| 0 | 1.07e-14 | 2.3e-14 | 2.4e-15 | 1.58e-14 |
| 25 | 1.07e-14 | 2.3e-14 | 2.4e-15 | 1.13e-13 |
| 50 | 1.07e-14 | 2.3e-14 | 2.4e-15 | 5.95e-13 |
| 75 | 1.07e-14 | 2.31e-14 | 2.4e-15 | 2.47e-12 |
| 100 | 1.07e-14 | 2.45e-14 | 2.4e-15 | 8.45e-12 |
| 125 | 1.07e-14 | 3.12e-14 | 2.4e-15 | 2.48e-11 |

Plot: nfet_01v8_w0.65_l0.15_tt_floor.png; its CSV also holds the source current at Vsb = 0.6 V and the floor bound. Below the bound the subthreshold law claims nothing (excluded by current, not by Vgs).

Taylor check of the bare law's Vds term, exp(x) against 1 + x with x = lambda*Vds/(n*vT): the Vds where they part by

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

The true d(ln I)/dVds (1/V) against Vds at 25 C, Vsb = 0, Vgs 0.395 V (grid nearest to 50 mV below the subthreshold domain's top), from the sweep by central differences between the neighbouring Vds nodes, beside the bare law (its constant lambda/(n*vT) and drain factor) and the refined law on the same nodes:

| Vds (V) | sweep | bare law | refined law |
|---|---|---|---|
| 0.10 | 3.932 | 2.836 | 3.961 |
| 0.20 | 2.328 | 1.352 | 2.322 |
| 0.30 | 1.903 | 1.324 | 1.917 |
| 0.50 | 1.443 | 1.324 | 1.446 |
| 0.80 | 1.084 | 1.324 | 1.078 |
| 1.20 | 0.830 | 1.324 | 0.824 |
| 1.75 | 0.642 | 1.324 | 0.639 |

## What is served

Each model is served only where its held-out replay ran and passed (out/devices/<device>_tt.served.json; notes on what is left out in out/devices/rejected/):

| device | model | served | T (C) | region / floor | held-out worst | median | worst at | left out |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_w0.65_l0.15 | subthreshold law | yes | -40..125 | Vth - 4 n vT, \|I\| >= 3.2e-14 A | +1.2 % | 0.17 % | subthreshold, -34.2 C, Vgs 0.589, Vds 0.062, Vsb 0.380 V | - |
| nfet_01v8_w0.65_l0.15 | alpha-power law | yes | -40..125 | Vth + 0.15 V | +2.5 % | 0.40 % | strong inversion, -13 C, Vgs 0.867, Vds 1.792, Vsb 0.476 V | - |
| nfet_01v8_w0.65_l0.15 | LUT | yes | -40..125 | \|I\| > max(10 x drain floor, 3.2e-14 A) | -1.8 % | 0.00 % | moderate inversion, 71 C, Vgs 0.717, Vds 0.066, Vsb 0.315 V | - |
| nfet_01v8_w0.65_l0.18 | subthreshold law | yes | -40..125 | Vth - 5 n vT, \|I\| >= 3.21e-14 A | -2.4 % | 0.19 % | subthreshold, 38 C, Vgs 0.006, Vds 0.345, Vsb 0.016 V | - |
| nfet_01v8_w0.65_l0.18 | alpha-power law | yes | -40..125 | Vth + 0.15 V | +2.4 % | 0.50 % | strong inversion, -13 C, Vgs 0.830, Vds 1.674, Vsb 0.058 V | - |
| nfet_01v8_w0.65_l0.18 | LUT | yes | -40..125 | \|I\| > max(10 x drain floor, 3.21e-14 A) | -1.7 % | 0.00 % | moderate inversion, 106.5 C, Vgs 0.711, Vds 0.076, Vsb 0.422 V | - |
| nfet_01v8_lvt_w0.65_l0.15 | subthreshold law | yes | -40..125 | Vth - 4 n vT, \|I\| >= 3.2e-14 A | -2.5 % | 0.17 % | subthreshold, -13 C, Vgs 0.039, Vds 0.367, Vsb 0.008 V | - |
| nfet_01v8_lvt_w0.65_l0.15 | alpha-power law | yes | -40..125 | Vth + 0.20 V | +3.8 % | 0.89 % | strong inversion, -13 C, Vgs 1.792, Vds 0.065, Vsb 0.465 V | - |
| nfet_01v8_lvt_w0.65_l0.15 | LUT | yes | -40..125 | \|I\| > max(10 x drain floor, 3.2e-14 A) | -1.9 % | 0.00 % | moderate inversion, 104 C, Vgs 0.580, Vds 0.067, Vsb 0.009 V | - |
| nfet_01v8_lvt_w0.65_l0.18 | subthreshold law | yes | -40..125 | Vth - 4 n vT, \|I\| >= 3.17e-14 A | -3.0 % | 0.20 % | subthreshold, -13 C, Vgs 0.012, Vds 1.473, Vsb 0.020 V | - |
| nfet_01v8_lvt_w0.65_l0.18 | alpha-power law | yes | -40..125 | Vth + 0.20 V | -3.1 % | 0.75 % | strong inversion, -13 C, Vgs 1.466, Vds 0.316, Vsb 0.042 V | - |
| nfet_01v8_lvt_w0.65_l0.18 | LUT | yes | -40..125 | \|I\| > max(10 x drain floor, 3.17e-14 A) | -1.8 % | 0.00 % | subthreshold, 104 C, Vgs 0.143, Vds 0.066, Vsb 0.555 V | - |
| pfet_01v8_w1_l0.15 | subthreshold law | in part | -36.2..125 | Vth - 8 n vT, \|I\| >= 3.16e-14 A | +4.2 % | 0.79 % | subthreshold, -13 C, Vgs 0.139, Vds 0.073, Vsb 0.508 V | left out: -40..-36.2 C (replay at -40 C: worst +5.4 % at -40 C, Vgs 0.237, Vds 0.083, Vsb 0.232 V, median 1.03 %, n 70) past the 5 % bound; served -36.2..125 C |
| pfet_01v8_w1_l0.15 | alpha-power law | yes | -40..125 | Vth + 0.50 V | +3.3 % | 0.64 % | strong inversion, 38 C, Vgs 1.796, Vds 0.985, Vsb 0.559 V | - |
| pfet_01v8_w1_l0.15 | LUT | yes | -40..125 | \|I\| > max(10 x drain floor, 3.16e-14 A) | -1.8 % | 0.00 % | subthreshold, 104 C, Vgs 0.021, Vds 0.069, Vsb 0.251 V | - |
| pfet_01v8_w1_l0.18 | subthreshold law | yes | -40..125 | Vth - 7 n vT, \|I\| >= 3.3e-14 A | -2.4 % | 0.31 % | subthreshold, -13 C, Vgs 0.013, Vds 1.769, Vsb 0.049 V | - |
| pfet_01v8_w1_l0.18 | alpha-power law | yes | -40..125 | Vth + 0.15 V | +3.4 % | 0.55 % | strong inversion, 71 C, Vgs 1.791, Vds 0.959, Vsb 0.586 V | - |
| pfet_01v8_w1_l0.18 | LUT | yes | -40..125 | \|I\| > max(10 x drain floor, 3.3e-14 A) | -1.6 % | 0.01 % | moderate inversion, -26.9 C, Vgs 0.962, Vds 0.061, Vsb 0.450 V | - |
| pfet_01v8_hvt_w1_l0.15 | subthreshold law | yes | -40..125 | Vth - 5 n vT, \|I\| >= 3.26e-14 A | +2.3 % | 0.29 % | subthreshold, 104 C, Vgs 0.557, Vds 0.762, Vsb 0.542 V | - |
| pfet_01v8_hvt_w1_l0.15 | alpha-power law | yes | -40..125 | Vth + 0.20 V | +3.6 % | 0.85 % | strong inversion, -33.4 C, Vgs 1.787, Vds 0.640, Vsb 0.356 V | - |
| pfet_01v8_hvt_w1_l0.15 | LUT | yes | -40..125 | \|I\| > max(10 x drain floor, 3.26e-14 A) | -2.0 % | 0.00 % | moderate inversion, 107.1 C, Vgs 0.714, Vds 0.071, Vsb 0.284 V | - |
| pfet_01v8_hvt_w1_l0.18 | subthreshold law | yes | -40..125 | Vth - 5 n vT, \|I\| >= 3.2e-14 A | -2.4 % | 0.23 % | subthreshold, 71 C, Vgs 0.011, Vds 0.683, Vsb 0.044 V | - |
| pfet_01v8_hvt_w1_l0.18 | alpha-power law | yes | -40..125 | Vth + 0.20 V | +2.8 % | 0.64 % | strong inversion, 71 C, Vgs 1.779, Vds 0.840, Vsb 0.557 V | - |
| pfet_01v8_hvt_w1_l0.18 | LUT | yes | -40..125 | \|I\| > max(10 x drain floor, 3.2e-14 A) | -1.9 % | 0.00 % | subthreshold, 104 C, Vgs 0.642, Vds 0.068, Vsb 0.495 V | - |
| pfet_01v8_lvt_w1_l0.35 | subthreshold law | yes | -40..125 | Vth - 8 n vT, \|I\| >= 3.29e-14 A | +1.9 % | 0.31 % | subthreshold, 38 C, Vgs 0.043, Vds 0.084, Vsb 0.008 V | - |
| pfet_01v8_lvt_w1_l0.35 | alpha-power law | yes | -40..125 | Vth + 0.15 V | +4.5 % | 0.82 % | strong inversion, -13 C, Vgs 1.795, Vds 1.637, Vsb 0.475 V | - |
| pfet_01v8_lvt_w1_l0.35 | LUT | yes | -40..125 | \|I\| > max(10 x drain floor, 3.29e-14 A) | -1.5 % | 0.00 % | moderate inversion, 104 C, Vgs 0.119, Vds 0.064, Vsb 0.110 V | - |

