# inv_1: Obtra tables against the shipped tt_025C_1v80 (sky130A, ngspice-45, tt, 25 C, 1.8 V)

Produced by `obtra liberty --lib hd|hdll --cells inv_1 --netlist V` on this machine (8 cores).
Relative error = (ours − shipped) / shipped over the 49 entries of each 7x7 table; "median abs" is
the median of |error|, "median signed" its bias. Capacitance: ours is the median over the 49 points
of Q/VDD on the input edge.

## hd, `plain` netlist

| cell | arc | table | points | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 49 | 19.0 % | +19.0 % | +34.9 % | slew 1500.0 ps, load 1.34 fF |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 49 | 16.6 % | +9.9 % | +29.9 % | slew 122.5 ps, load 181.28 fF |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 49 | 10.7 % | -10.7 % | -298.0 % | slew 1500.0 ps, load 0.50 fF |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 49 | 7.0 % | -7.0 % | -42.1 % | slew 10.0 ps, load 0.50 fF |
| sky130_fd_sc_hd__inv_1 | A | rise_capacitance | 1 | 14.0 % | -14.0 % | -14.0 % | pin A |
| sky130_fd_sc_hd__inv_1 | A | fall_capacitance | 1 | 7.1 % | -7.1 % | -7.1 % | pin A |

## hd, `lod` netlist

| cell | arc | table | points | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 49 | 8.1 % | +3.0 % | -23.9 % | slew 10.0 ps, load 0.50 fF |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 49 | 10.0 % | +1.6 % | -31.0 % | slew 10.0 ps, load 0.50 fF |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 49 | 3.1 % | -2.0 % | -87.1 % | slew 1500.0 ps, load 0.50 fF |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 49 | 4.3 % | -4.3 % | -39.0 % | slew 10.0 ps, load 0.50 fF |
| sky130_fd_sc_hd__inv_1 | A | rise_capacitance | 1 | 12.8 % | -12.8 % | -12.8 % | pin A |
| sky130_fd_sc_hd__inv_1 | A | fall_capacitance | 1 | 5.9 % | -5.9 % | -5.9 % | pin A |

## hd, `extracted` netlist

| cell | arc | table | points | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y | cell_rise | 49 | 9.2 % | +9.2 % | +12.7 % | slew 650.7 ps, load 0.50 fF |
| sky130_fd_sc_hd__inv_1 | A->Y | rise_transition | 49 | 12.9 % | +12.9 % | +22.2 % | slew 10.0 ps, load 0.50 fF |
| sky130_fd_sc_hd__inv_1 | A->Y | cell_fall | 49 | 2.7 % | +2.7 % | +33.2 % | slew 1500.0 ps, load 0.50 fF |
| sky130_fd_sc_hd__inv_1 | A->Y | fall_transition | 49 | 1.9 % | +1.9 % | +10.0 % | slew 10.0 ps, load 0.50 fF |
| sky130_fd_sc_hd__inv_1 | A | rise_capacitance | 1 | 2.6 % | +2.6 % | +2.6 % | pin A |
| sky130_fd_sc_hd__inv_1 | A | fall_capacitance | 1 | 10.7 % | +10.7 % | +10.7 % | pin A |

## hdll, `lod` netlist (= the CDL with its own sa/sb/sd)

| cell | arc | table | points | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__inv_1 | A->Y | cell_rise | 49 | 8.3 % | +1.6 % | -26.4 % | slew 10.0 ps, load 0.50 fF |
| sky130_fd_sc_hdll__inv_1 | A->Y | rise_transition | 49 | 9.5 % | +1.0 % | -36.6 % | slew 10.0 ps, load 0.50 fF |
| sky130_fd_sc_hdll__inv_1 | A->Y | cell_fall | 49 | 3.1 % | -2.9 % | -79.1 % | slew 1500.0 ps, load 0.50 fF |
| sky130_fd_sc_hdll__inv_1 | A->Y | fall_transition | 49 | 5.6 % | -5.6 % | -44.0 % | slew 10.0 ps, load 0.50 fF |
| sky130_fd_sc_hdll__inv_1 | A | rise_capacitance | 1 | 8.7 % | -8.7 % | -8.7 % | pin A |
| sky130_fd_sc_hdll__inv_1 | A | fall_capacitance | 1 | 1.6 % | +1.6 % | +1.6 % | pin A |

## Where the worst cases are, and why

