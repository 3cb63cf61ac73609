<!-- Written by `obtra -j 8 rings --kind cells` at commit dd00c00 (this machine, 8 cores, ngspice-45): out/rings/rings.md, copied whole; the sections after it were added by hand from the runs they name. -->

# Enable-NAND rings (20 stages after the enable gate, tt corner)

Model: f = 1/(2 N d), N = stages + 1, d = V (Kn / In_eff + Kp / Ip_eff) (the ring-oscillator paper by Yamaguchi et al., sections 2.1.1 and 2.2.1, with the delay split into the output's fall and rise). I_eff = (I_full + I_low) / 2 summed over the transistors gated by the stage input in the output's pull-down (n) and pull-up (p) networks of the cell's own netlist, each alone at DC with source and body on its rail: full = |Vgs| V, |Vds| V/2; low = |Vgs| 0.75 V, |Vds| V; tabulated every 5 C and 25 mV, ln I bilinear between. Kn and Kp from two ring runs at the grid points (10 C and 50 mV inside the plane, off the held-out set) whose ln(In_eff / Ip_eff) differ most, chosen from the DC currents alone. Every ring run: a coarse transient sizes the measured one (maximum step 1/8 of the stage delay, 9 periods); the probe must swing below 10 % and above 90 % of the supply and the period over cycles 2..4 must match that over cycles 4..6 within 0.5 %.

Held-out: the four corners of 1.2..1.95 V x -40..125 C and 20 points drawn with seed 27 (24 per ring), none used in calibration. Sensitivity: the largest change of f over the four corners at half the time step and at a tenth of reltol.

| lib | cell | netlist | Kn (fF) | Kp (fF) | calibration | n | median | worst | worst at | step/2 | reltol/10 | model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | nand2_1 | lod | 2.834 | 0.428 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.57 % | +2.7 % | 45.1 C, 1.525 V | +0.11 % (125 C 1.950 V) | +0.01 % (125 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hdll | nand2_1 | lod | 3.241 | 0.446 | 115 C 1.900 V, -30 C 1.250 V | 24 | 0.66 % | -2.9 % | -40 C, 1.950 V | +0.10 % (125 C 1.950 V) | +0.01 % (125 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | inv_1 | lod | 2.009 | 0.339 | 115 C 1.900 V, -30 C 1.250 V | 24 | 2.85 % | -7.3 % | 125 C, 1.200 V | +0.11 % (-40 C 1.950 V) | +0.04 % (-40 C 1.950 V) | **left out** |
| hdll | inv_1 | lod | 2.304 | 0.366 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.03 % | -3.9 % | 125 C, 1.200 V | +0.10 % (125 C 1.950 V) | +0.02 % (125 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | inv_8 | lod | 19.342 | 3.614 | 115 C 1.900 V, -30 C 1.250 V | 24 | 2.49 % | +4.2 % | -40 C, 1.950 V | +0.12 % (125 C 1.950 V) | +0.02 % (125 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hdll | inv_8 | lod | 22.127 | 3.852 | 115 C 1.900 V, -30 C 1.250 V | 24 | 0.64 % | +2.2 % | 45.1 C, 1.525 V | +0.11 % (125 C 1.950 V) | +0.01 % (125 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | nor3_2 | lod | 8.498 | 4.615 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.83 % | +5.7 % | 125 C, 1.200 V | +0.30 % (-40 C 1.200 V) | -0.03 % (-40 C 1.200 V) | **left out** |
| hdll | nor3_2 | lod | 11.154 | 4.475 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.72 % | -4.7 % | -40 C, 1.950 V | +0.26 % (-40 C 1.950 V) | +0.06 % (-40 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | a21oi_2 | lod | 9.144 | 2.169 | 115 C 1.900 V, -30 C 1.250 V | 24 | 0.74 % | +3.2 % | 81.5 C, 1.355 V | +0.17 % (-40 C 1.950 V) | +0.03 % (-40 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hdll | a21oi_2 | lod | 11.080 | 2.141 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.44 % | -4.7 % | -40 C, 1.950 V | +0.16 % (-40 C 1.950 V) | +0.05 % (-40 C 1.200 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | xor2_1 | lod | 6.808 | 1.692 | 115 C 1.900 V, -30 C 1.250 V | 24 | 2.12 % | +3.8 % | 45.1 C, 1.525 V | +0.19 % (125 C 1.200 V) | +0.03 % (-40 C 1.200 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hdll | xor2_1 | lod | 8.277 | 1.681 | 115 C 1.900 V, -30 C 1.250 V | 24 | 0.73 % | +3.6 % | 81.5 C, 1.355 V | +0.19 % (125 C 1.200 V) | +0.01 % (125 C 1.200 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | mux2i_1 | lod | 4.566 | 1.247 | 115 C 1.900 V, -30 C 1.250 V | 24 | 2.01 % | -5.0 % | -40 C, 1.950 V | +0.11 % (125 C 1.950 V) | -0.02 % (-40 C 1.200 V) | **left out** |
| hdll | mux2i_1 | lod | 5.417 | 1.237 | 115 C 1.900 V, -30 C 1.250 V | 24 | 2.82 % | -7.1 % | -40 C, 1.950 V | +0.10 % (125 C 1.950 V) | +0.04 % (-40 C 1.200 V) | **left out** |
| hd | nand2_1 | plain | 2.867 | 0.460 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.15 % | +2.9 % | 45.1 C, 1.525 V | +0.11 % (125 C 1.950 V) | -0.02 % (-40 C 1.200 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hdll | nand2_1 | plain | 3.255 | 0.400 | 115 C 1.900 V, -30 C 1.250 V | 24 | 0.93 % | -2.6 % | -40 C, 1.950 V | +0.10 % (125 C 1.950 V) | +0.01 % (125 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | inv_1 | plain | 2.015 | 0.402 | 115 C 1.900 V, -30 C 1.250 V | 24 | 2.15 % | +4.3 % | -40 C, 1.950 V | +0.11 % (125 C 1.950 V) | +0.02 % (125 C 1.200 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hdll | inv_1 | plain | 2.317 | 0.355 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.09 % | -4.2 % | 125 C, 1.200 V | +0.10 % (125 C 1.950 V) | +0.02 % (125 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | inv_8 | plain | 19.043 | 3.873 | 115 C 1.900 V, -30 C 1.250 V | 24 | 2.29 % | +3.8 % | -40 C, 1.950 V | +0.12 % (125 C 1.950 V) | +0.02 % (125 C 1.200 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hdll | inv_8 | plain | 21.687 | 3.565 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.11 % | -2.9 % | 125 C, 1.200 V | +0.12 % (125 C 1.950 V) | +0.02 % (125 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | nor3_2 | plain | 8.883 | 4.372 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.76 % | +6.0 % | 125 C, 1.200 V | +0.23 % (125 C 1.200 V) | -0.03 % (-40 C 1.200 V) | **left out** |
| hdll | nor3_2 | plain | 11.920 | 3.910 | 115 C 1.900 V, -30 C 1.250 V | 24 | 0.86 % | +3.6 % | 81.5 C, 1.355 V | +0.20 % (125 C 1.200 V) | -0.27 % (-40 C 1.200 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | a21oi_2 | plain | 8.920 | 2.309 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.05 % | +3.1 % | 81.5 C, 1.355 V | +0.17 % (-40 C 1.950 V) | -0.18 % (-40 C 1.200 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hdll | a21oi_2 | plain | 11.100 | 1.903 | 115 C 1.900 V, -30 C 1.250 V | 24 | 0.88 % | -3.8 % | -40 C, 1.950 V | +0.19 % (-40 C 1.200 V) | +0.08 % (-40 C 1.200 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | xor2_1 | plain | 6.328 | 2.011 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.21 % | +3.7 % | 81.5 C, 1.355 V | +0.19 % (-40 C 1.950 V) | +0.02 % (-40 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hdll | xor2_1 | plain | 7.804 | 1.757 | 115 C 1.900 V, -30 C 1.250 V | 24 | 0.70 % | +3.0 % | 45.1 C, 1.525 V | +0.22 % (-40 C 1.200 V) | +0.01 % (-40 C 1.950 V) | served (-40..125 C x 1.2..1.95 V, 20 stages) |
| hd | mux2i_1 | plain | 4.778 | 1.139 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.64 % | +5.4 % | 125 C, 1.200 V | +0.11 % (125 C 1.950 V) | +0.06 % (-40 C 1.200 V) | **left out** |
| hdll | mux2i_1 | plain | 5.848 | 0.990 | 115 C 1.900 V, -30 C 1.250 V | 24 | 1.70 % | -5.9 % | -40 C, 1.950 V | +0.11 % (125 C 1.950 V) | +0.01 % (125 C 1.950 V) | **left out** |

Left out (past 5 % somewhere on the held-out set, or no model; not written, `predict ring` refuses them):

- hd inv_1 lod: worst -7.3 % at 125 C, 1.200 V, median 2.85 %, n 24 (ring_model/tt/hd/lod/inv_1/x20/frequency; out/rings/rejected/hd_inv_1_lod_tt_x20.md)
- hd nor3_2 lod: worst +5.7 % at 125 C, 1.200 V, median 1.83 %, n 24 (ring_model/tt/hd/lod/nor3_2/x20/frequency; out/rings/rejected/hd_nor3_2_lod_tt_x20.md)
- hd mux2i_1 lod: worst -5.0 % at -40 C, 1.950 V, median 2.01 %, n 24 (ring_model/tt/hd/lod/mux2i_1/x20/frequency; out/rings/rejected/hd_mux2i_1_lod_tt_x20.md)
- hdll mux2i_1 lod: worst -7.1 % at -40 C, 1.950 V, median 2.82 %, n 24 (ring_model/tt/hdll/lod/mux2i_1/x20/frequency; out/rings/rejected/hdll_mux2i_1_lod_tt_x20.md)
- hd nor3_2 plain: worst +6.0 % at 125 C, 1.200 V, median 1.76 %, n 24 (ring_model/tt/hd/plain/nor3_2/x20/frequency; out/rings/rejected/hd_nor3_2_plain_tt_x20.md)
- hd mux2i_1 plain: worst +5.4 % at 125 C, 1.200 V, median 1.64 %, n 24 (ring_model/tt/hd/plain/mux2i_1/x20/frequency; out/rings/rejected/hd_mux2i_1_plain_tt_x20.md)
- hdll mux2i_1 plain: worst -5.9 % at -40 C, 1.950 V, median 1.70 %, n 24 (ring_model/tt/hdll/plain/mux2i_1/x20/frequency; out/rings/rejected/hdll_mux2i_1_plain_tt_x20.md)

Time: 1713 s for 728 ring points, the 224 runs of the sensitivity columns and the drive currents at DC, on 8 workers.

## The check's sample

`obtra check` runs the 14 lod rings at the first six points of this held-out set (the plane's four
corners, then 37.2 C 1.488 V and 81.5 C 1.355 V), with the same calibration pair (chosen off the
whole set), under the ids `ring_model/tt/<lib>/lod/<cell>/x20/sample6/frequency`. From the runs
above: hd inv_1 -7.3 %, hd nor3_2 +5.7 %, hd mux2i_1 -5.0 % (-5.03 %) and hdll mux2i_1 -7.1 % miss
there too (listed, by `obtra check`); the other ten are within 5 % (largest hdll a21oi_2 and hdll
nor3_2, -4.7 % at -40 C 1.95 V).

## Numerical sensitivity

Every ring point runs a coarse transient (maximum step half a guessed stage delay) whose period
sizes the measured one: maximum step 1/8 of the measured stage delay, 9 periods. The table's last
two columns are the largest change of f over the plane's four corners when the measured run takes
half that step (+0.10 to +0.30 %) and a tenth of ngspice's reltol (-0.27 to +0.08 %): both well
inside the 5 % bound. The step was chosen from hand-written decks of the hd inv_8 ring at 25 C 1.8
V (stage delay 32 ps) against a run at 2.5 ps and reltol 1e-4: +0.14 % at a 5 ps step (1/6.4 of the
delay), +0.66 % at 10 ps, +2.9 % at 20 ps; ngspice's own step control with no maximum step gave
+13 %. Every run must also swing below 10 % and above 90 % of the supply at the probe and repeat its
period within 0.5 % (cycles 2..4 against 4..6); none of the 952 ring runs above (728 and the 224 of the sensitivity columns) failed either check.

## How the form was chosen (a development set, not the held-out one)

The form and the calibration rule were chosen on a development run, `obtra -j 8 rings --kind cells
--seed 1027 --held-out 30 --no-sensitivity` at 3c11614 (the same 28 rings at the plane's four
corners and 30 points drawn with seed 1027), before the held-out set above (seed 27) was run once,
at dd00c00. The comparisons on it were made by ad-hoc Python scripts over that run's CSV files and
over DC decks written from its kept network decks (not committed; `scripts/ring_form_study.py` is
the committed part: it compares effective-current definitions on any `obtra rings` output). Each
form was calibrated at the same two points (115 C 1.9 V, -30 C 1.25 V), then judged on the other 34:

| currents and form (two constants per ring) | rings within 5 % | worst |
|---|---|---|
| whole pull-down and pull-up networks of the cell at DC (stacks seen), I_eff = mean(full, low) (3c11614) | 10 of 28 | -15.0 % (hdll xor2_1 plain, 125 C 1.2 V) |
| the same networks, I_eff = full only (|Vgs| V, |Vds| V/2) | 2 of 28 | 12.4 % |
| the stage's first input transistor alone, I_eff = mean(full, low) (the issue's study) | 21 of 28 | -7.4 % (hd inv_1 lod, 125 C 1.2 V) |
| every input transistor of the stage summed, the same form | 21 of 28 | -7.4 % (hd inv_1 lod) |
| single transistors, the best of every pair of probes (|Vgs|, |Vds|) in {0.5..1} x {0.25..1} x V and weights 1/4..3/4 | - | 7.3 % |
| single transistors, full only | 0 of 28 | 20.4 % |
| the stage's whole DC surface I(Vin, Vout) integrated quasi-statically over a chain (one node capacitance, best value) | 0 of 28 | 23.8 % |
| the same with a fixed delay d0 beside the capacitance | 0 of 28 | 33.1 % |

Even the best calibration pair among the development points, chosen per ring with the answers
known, leaves hd inv_1 lod (5.3 %), hdll mux2i_1 lod (6.2 %) and hdll mux2i_1 plain (5.0 %) past
5 %: the miss is the form's, not the calibration rule's. The summed form was kept, restricted to the
transistors of the output's own channel-connected network (the development sum also held xor2_1's
input transistors that drive its internal node; for plain netlists the two differ by a scale that
Kn and Kp absorb). The same seven rings miss on the development set and on the held-out set.

## Not done

- The seven rings above are left out and listed in tests/not_yet_met.tsv (by `obtra rings`, and the
  four lod ones in the check's sample by `obtra check`).
- No form tried here passes all 28; forms with a third fitted constant were not tried (the mission
  sets two per ring).
- The rings run at tt only; ss and ff stay on the list as not built (issue 34).
