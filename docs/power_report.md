# Internal power (rise_power / fall_power)

Session 6. Every number from this project's ngspice-45 runs (combined models, tt, 25 C, 1.8 V
unless named), on this machine (8 cores).

## What is measured

The NLDM transient of each (slew, load) point already drives both input edges and lets the output
settle after each. Four more `.measure`s per point (`templates/tran_arc_point.sp`):

- `e_r`, `e_f`: the charge drawn from the supply source over each edge's window (from the input
  ramp to the next edge, and to the end of the transient);
- `iq_r`, `iq_f`: the supply current averaged over the last quarter of each window, the settled
  state's leakage. A single sample at the window's end was tried first: on hd xor2_1 at 0.5 fF it
  carried +-0.6 uA of step-to-step ringing (the sign changed from point to point) and moved
  fall_power by up to 1.3 fJ of a 17 fJ cycle. The average there still holds 23 nA of a slow
  internal-node tail (the DC leakage is 2 pA), which takes 0.05 fJ off rise_power.

Edge energy = VDD * charge - VDD * iq * window - C_load * VDD^2 / 2. The last term is the kit's own
convention, read off its tables: hd inv_1 fall_power is -0.294 pJ at 0.181 pF (C*V^2/2 = 0.293 pJ)
and rise_power +0.298 pJ. With it, rise_power + fall_power + C_load * VDD^2 is the supply energy of
one output cycle, which is what OpenSTA adds up (switching power C*V^2/2 per transition).

Tables hold the mean over a group's side states (timing keeps the worst). One `internal_power`
group per related pin where the shipped cell has no `when` (hd: xor2_1 A and its two timing
senses share one group, their tables averaged), one per `when` where it has (hdll). Input-pin
("hidden") power tables are not characterised.

Because each edge's value crosses zero (fall_power goes from a few fJ positive at small loads to
-C*V^2/2), errors are reported for the **energy per output cycle** (rise_power + fall_power),
relative, and for each edge **as a share of that cycle energy**.

## Held-out (slew, load), adaptive fine grid

`obtra heldout --lib hd|hdll --cells twins --points 6`: off-grid points against direct runs, table
looked up bilinearly as STA does.

| lib | table | points | median | worst | largest abs error | worst at |
|---|---|---|---|---|---|---|
| hd | cell_fall | 108 | 0.08 % | -1.0 % | 3.93 ps | nor3_2 B->Y (-) slew 806.2 ps, load 2.03 fF (table 59.08 ps, direct 59.67 ps) |
| hd | cell_rise | 108 | 0.02 % | -0.6 % | 5.47 ps | inv_1 A->Y (-) slew 1399.9 ps, load 53.71 fF (table 946.58 ps, direct 952.05 ps) |
| hd | fall_power | 108 | 0.03 % | -0.4 % | 0.083 fJ | inv_8 A->Y (-) slew 55.9 ps, load 4.95 fF (table 44.546/-25.647 fJ, direct 44.524/-25.564 fJ) |
| hd | fall_transition | 108 | 0.11 % | -0.8 % | 2.19 ps | xor2_1 B->X (-) slew 69.5 ps, load 1.05 fF (table 27.29 ps, direct 27.50 ps) |
| hd | internal energy/cycle | 108 | 0.06 % | +0.7 % | 0.100 fJ | inv_1 A->Y (-) slew 1399.9 ps, load 53.71 fF (table 92.710/-88.378 fJ, direct 92.694/-88.390 fJ) |
| hd | rise_power | 108 | 0.03 % | +0.4 % | 0.063 fJ | inv_1 A->Y (-) slew 1399.9 ps, load 53.71 fF (table 92.710/-88.378 fJ, direct 92.694/-88.390 fJ) |
| hd | rise_transition | 108 | 0.04 % | -1.0 % | 2.36 ps | inv_8 A->Y (-) slew 55.9 ps, load 4.95 fF (table 19.19 ps, direct 19.39 ps) |
| hdll | cell_fall | 132 | 0.08 % | -0.9 % | 3.94 ps | mux2i_1 A0->Y when (A1&!S) slew 1293.6 ps, load 2.74 fF (table 108.36 ps, direct 109.35 ps) |
| hdll | cell_rise | 132 | 0.02 % | -0.5 % | 3.90 ps | nand2_1 A->Y when (B) slew 1344.9 ps, load 5.95 fF (table 385.22 ps, direct 387.16 ps) |
| hdll | fall_power | 132 | 0.03 % | +0.5 % | 0.092 fJ | inv_8 A->Y (-) slew 55.9 ps, load 4.43 fF (table 47.641/-27.665 fJ, direct 47.687/-27.757 fJ) |
| hdll | fall_transition | 132 | 0.11 % | -1.6 % | 1.88 ps | a21oi_2 B1->Y when (!A1&A2) slew 29.4 ps, load 0.53 fF (table 8.44 ps, direct 8.58 ps) |
| hdll | internal energy/cycle | 132 | 0.06 % | -0.5 % | 0.084 fJ | a21oi_2 B1->Y when (!A1&A2) slew 44.8 ps, load 0.61 fF (table 12.886/-5.472 fJ, direct 12.886/-5.437 fJ) |
| hdll | rise_power | 132 | 0.03 % | -0.2 % | 0.064 fJ | inv_8 A->Y (-) slew 55.9 ps, load 4.43 fF (table 47.641/-27.665 fJ, direct 47.687/-27.757 fJ) |
| hdll | rise_transition | 132 | 0.01 % | -0.9 % | 5.13 ps | a21oi_2 B1->Y when (!A1&A2) slew 158.5 ps, load 0.72 fF (table 59.50 ps, direct 60.06 ps) |