**Slow input, small load (cell_fall at 1.5 ns, 0.5 fF; −87 % on hd lod).** There the delay is the
small difference of two large terms: the time the input ramp takes between 50 % and the inverter's
switching threshold, and the output node's own lag. A DC sweep of the lod hd inv_1 puts the switching
threshold at Vm = 0.845 V (0.792 V plain), so on a 2.5 ns ramp (1.5 ns 20-80 %) the input passes Vm
76 ps *before* 50 % on the rising edge and 76 ps *after* it on the falling one. Ours: cell_fall
4.1 ps, cell_rise 161.0 ps; shipped: 31.7 ps and 183.3 ps. The rise − fall difference (set by Vm)
agrees: 156.9 ps against 151.6 ps. The sum (set by the output's lag) does not: 165 ps against
215 ps, i.e. the shipped cell lags about 25 ps more on each edge. That is the output-node
capacitance the plain and lod netlists lack (no layout parasitics, no junction geometry): the same
gap shows at fast input and small load (cell_rise −24 %, rise_transition −31 % at 10 ps, 0.5 fF),
and the extracted netlist, which adds it, turns both signs (+13 %, +22 %). A relative error on a
4 ps number says little; in absolute terms the slow/small corner is 28 ps off.

**Pin capacitance.** Without layout the rise capacitance is 13 % low (plain 14 %); the extracted
netlist brings it to +2.6 %.

**Extracted (Magic, with sa/sb).** Closest on cell_fall and the transitions' spread, but rise is
+9 % (median) and rise_transition +13 %: the combined models add a default series resistance
(nrd/nrs) that extraction does not set, which slows the pull-up. Meeting 10 % there is issue 4's
work.

## Held-out direct runs (obtra check), tables fitted for interpolation

Since the tables are fitted to nodes and cell centres (README, "Tables for interpolation"), the same
check reads: hd worst -1.9 / -0.8 / -2.3 / -1.7 % (cell_rise, rise_transition, cell_fall,
fall_transition), hdll -1.7 / +0.2 / -2.1 / -1.5 %; at the cell centre hd -2.7 / +0.3 / -3.0 /
-2.8 %, hdll -1.8 / +2.3 / -2.8 / -2.4 %. Medians against the shipped tables moved by under 1
point (hd lod: 7.6, 9.4, 3.5, 3.9 %). The table below is the earlier run with exact nodes.

### Before the fit (exact nodes)

Three (slew, load) points drawn uniformly in log space inside the grid (fixed seed 2026, never
tuned), plus the geometric centre of the 122-282 ps x 3.6-9.5 fF cell for information. A direct
ngspice run against the bilinear interpolation of our 7x7 table:

| arc type | hd worst (3 points) | hdll worst (3 points) | hd / hdll at the cell centre |
|---|---|---|---|
| cell_rise | −3.4 % | −2.9 % | −4.2 % / −2.8 % |
| rise_transition | −0.9 % | +0.5 % | +0.4 % / +3.0 % |
| cell_fall | −4.3 % | −4.1 % | −5.2 % / −4.7 % |
| fall_transition | −2.8 % | −2.6 % | −3.8 % / −3.2 % |

Every worst is at slew 1245 ps, load 32 fF (hd) / 25 fF (hdll). The errors are the 7x7 grid's own
interpolation error (delay is concave in slew and load between the geometric indices): at the
centre of a mid-grid cell, cell_fall of hd is 5.2 % below the direct run. Halving the time step
changes none of these digits.

## Time

| what | time |
|---|---|
| one standalone single-point deck of hd inv_1 (model load + one transient) | 5.0 s |
| hd inv_1, 7x7, both edges per point (all four tables + Cin), empty cache, 8 cores | 6.0 s |
| same, warm cache | 0.0 s of ngspice (49 hits of 49) |
| same with -j 1 (one process, 49 points) | 6.7 s |
| one point inside a batched worker | about 0.04 s |
| ratio obtra / single point (bench/speed.sh) | 1.41 with cell centres and leakage (87 points), 1.5-1.6 before (target ≤ 2.0) |
| peak ngspice RSS per worker, 7 or 49 points | 79 MB (flat: `destroy all` after each point) |
| CI (.ci/run: build, 47 unit tests, obtra check on an empty cache) | 5 min 51 s (check 243 s: 4045 points, 78 ngspice runs) |

## hdll's slew derate

hdll declares `slew_derate_from_library : 0.75` with 20/80 % thresholds: a table transition t means
a 20-80 % time of 0.75·t, i.e. the 10-90 % time of a linear edge (0.6/0.75 = 0.8). Obtra drives a
ramp of 0-100 % over 1.25·index and writes measured 20-80 % / 0.75. With that reading the hdll
transition medians are 9.5 % (rise) and 5.6 % (fall); reading the index as a plain 20-80 % time
would put every transition 25 % low.