Measured in 485 s (hd, 9163 points) and 740 s (hdll, 8579 points) of ngspice on 5 workers beside other runs. Timing rows are the same runs' (a second draw beside `docs/heldout_report.md`); rise_power and fall_power are shares of the direct energy per cycle. On the kit's 7x7 grid the cycle energy interpolates less well, since it is the small difference of two edges of +-C*V^2/2: `obtra check` reads hd inv_1's shipped-grid Liberty back at 3 points and finds +3.6 % (1.23 ns, 45.8 fF), within its 5 % bound; a planted swap of rise_power and fall_power is caught there at 12304 %.

## OpenSTA's report_power against ngspice

`obtra paths` (and `obtra check`): the 8-cell chain (inv_1, nand2_1, nor3_2, a21oi_2, xor2_1,
mux2i_1, inv_8, inv_1; side inputs tied), one input cycle (a rise and a fall, 0.1 ns input, 5 fF
output load), 47 C 1.71 V. OpenSTA reads our Liberty, every driven net gets two transitions per
period (`set_power_activity -pins`: OpenSTA's own propagation halved the activity at each nand2 /
nor3 stage, since it does not take the tied side inputs as constants), `report_power` total times
the period, against the supply energy of the same ngspice run over the same window.

| lib | netlist / wires | OpenSTA total (internal + switching) | ngspice supply energy | error |
|---|---|---|---|---|
| hd | lod, no wires | 198.92 fJ (83.45 + 115.47) | 205.76 fJ | -3.3 % |
| hdll | lod, no wires | 208.77 fJ (85.27 + 123.50) | 216.54 fJ | -3.6 % |
| hd | extracted cells, routed 25 um apart (OpenRCX SPEF) | 360.75 fJ (131.78 + 228.98) | 370.21 fJ | -2.6 % |
| hdll | extracted cells, routed (hd tech LEF) | 351.72 fJ (136.76 + 214.96) | 362.34 fJ | -2.9 % |

Held to the path-delay bound (10 %) in `obtra check`. Leakage is below 1e-4 of the totals. The
remaining -3 % is the same sign and size in both libraries, with and without wires; it is not the
table lookup (held-out 0.7 % worst) and not leakage. Not explained yet: the switching part rests on
each pin's one `capacitance` (the mean of the rise and fall charge over our characterisation's
ideal input ramp), while in the chain a stage's input is driven by the stage before it.


## Against the shipped tables (tt 25 C 1.8 V, every entry at the shipped nodes)

Energy per output cycle, every entry of every internal_power group (`obtra compare --process tt`, shipped grid, tt_025C_1v80 and hd tt_100C_1v80):

| lib | netlist | entries | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|
| hd | plain | 1470 | 26.5 % | -24.7 % | +151.3 % | tt_100C_1v80, S->Y, slew 1500.0 ps, load 0.50 fF |
| hd | lod | 1470 | 26.1 % | -24.3 % | +153.5 % | tt_100C_1v80, S->Y, slew 1500.0 ps, load 0.50 fF |
| hd | junction | 1470 | 11.0 % | -6.9 % | +177.8 % | tt_100C_1v80, S->Y, slew 1500.0 ps, load 0.50 fF |
| hd | extracted | 1470 | 11.0 % | +9.9 % | +210.2 % | tt_025C_1v80, A->Y, slew 1500.0 ps, load 181.28 fF |
| hdll | plain | 1078 | 26.3 % | -21.3 % | +102.9 % | tt_025C_1v80, A->Y when (B), slew 122.5 ps, load 114.68 fF |
| hdll | lod | 1078 | 28.8 % | -24.3 % | +101.8 % | tt_025C_1v80, A->Y when (B), slew 122.5 ps, load 114.68 fF |
| hdll | junction | 1078 | 15.0 % | -4.1 % | +155.9 % | tt_025C_1v80, A->Y when (B), slew 122.5 ps, load 114.68 fF |
| hdll | extracted | 1078 | 18.3 % | +18.3 % | +233.8 % | tt_025C_1v80, A->Y when (B), slew 122.5 ps, load 114.68 fF |

Per cell at tt_025C_1v80, median |error| (signed median):

| lib | cell | plain | lod | junction | extracted |
|---|---|---|---|---|---|
| hd | a21oi_2 | 27.3 % (-27.3 %) | 27.1 % (-27.1 %) | 11.0 % (-11.0 %) | 9.4 % (+1.9 %) |
| hd | inv_1 | 44.5 % (-43.4 %) | 39.4 % (-39.0 %) | 16.5 % (-15.1 %) | 10.7 % (+9.7 %) |
| hd | inv_8 | 31.2 % (-30.5 %) | 31.4 % (-30.5 %) | 19.8 % (-17.5 %) | 7.0 % (+6.7 %) |
| hd | mux2i_1 | 29.8 % (-22.4 %) | 30.0 % (-22.3 %) | 12.7 % (-3.5 %) | 11.1 % (+11.1 %) |
| hd | nand2_1 | 27.8 % (-26.6 %) | 26.6 % (-25.8 %) | 8.3 % (-3.9 %) | 27.6 % (+27.6 %) |
| hd | nor3_2 | 30.4 % (-30.4 %) | 30.0 % (-30.0 %) | 13.6 % (-13.6 %) | 5.7 % (+5.1 %) |
| hd | xor2_1 | 17.4 % (-17.4 %) | 16.6 % (-16.6 %) | 10.2 % (+10.2 %) | 38.3 % (+38.3 %) |
| hdll | a21oi_2 | 9.1 % (-6.0 %) | 12.3 % (-7.7 %) | 16.9 % (+16.9 %) | 34.4 % (+34.4 %) |
| hdll | inv_1 | 44.1 % (-44.1 %) | 44.1 % (-44.1 %) | 22.8 % (-19.8 %) | 6.2 % (+3.6 %) |
| hdll | inv_8 | 37.2 % (-34.7 %) | 38.5 % (-36.0 %) | 24.4 % (-23.3 %) | 4.2 % (+2.3 %) |
| hdll | mux2i_1 | 17.0 % (-2.7 %) | 19.2 % (-6.0 %) | 15.7 % (+15.7 %) | 33.9 % (+33.9 %) |
| hdll | nand2_1 | 30.2 % (-29.6 %) | 31.2 % (-30.3 %) | 11.7 % (-10.7 %) | 18.2 % (+18.2 %) |
| hdll | nor3_2 | 26.4 % (-26.4 %) | 29.4 % (-29.4 %) | 10.2 % (-10.0 %) | 7.2 % (+7.2 %) |
| hdll | xor2_1 | 37.3 % (-37.3 %) | 38.4 % (-38.4 %) | 16.4 % (-16.4 %) | 3.4 % (+3.1 %) |

Reading the table:
- The kit netlists (`plain`, `lod`) carry no drain/source areas, so BSIM4 leaves out the junction
  capacitance that every output and internal node switches: their energy per cycle is 21-25 % low
  in the signed median. `junction` puts the layout's areas back and halves the error; `extracted`
  adds Magic's wiring capacitance and overshoots (+10 % hd, +18 % hdll).
- hd mux2i_1 S->Y stays high in every variant (+38 % lod, +105 % extracted at tt 25 C): S drives the
  cell's internal inverter on every toggle; how the kit split that energy between its S pin and
  S->Y groups is not known here (input-pin power is not characterised by Obtra).
- The per-edge split differs more than the sum: for hd nand2_1 A->Y (junction) the cycle energy's
  signed median is -2.5 % but rise_power's is +57 % and fall_power's -57 % of it, so the kit assigns part of the
  stack node's charge to the other edge. OpenSTA adds both edges, so the path energy above does not
  depend on the split.
- Full rows (rise_power and fall_power per arc as shares of the cycle) are in each `obtra liberty`
  report; every shipped tt entry is in `out/compare/errors.csv` after the compare run.
