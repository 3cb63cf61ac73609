# Obtra — Oscillator-Based Temperature and Rail Analysis

```sh
scripts/deps.sh && cmake -S . -B build && cmake --build build -j "$(nproc)" && build/obtra liberty --lib hd --cells inv_1
scripts/deps.sh && cmake -S . -B build && cmake --build build -j "$(nproc)" && ctest --test-dir build -j "$(nproc)" --output-on-failure && build/obtra check
```

The first command builds Obtra and characterises the default sample, sky130_fd_sc_hd inv_1 at tt,
25 C, 1.8 V: it writes `out/lib/obtra_sky130_fd_sc_hd__tt_025C_1v80_lod_fine.lib` and a comparison
with the shipped tt_025C_1v80 tables in `out/reports/`. The second runs the unit tests (GoogleTest via
ctest) and `obtra check`, the acceptance run CI calls. Both need `$PDK_ROOT` (sky130A and
sky130_fd_sc_hdll; `/opt/pdk` on the chip machine), ngspice and OpenSTA (`sta`) on PATH.

Obtra is a C++17 kit that characterises SkyWater sky130 devices and standard cells with ngspice,
comparing sky130_fd_sc_hdll cells with their sky130_fd_sc_hd twins. Every number it writes comes
from its own ngspice runs; the shipped Liberty files are read only for header facts (units,
thresholds, slew derate, templates, each cell's grid, pins, functions) and as the reference that
reports compare against.

## Commands

```
obtra [-j N] [--no-cache] [--cache-dir D] [-q] [--keep-decks] [--whole-models] [--job-list F]
      [--gate-results F] <subcommand>
  cells --twins   the seven twin cells in hd and hdll: presence, pins, device sizes
  liberty         --lib hd|hdll --corner tt --temp 25 --vdd 1.8 --cells inv_1[,..]|twins
                  --netlist plain|lod|junction|extracted --flavour shipped|svt|lvt --grid fine|shipped
                  --out F.lib --report F.md   (twins: the seven twin cells and buf_1, which ABC's
                  mappers need; at the reference corner's own condition only the cells that pass)
                  --cell-netlist CELL=F.spice: CELL from the .subckt of its kit name in F (the kit
                  cell's pins; used as written) in place of the kit's netlist, named in the header
  verify FILE.lib any Liberty file (ours, an edited copy, the kit's) against direct ngspice runs of the
                  kit netlists at the file's own corner, T and V: every table at --points off-grid
                  points per arc and at each index point, pin capacitance, leakage, and its pins,
                  arcs and states against the kit cell's (--netlist, --cells, --report); worst and
                  median per cell and kind, non-zero exit on a miss
  compare         our Liberty at every shipped corner of a process (--process tt), every table entry
                  against the kit's: per cell/arc type/library medians and worsts, errors.csv, histograms
  scaling         delay of every arc against supply (1.2..1.95 V) and temperature (-55..150 C, outside
                  -40..125 flagged); temperature-inversion supply per arc
  steps           the step study: every point of a characterisation's final grids again at half its
                  maximum step and at a tenth of reltol (--runs), the change per kind (step_converged)
  heldout         our Liberty at one (corner, T, V), every arc, looked up at off-grid (slew, load)
                  points against direct ngspice runs (worst and median per cell and table)
  tvcheck         held-out (slew, load, T, V): libraries on a 4x4 T x V grid interpolated, vs ngspice
                  (--cells inv_1[,..]|twins; worst over side states as in heldout)
  paths           Yosys maps an adder onto each library; OpenSTA times it, writes and reads SDF; an
                  8-cell path timed by OpenSTA against ngspice, and its energy per input cycle
                  (OpenSTA report_power) against ngspice's supply energy; --routed: placed, routed and
                  extracted by OpenROAD, the SPEF read by OpenSTA and simulated by ngspice
  devices         sweeps of the five sky130_fd_pr FETs at the twin-cell sizes; subthreshold and
                  alpha-power fits, look-up tables, Taylor check, current floor, held-out replay
  rings           --kind cells,leak: enable-NAND rings of the twins (20 stages) and the N_leak /
                  Standard leakage rings (5 stages); f = 1/(2 N d) models, held-out errors
  tsense          N_leak ring 10..100 C every 5 C at each --corners/--vdds; ln F = a/T + b from
                  20 and 80 C, the tt-shape correction, estimate errors and a plot
  predict device  --device nfet_01v8 [--w --l] --vgs --vds [--vsb] --temp [--lut]   -> A
                  (pfet voltages all as magnitudes or all signed, stderr says which; the region on
                  stderr; refuses outside what `devices` served: moderate inversion for a law,
                  below a floor, outside a range, a model left out)
  predict ring    --lib hd --cell inv_1 --vdd --temp [--stages] [--leak]            -> Hz
                  (inside the model's served box and at its own stage count only; a model left
                  out is refused with its measured error; stderr names the constants Kn and Kp,
                  the calibration points and the drive currents it used at that point)
  check           the acceptance run CI calls: every gate of tests/gates.tsv it measures, then the
                  not-yet-met list with this run's values; non-zero exit on any failure
                  (--not-yet-met F); --full adds the hdll 8-cell path and the routed paths
  run-batch F     one line of a --job-list: run that ngspice batch, store its points in the cache
```
Progress lines go to stderr; `obtra <subcommand> --help` lists every option. Errors are one line
(`obtra: error: ...`) and exit 1; files are written to a temporary name and renamed, so a failed
run leaves earlier results intact. `bench/speed.sh` times obtra against a single-point deck.
Plots: `scripts/plot.py` (matplotlib; Debian's `python3-matplotlib`, run by /usr/bin/python3 or
`$OBTRA_PYTHON`); obtra calls it itself and goes on without pictures if it is missing.

**`obtra verify FILE.lib`** checks a Liberty file, whoever wrote it, against Obtra's own ngspice runs
of the kit netlists (`--netlist`, default lod) at the condition the file states: the library (hd or
hdll) from its cell names (`<kit cell>_obtra_svt`/`_lvt` cells run with those devices), the process
corner from its library and operating_conditions names, temperature and supply from `nom_temperature`
and `nom_voltage`, cross-checked with the operating_conditions group and the name; a disagreement or
a missing fact is a one-line error (`--corner`, `--temp`, `--vdd` stand in only for a fact the file
does not state). Combinational cells only (a sequential cell is an error; `--cells` leaves it out).
Each cell_rise, cell_fall, rise_transition and fall_transition table (the one the file's
timing_sense selects, in its own units) is looked up at 6 off-grid points per arc (`--points`,
`--seed`) inside the arc's shipped grid and read at every one of its index points; internal_power as
the energy per output cycle and each edge's share of it; each input pin's capacitance,
rise_capacitance and fall_capacitance against the input charge of the same runs (the median over the
table's index points, the mean over the pin's arcs, as the writer takes it); each `leakage_power`
`when` and `cell_leakage_power` against the DC leakage of the kit cell's states. Every kind is gated
per cell by `direct_worst` (worst within 5 %); a pin, timing group, `when` or leakage state the kit
cell lacks, or a kit pin, arc or state the file lacks, is counted by `liberty_arcs` (bound 0) and
named; so is a table whose indices reach past ten times the kit's grid of the arc (a time unit
1000x off), which is then not run at its own index points (its off-grid points still judge its
values). The report (`out/reports/verify_<file>.md`, `--report`) gives the worst with where and the
median per cell and kind, and the off- and on-grid worsts apart. On a file Obtra wrote from the same
netlist the index points run the characterisation's own decks, so they come from the cache (hd and
hdll inv_1,nand2_1 on the fine grid: 520 of 520 each). An input pin's own internal_power (the kit's
power_inputs_1 tables) is measured by no run: the report lists it as not compared. `obtra check`'s
Liberty read-back (hd and hdll inv_1) runs the same code.

## Gates and the figures not yet met

Every bound on a measured figure is a **gate**, declared once in `tests/gates.tsv` (id, what it
measures, unit, statistic worst or median, side, bound, the kinds of value it applies to, where
the bound comes from) and evaluated by one function (`src/report/gate.cc`) that `obtra check`,
`obtra paths` and the unit tests share. Sides: `both` bounds a signed error on + and − (|x| ≤
bound), `upper` a count (warnings ≤ 0). A planted fault (tests/faults/) is caught when the gate it
names fails by a value past that gate's bound. An empty sample, a NaN or an infinity fails the gate with a message naming it.
Each evaluation is an instance with an id (`ring_model/tt/hd/lod/inv_1/x20/frequency`).

**Only what passes ships.** Each subcommand that writes a model judges it against its gate first
and writes only what passes; what misses is left out of the model files, named with its measured
error (worst and median, with where) in the report and in a `rejected/` folder beside the models,
and `predict` refuses it in one line (exit 1) that quotes that note:
- `obtra rings`: a ring model whose worst on the report's whole held-out set (24 (T, V) points: the
  four corners of 1.2..1.95 V x -40..125 C and 20 drawn with seed 27) is past 5 % is not written; a model that passes states its served box (the span of its calibration
  and held-out points, at its own stage count) and `predict ring` answers inside it only. The N_leak
  model is served on the widest supply interval around its calibration supply in which every
  held-out point and the 1.8 V sweep pass: 10..100 C x 1.692..1.897 V (below 1.692 V it misses by
  up to -20.1 %, above 1.897 V by +5.2 %). The Standard ring has no model (supply sensitivity only).
- `obtra devices`: each device's `<key>_<corner>.served.json` states, per model (subthreshold law,
  alpha-power law, LUT), the temperature, Vgs, Vds and Vsb ranges and the current floor its held-out
  replay covered and passed; `predict device` refuses outside it (moderate inversion for a law, below
  a floor, outside a range), a model in `rejected/`, and a model file changed since.
- `obtra liberty` and `obtra compare`: a cell whose tables miss the gate that checks them at a
  shipped corner (`shipped_median`, or `extracted_median` for Magic-extracted cells) is left out of
  that corner's file; the file's header comment and the report name it.
- Every subcommand that measures a figure against a bound (`rings`, `devices`, `tsense`,
  `liberty`, `compare`, `heldout`, `tvcheck`, `paths`, `check`) ends with its gate table and a last
  line that says what passed; an unlisted miss exits non-zero and says so on that line.

**`tests/not_yet_met.tsv`** is the one list: every figure measured past its bound (what it names is
left out, as above) and every item the mission asks for that is not built yet, one row each, with
its bound, the value at the last run (worst or median, with where), the run that measures it (`by`:
`obtra check`, another command, a test script such as `tests/faults/run_fixed.sh`, or `not built`) and why, with a pointer to the report. A failing gate
fails the run unless its id is listed; a listed gate that passes fails the run too (remove its row
in the same commit); a listed miss that grew past its recorded value by more than the gate's bound
fails (a listed miss cannot grow without limit: with the LUT's falling-axis test removed, the
listed rows swelled to 1e70 % and still counted as listed before this rule); and a row of `by`
`obtra check` that the check did not measure fails it. `.ci/run` prints the list last, with this
run's values beside the recorded ones. **No release while the list holds a row**: `obtra
--version` says "development: N rows not yet met", and `scripts/release.sh` (which tags
`v<version>`) refuses; `--dry-run` says which.

Today the list holds 135 rows: the step study of hd a31oi_4 at a tenth of reltol (no value: the run
stops at "Timestep too small"; measured by `obtra steps`; issue 42), two planted faults that survive (the doubled nfet length of hd and
of hdll inv_1 moves the cell_fall median against the kit's tables only to 22.9 / 22.5 %, inside the
25 % of `shipped_median`; the read-back catches it; measured by `tests/faults/run_fixed.sh`,
`docs/faults_report.md`), 7 of the 28 cell-ring models (lod and plain netlists) on the rings
report's 24 held-out points (hd inv_1 lod -7.3 %, hd nor3_2 lod +5.7 % and plain +6.0 %, mux2i_1 of
both libraries and netlists -5.0 to -7.1 % and +5.4 %; measured by `obtra rings`) and the four lod
ones among them at the check's six points (measured by `obtra check`; issue 27), the N_leak model outside its served supply interval (-20.1 % at 64.5 C 1.229 V; issue
31), the Magic-extracted inv_1 rise_transition median (hd 12.5 %, hdll 11.1 %: inv_1 is left out of
extracted libraries at tt 25 C 1.8 V), the pfet_01v8 L0.15 subthreshold law at the fitted end -40 C
(+5.4 %; served in -36.2..125 C only; measured by `obtra devices`); measured by `obtra compare`:
extracted hd inv_1 at tt_100C_1v80 (cell_rise median 10.9 %, rise_transition 12.4 %), the plain hd
ss stop, and 25 per-cell medians of hd lod twins above 25 % at 7 of the 8 ss corners (cell_fall and
fall_transition, ours faster; each such cell is left out of that corner's file:
`docs/compare_ss_left_out.md`); and, not built: the two laws and the LUT of each of the nine FETs
at ss and at ff (54 rows), the 14 cell rings and the N_leak ring at ss and at ff (30 rows), the
P_leak ring and its model, and body-bias fits, rings and Liberty. The three device-LUT rows (worst
-5.7 to -7.5 % near the current floor) left the list with the LUT fix below.

What `obtra check` gates (CI set; 144 gates pass, 7 listed, at 228d7dd): shipped-table medians
per table kind (hd and hdll inv_1, ≤ 25 %); the default fine grid against direct runs at off-grid
points, per kind including rise_power, fall_power and energy per cycle (≤ 5 %); Magic-extracted
inv_1 and inv_8 per table kind (≤ 10 %; the extracted libraries it writes hold inv_8 only); the LUT
(uniform draws and draws in the laws' domains, every axis's first and last interval included) and
both refined laws of the nine FETs at held-out biases, as `obtra devices` runs them (≤ 5 %); a
hd and hdll inv_1 Liberty read back by `obtra verify`'s code against direct runs, every entry type
(≤ 5 %; the arcs and states, 0 mismatches); the step study on hd and hdll inv_1 and nand2_1 (shipped
grid): every point again at half its maximum step and at a tenth of reltol, per kind (≤ 1 %); the N_leak
model at held-out temperatures, over the report's 20 held-out supplies (listed) and as served, at
four fresh points inside its served box (≤ 5 %), and the temperature estimate (≤ 1 C); the 14 lod enable-NAND rings at the plane's four corners and two drawn points of the rings report's held-out set (≤ 5 %); Yosys and OpenSTA exit codes and
warnings (0), the 8-cell path's delay and energy (≤ 10 %), and Yosys mapping
`tests/cases/mux_xor.v` with exactly the file `obtra liberty --lib hd --cells twins` writes (at
47 C 1.71 V). Rows without a bound are information and say why there is none. `tests/unit/test_gates.cc` feeds
every declared gate a case just past its bound on each side it bounds, for each kind of value,
and one just inside (14 gates, 26 sides, 39 kinds, 150 cases, as `Gates.JustPastEveryBoundFailsAndJustInsidePasses` prints them), plus NaN, infinity and empty
samples; changing `<=` to a 3 % wider bound, or a median to a maximum, makes it fail.

## Planted faults and the fault draw

No fault lives in the product: `obtra` has no switch, option or comment for one. A fault in code is
a patch, `tests/faults/NAME.patch`, whose first lines say that it is a deliberate test bug, which
fault it plants and which gate must catch it on which figure; a fault in data is an edit of a copy
of a Liberty or netlist file by `obtra_fault` (below). **`tests/faults/fixed.tsv`** is the fixed
list, the same on every run and on both libraries, that ctest runs (`Faults.FixedListIsCaughtByItsGates`,
through `tests/faults/run_fixed.sh`; its table is `build/faults/fixed/fixed.md`, which CI prints):

| fault | on | caught by (instance of the gate) |
|---|---|---|
| Celsius fed for kelvin in the ln F = a/T + b fit (`celsius_for_kelvin.patch`) | code | `tsense/tt/1.8V/estimate` of `obtra tsense` (> 1 C) |
| a LUT current x1000 in the LUT writer (`lut_current_x1000.patch`) | code | `lut_replay/tt/nfet_01v8_w0.65_l0.15/lut current` of `obtra devices`, which replays the table as read back from its text (> 5 %) |
| rise/fall swapped on nand2_1's first arc | hd, hdll | `obtra verify`'s `direct_worst/verify/<library>/nand2_1/cell_rise` (> 5 %) |
| time_unit 1ns written as 1ps | hd, hdll | `.../inv_1/cell_rise` (> 5 %; the tables, 1000x below the kit's grid, are not run at their own points and count as mismatches) |
| timing_sense flipped on inv_1 | hd, hdll | `.../inv_1/cell_rise` (> 5 %) |
| rise_power and fall_power swapped on nand2_1's first arc | hd, hdll | `.../nand2_1/rise_power` (> 5 %) |
| every nfet length of inv_1 doubled (`--cell-netlist`), read back at tt 47 C 1.71 V | hd, hdll | `.../inv_1/cell_fall` (> 5 %) |
| the same, gated by `obtra liberty` at tt 25 C 1.8 V | hd, hdll | `shipped_median/<lib>/lod/tt_025C_1v80/inv_1/cell_fall` (> 25 %): survives (median 22.9 / 22.5 %), listed as not yet met |

For each row the runner first runs the same commands on the clean tree or file, whose gate results
must pass the named instance; then it applies the fault (a patch: to one copy of the source tree,
built with ccache, so that a second patch rebuilds only the units the two patches touch) and runs
them again with `--gate-results`. `fault_judge` calls a fault caught only when that instance failed
by its gated statistic past its bound in a run that ended by its gates (exit 1, the results file
present and well formed, no unjudged sample): a crash, a time-out, a build that fails or a patch
that does not apply is never a catch. A survivor passes the run only while `tests/not_yet_met.tsv`
lists it (`fault/<id>`, by `tests/faults/run_fixed.sh`); a listed fault that is caught fails it.
The run at 2975885 (clean clone, empty cache, 8 cores): 12 of 14 caught, the two `_shipped` rows
survive as listed; each value in `docs/faults_report.md`.
`tests/scripts/fault_runner_selftest.sh` (ctest `Faults.RunnerJudgesPlantedOutcomes`) plants the
runner's own outcomes: a patch that changes only a comment survives and fails the run unless listed,
the LUT patch listed fails it, a patch without the marker or one that does not apply fails it.

`obtra --gate-results F <subcommand>` writes every gate result of a run (instance, gate, verdict,
value, worst, median, bound, side, n, where, message) as a tab-separated file for such scripts.

**`obtra_fault`** (tests/faults/obtra_fault.cc and edits.{hh,cc}; the CMake target `obtra_fault`,
not part of `obtra`) plants a fault in a COPY of a file, never in the product: `obtra_fault liberty
IN.lib OUT.lib --family F --cell CELL ...` edits one item of a Liberty file (swap_rise_fall,
time_unit 1ns -> 1ps, wrong_sense, swap_power, scale_entry, scale_table, move_when, pin_cap; an arc
is `--arc K`, the K-th timing group of the cell in file order, not a related_pin; a swap whose rise
and fall agree within the 5 % of `direct_worst` and a non_unate sense are refused); `obtra_fault
netlist --lib hd|hdll --cell CELL --fet IDX|nfet|pfet --param w|l --factor X --out F.spice` writes
the kit cell's netlist with one FET's (or every nfet's or pfet's) W or L scaled, for `obtra liberty
--cell-netlist CELL=F.spice`. Each writes through a temporary file, prints one line saying exactly
what changed, and exits 1 in one line when the edit cannot be applied; `tests/unit/test_fault_edit.cc`
checks that each family changes its item and nothing else. `obtra_fault draw --seed N --count K --lib
hd=A.lib --lib hdll=B.lib` draws K distinct faults from std::mt19937's raw stream (the same draw on
every platform): a FET's W or L x1.3..3, a table entry or a whole table x1.1..3, an arc's rise and
fall swapped, a timing_sense flipped, a `when` moved, an input pin's capacitance x0.5 or x2.
**`tests/scripts/fault_draw.sh --seed N --count K [-j J] [--work DIR]`** (`--obtra`, `--fault`, `--judge` name the binaries; default `build/`) builds hd and hdll baselines
(inv_1, nand2_1, fine grid, tt 47 C 1.71 V, where `obtra liberty` does not gate, so a faulty
netlist still yields a file), requires each to pass `obtra verify`, applies each drawn fault to a
copy (a netlist fault through `obtra liberty --cell-netlist`) and judges `obtra verify`'s
`--gate-results` by `fault_judge` with no named instance: caught only when an instance failed past its bound with an
empty message in a run that exited 1; a crash or a missing file is an error, never a catch. It
prints one line per fault and the share caught; a score, not a CI gate (exit 0 whatever the share).
At 39e50a0, seed 26, 50 faults: caught 50 of 50 (100 %), the least margin a single fall_transition
entry x1.25 caught at +25.45 % (`docs/fault_draw_seed26.md`); survivors would be rows of
`tests/faults/draw_survivors.tsv` (none).

## How a characterisation runs

- **Decks** are files under `templates/` with `{placeholders}`: `tran_arc.sp` (the circuit: models
  by `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`, the cell subckt, supply,
  input source, load) and `tran_arc_point.sp` (one (slew, load) point: `alter` the ramp and the load,
  `tran`, six `meas`). An unfilled placeholder is an error naming the template.
- **Models: one section per corner.** Every deck loads the kit's models with
  `.lib FILE <corner>`, but FILE is not `sky130.lib.spice` itself: ngspice parses the includes of
  every section of a library file, not only the one named, so the whole combined library took
  4.3-6.2 s per process here and its tt section alone 0.17-0.43 s (libs.tech/ngspice: 21.9 s and
  4.7 s). At run time Obtra writes exactly the named `.lib tt` ... `.endl tt` section of the kit's
  file, its include paths made absolute (nested includes stay relative to their own files), as
  `<cache>/models/<model set>_<corner>_<hash>.spice` (the work folder's `models/` under
  `--no-cache`; never into the repo or the kit) and loads that (`src/spice/model_section.cc`).
  The cache key holds the XXH3-128 of the section's text and of every file it reads, recursively,
  instead of any path: a kit update changes the key, a moved cache or PDK does not. A unit test runs
  each kind of deck (transient arc, DC device sweep, leakage operating point, cell ring, N_leak
  ring) at tt and ss with the whole library and with the section and asserts the same measures to
  every printed digit; `--whole-models` loads the whole library, for comparison.
- **Batching**: one ngspice process per worker runs many points in its `.control` block, so the
  model section is loaded once per worker, not once per point.
  `set num_threads=1` in every deck; `-j` workers (default: all cores).
- **One transient per point** gives both edges: the input rises, the output settles, the input
  falls. Measured: 50 % delay on each edge, the output's 20-80 % time (divided by
  `slew_derate_from_library`), and the input charge of each edge (pin capacitance = Q/VDD).
- **Input ramp**: linear, 0-100 % over `index × derate / (upper − lower threshold)`: the index is
  the 20-80 % time scaled by the library's derate (hd 1.0 → slew/0.6; hdll 0.75 → slew·1.25).
- **Time step**: each point's steps follow its own edges. ngspice's truncation-error control puts
  them on the output edges, wherever they fall; Obtra's maximum step bounds only what that control
  cannot see. Up to a93ca64 every point ran at a maximum step of min(ramp/20, 2 ps) with ngspice's
  default tolerances, under which the control never acted: its charge tolerance `chgtol` (1e-14 C)
  lies above the charge of every node of a cell (1 fF at 1.8 V holds 1.8e-15 C), so the fixed bound
  set every step (11,000 steps over a 22 ns window, most on a settled output). The NLDM decks now set
  `chgtol=1e-18 trtol=0.5 reltol=3e-5` (templates/tran_arc.sp), and each point's maximum step is
  the smaller of its shorter input ramp / 5 (a straight line, which the control cannot see) and the
  last quarter of its settling window / 10 (whose mean supply current is measured; with fewer steps
  ngspice's `avg` found no point in it). Where the output rises, the edge's energy takes the cell's
  own current (supply less load, through a zero-volt source in series with the load) and the load's
  charge as C × the output's swing over the window: integrated with the rest, the load's charge
  moved by 5e-4 of itself with the step on hd inv_1 at 181 fF, 7 % of the internal energy per cycle
  there. The leakage operating points run at reltol 1e-5 (1e-6 before): at 1e-7 ngspice's gmin and
  source stepping failed on hd nand2_1 and the next state's operating point came out 10^6 times too
  large with no message, so the study's tenth of reltol could not run at 1e-6.
  How the settings were chosen: `scripts/step_policy_study.py` on kept decks (hd o21ai_4, inv_1,
  nand2_1, inv_8), each policy against a reference run at a quarter of the step and reltol 1e-6.
  **The step study** (`obtra steps`, gate `step_converged`, bound 1 %) runs every point of a
  characterisation's final grids (index points and cell centres, every side state) again at half its
  maximum step and at a tenth of reltol, and each leakage state at a tenth of reltol, and judges the
  change per kind: delay and transition relative to the larger of the time and 5 ps (1 % or 0.05 ps,
  the adaptive grid's absolute floor), each edge's internal energy as a share of the energy per output
  cycle, input charge and leakage relative. The check runs it on hd and hdll inv_1 and nand2_1 (shipped
  grid, tt 25 C 1.8 V). Measured (`docs/steps_report.md`, `obtra steps` at d11e28e): over the hd twins (17,038 arc points per run) and
  the hdll twins (15,988), the worst change at half the step or a tenth of reltol was 0.91 % for a delay
  (hd inv_8 at 1.43 ns and 13 fF, a delay of about 0 ps: 0.05 ps), 0.18 % for a transition, 0.10 % for
  an edge's internal energy, 0.13 % for an input charge and 0.03 % for a leakage state; every median
  0.03 % or less. On hd o21ai_4, a31oi_4, nand3b_4 and xnor3_4 (shipped
  grid, 5,100 arc points a run) half the step moved no value by more than 0.52 %, and a tenth of reltol
  none of o21ai_4, nand3b_4 and xnor3_4 by more than 0.34 %; a31oi_4 at a tenth of reltol (3e-6) does
  not run: ngspice ends a point with "Timestep too small" at the input ramp's corner, its finer-step
  attempt too, so that figure is listed (no value). `--runs step_half|reltol_tenth` runs one of the two.
- **Table grid** (`--grid`): `fine`, the default of `liberty`, `heldout` and `tvcheck`, starts
  from each cell's shipped index grid with the geometric midpoint of every interval added (13x13
  for 7x7); every shipped index stays a node, so comparisons with the kit's tables read our values
  at its nodes. Then, up to twice, every grid cell whose centre the fitted table still misses by
  more than 2 % (or 0.05 ps, whichever is larger) has its curved interval split again (the axis
  whose node curvature carries at least a third of the bilinear error) and only the new points are
  simulated; the sizes go into the header as templates (`del_1_15_13` ...). At tt 25 C 1.8 V, 5 of
  18 hd arcs are split, inv_8 cell_fall most (22x22). `shipped` writes the kit's 7x7 indices
  (`compare` uses it). Measured (`docs/heldout_report.md`, 10 off-grid points on every arc of the
  twins): shipped grid worst -6.7 % (nor3_2 cell_fall, slow input, small load); 13x13 worst -9.7 %
  (hdll inv_8 cell_fall where the delay itself is 2 ps); adaptive (the default) worst -1.2 % in hd, -2.0 % in hdll.
- **Tables for interpolation**: besides the nodes, every cell centre of the grid is simulated
  and the table values are a least-squares fit (relative error) of the bilinear surface to nodes
  and centres (`src/fit/table_fit.cc`). On the shipped grid, exact nodes left cell centres up to
  5.2 % below a direct run (delay is concave in slew and load between the geometric indices);
  fitted, the worst at the same centre is 3.0 % and nodes move by 1-2 %. On the fine grid, exact
  nodes were measured worse than fitted ones too (fall_transition 2.2 % against 1.5 % worst).
- **Arcs**: one per shipped timing group (related_pin, `when`, and the sense where hd lists an
  xor/mux pin twice without `when`); the side inputs from the `when`, else the state that makes the
  output follow the pin with that sense. For groups without `when` every sensitising state is
  simulated and the worst entry kept (the library's `default_arc_mode` is `worst_edges`;
  a21oi_2 B1 has three). timing_sense comes from the function at that state, never copied.
- **Internal power**: the same transient gives each edge's energy: the supply's charge over the
  edge's window (input ramp to the next edge) times VDD, less the settled state's leakage over the
  window and less half the load's C·V², which is the convention of the kit's tables (their
  fall_power is about −C·V²/2 at large loads) and makes rise_power + fall_power + the load's C·V²
  the supply energy of one output cycle. Tables hold the mean over side states (timing keeps the
  worst); `internal_power` groups per related pin, or per `when` where the shipped cell states one
  (hdll), with `power_lut_template`s of the header or our own size. Input-pin (hidden) power is not
  characterised. Reports compare the energy per output cycle (rise_power + fall_power) and state
  each edge's error as a share of it, since each edge crosses zero.
- **Leakage**: `leakage_power` per input state the shipped cell lists (DC operating point, current
  from VPWR, abstol 1e-20) and `cell_leakage_power` as their mean.
- **Flavours**: `svt` puts pfet_01v8 in place of pfet_01v8_hvt, `lvt` nfet_01v8_lvt in place of
  nfet_01v8; their cells are named `<kit cell>_obtra_<flavour>` and the file says DERIVED.
- **Header**: units, thresholds, derate, templates, voltage_map (supplies set to our VDD) come
  from the shipped file; operating_conditions and nom_* are ours; wire-load tables are dropped
  (cells only, and paths are compared with ngspice runs that have no wires).
- **Last-step aborts**: ngspice-45 sometimes aborts the very last step of a transient ("Timestep
  too small" on the input source's branch, at tstop; 3 of ~4000 points, PULSE and PWL sources
  alike). Each point states the time by which all its measures are complete and the transient runs
  50 ps or more past it; an abort at or after that time leaves every measured value fully
  simulated and is accepted, an abort before it is an error (unit-tested both ways).
- **Failures**: a measure that fails, an aborted analysis ("Timestep too small": ngspice still
  prints measures from the partial data, and Obtra rejects them), a crash or the hang guard is an error
  naming the point, the deck and its log (kept under `out/decks/`), never a number.
  One exception, measured: a transient that aborts with "Timestep too small" before its measures
  are complete gets one second attempt at half the max step (its own deck and cache entry). The
  hdll ss -40 C 1.44 V mux2i_1 point that needed it ran with half the step and also with the
  input's last PWL corner moved by 0.1 ps; only the exact corner time failed. If the second attempt
  fails too, both errors are reported. The run's summary line counts such points.
- **Limits count, never seconds**: ngspice starts with `-n` (no `.spiceinit` from HOME or the
  work folder can change a result behind the cache key) and `set num_threads=1`; its own iteration
  limits bound each operating point and time point, "Timestep too small" ends a transient that
  stops stepping, and every deck's `.control` block starts with `stop after 5000000` (accepted
  points per analysis; the longest transient measured took 60273): an analysis it ends is an error,
  never a value. What remains is a hang guard of 4 h + 10 min per point of wall time, hours past
  any deck that finishes: it stops a simulator that hangs, the points the log shows finished keep
  their results and only the unfinished ones become errors. `sta`, `openroad`, `yosys`, `magic`
  and the plot script run under `timeout` (1 h, the plot 10 min) as the same kind of guard.
  Replaced: the wall-clock deck limit of 120 s + 60 s per point, which failed every point of a deck
  (finished ones too) on a busy machine (tsense at fs died on it), and no limit at all for the tools.
- **Cache**: one entry per point, keyed by the XXH3-128 hash of the deck that would run that point
  alone (the model section's content hash, corner, netlist, every value) plus the ngspice version;
  so the cache does not depend on `-j`. Entries carry an XXH64 checksum; a truncated or altered
  entry is re-run. Failed points are cached as failures, crashes and hang-guard kills are not. Location
  `$OBTRA_CACHE` or `~/.cache/obtra`; `--no-cache` bypasses it.
- **Beyond one machine: job lists.** `obtra --job-list jobs.txt <subcommand> ...` simulates
  nothing: it writes every ngspice batch the command would run now and the cache lacks, one line
  per batch (`obtra -q run-batch jobs.txt.d/0000_<hash>.json`; the file holds the deck, each
  point's cache key and measures, the cache folder and the model section), and stops with exit
  status 3. Run the lines anywhere that sees the same `$PDK_ROOT`, obtra binary and cache folder
  (GNU parallel: `parallel < jobs.txt`, or `parallel --sshlogin ... < jobs.txt`; Slurm:
  `sbatch --wait --array=1-$(wc -l < jobs.txt) scripts/slurm_jobs.sh jobs.txt`), then call the
  same command again: it finishes from the cache, or writes the next stage's list when a stage
  depends on results (the adaptive grid's splits, the second attempt of an aborted point), until it
  exits 0. `run-batch` stores failures the deck gives every time as the plain run would (the
  command reports them); a crash or hang fails the batch and nothing of it is cached. Tests: a
  twin-cell Liberty (hd inv_1 and nand2_1, adaptive grid, 2 rounds) through GNU parallel is
  byte-identical to the plain run's and a warm re-run makes 0 ngspice runs
  (`tests/scripts/joblist_parallel.sh`); Debian's slurm-wlm installs and runs single-node here, and
  `tests/scripts/joblist_slurm.sh` starts munge, slurmctld and slurmd, runs hd inv_1's list as a
  Slurm array and gets the same bytes.

## Netlist variants (`--netlist`, default `lod`)

- `plain`: each kit netlist as shipped — hd from `sky130_fd_sc_hd.spice`; hdll from the CDL,
  converted (join `+` lines, M→X, prefix `sky130_fd_pr__`, drop `topography area perim mult`, keep
  `m` and the CDL's own `sa sb sd`).
- `lod`: the kit netlist with the length-of-diffusion stress terms of its layout: each FET takes
  the `sa`/`sb` of its own finger, read from Magic's `.ext` of the cell (gate position, and the
  outer diffusion length = the outer terminal's area / W; `src/kit/ext_lod.cc`). hd's layout is its
  `.mag`; hdll ships none, so Magic reads the cell from the library GDS
  (`templates/magic_extract_gds.tcl`). Fingers that share a diffusion strip each see the distance
  to the strip's two ends, so the inner fingers of inv_8 sit 1.1-1.5 um from an edge, not 0.26 um.
  `sd=0.28` as the hdll CDL writes it. The hdll CDL's multi-finger devices (`m=8`, one sa=sb=0.265
  for all) are split into single fingers first. Netlist devices are matched to layout devices by
  model, w/l and nets, pins by name and internal nets by a search (the CDL's `sndA1` is Magic's
  `a_123_47#`, and the CDL merges a21oi_2's two series stacks into one node that the layout keeps
  as two). A device with no match stops the run.
- `junction`: `lod` plus each finger's drain and source area and perimeter (`ad as pd ps`) from
  the same `.ext` (the terminal areas Magic gives each finger, shared strips split as Magic splits
  them; a unit test checks the sums against Magic's own `ext2spice` terms for every hd twin). The
  kit netlists carry none, so `plain` and `lod` simulate the FETs without junction capacitance;
  `junction` is `extracted` less the wiring capacitance, to tell the two apart.
- `extracted`: Magic extraction of the cell's layout (`.mag` for hd, the GDS for hdll; parasitic
  capacitance, ports connected by name) with the same per-finger stress terms. The hdll GDS labels
  some pins as text rather than pin shapes (nand2_1's A, nor3_2's Y); such a pin of the kit netlist
  is added to the port list when the layout has a net of that name, else the run stops. Magic
  writes its `.ext` into a temporary folder of ours, never beside the kit's files.

**Why `lod` is the default**: without `sa/sb` BSIM4 switches stress off, which leaves the hvt pfet
15-20 % weak and the nfet a few % strong; the hdll CDL carries one uniform set of terms, so a fair
hd-vs-hdll comparison takes both from their layouts. For hdll this moved the tt medians against the
shipped tables from 18.6/18.0 % (cell_rise/rise_transition, CDL terms) to 8.6/10.7 %; `plain`
keeps the CDL's own `sa/sb/sd` (a unit test checks they survive the conversion). `junction`
(4587f0f; `docs/compare_report.md` at 278ca1a) agrees better still with the kit's tables (timing medians 4.5-6.0 %, energy per cycle
11-15 %, against lod's 8.5-10.7 % and 26-29 %); the default stays `lod` for now because every
committed report made before 4587f0f (scaling, held-out, T/V) was made with it, and the rings reports
re-run at 5eec43f kept it.

## Measured (this machine, 8 cores, ngspice-45)

See `docs/inv_1_report.md` for the full tables. hd inv_1 (lod) against the shipped tt_025C_1v80:
median |error| cell_rise 7.6 %, rise_transition 9.4 %, cell_fall 3.5 %, fall_transition 3.9 %.
A full twin-cell library (hd, seven cells, 18 arcs with their side states, leakage), tt 25 C 1.8 V,
adaptive fine grid, with internal power: cold 208 s, 121 ngspice runs, 9069 points (three passes:
13x13, then the split cells twice); warm 4.1 s, 0 ngspice runs (the time is Magic reading the
layouts for the stress terms). Before the model sections of 4e28857 the same run took 6 min 2 s cold with the whole model library
in every deck. Speed and CI time: see "Speed" below.

- All twin cells, both libraries, tt corners (`docs/compare_report.md`, histograms in
  `docs/compare_histograms.png`), medians per library/netlist/arc type: hd lod 8.5-9.3 %, hd
  plain 8.9-10.3 %, hd junction 5.0-6.0 %, hd extracted 4.5-6.2 %; hdll lod 8.5-10.7 %, hdll
  plain 8.8-18.6 %, hdll junction 4.5-5.4 %, hdll extracted 3.1-6.7 %. `junction` (the layout's
  drain/source areas added to `lod`) removes most of lod's -7 to -10 % bias (signed medians -1 to
  -4 %); extracted cells add wiring capacitance and come out +2 to +6 %. Per cell and arc type all within 25 % for `plain` (largest: hdll inv_8
  cell_rise 24.1 %). Per-finger stress terms from the layout moved hd lod cell_rise from 19.3 to
  9.3 % and hdll lod cell_rise from 18.6 to 8.6 %. Worst entries are at 1.5 ns input and 0.5 fF,
  where the delay itself is a few ps (see `docs/inv_1_report.md` for why).
- ss and ff corners (`docs/compare_ssff_report.md`, lod, each corner on its own grid): medians per
  library/process/arc type ff 9.0-14.0 %, ss 14.4-23.3 % (ours faster); per corner 3 of 36 ss
  tables exceed 25 % (hd ss_100C_1v40 / ss_100C_1v60 cell_fall 26.4 / 25.7 %, ss_n40C_1v28
  fall_transition 28.6 %). The "ss tables twice as slow" of the reports before 851c2b6 came from pairing entries of
  different grids by position and is withdrawn.
- Magic-extracted inverters (`docs/extracted_report.md`): median of all entries hd inv_1 6.9 %,
  inv_8 5.5 % at tt 25 C (bound 10 %); per table all within 10 % except hd inv_1 rise_transition
  at 25 C. hdll, extracted from the library GDS: see the same report and `obtra check`.
- Paths: an 8-cell chain (inv, nand2, nor3, a21oi, xor2, mux2i, inv_8, inv) timed by OpenSTA with
  our Liberty against ngspice on the same kit netlists: hd +2.2/+2.1 % with the default fine grid
  (`.ci/run` at 98777d8; +1.9/+1.9 % on the kit's 7x7 grid before), hdll +1.6/-1.1 % (7x7 grid;
  rise/fall, 47 C 1.71 V). The same chain of Magic-extracted hd cells placed 25 um apart, routed and extracted
  by OpenROAD (`obtra paths --routed`, `tcl/openroad_spef.tcl`, the kit's OpenRCX rules of the RC
  corner paired with the process corner, table below): OpenSTA reads the SPEF, ngspice simulates the
  same R and C: -0.6/+1.9 % at 25 C 1.8 V with the nom rules (OpenSTA 921.7/1277.7 ps, ngspice
  927.2/1254.4 ps; OpenROAD-flow-scripts' sky130hd rules, used before, gave -0.6/+1.9 % too),
  -0.8/+1.8 % at 47 C 1.71 V (`obtra check --full` at 3e525e9, nom rules; -0.9/+1.9 % with the
  OpenROAD-flow-scripts rules before). hdll cells (extracted from the GDS, placed with hd's tech
  LEF: same `unithd` site and metal stack, and hdll's merged cell LEF): -0.6/-1.2 % at 47 C 1.71 V
  (nom rules; -0.1/-1.1 % before); energy per input cycle -2.6 / -2.9 %. `obtra check --full`
  passed 128 gates, 0 failed, in 19 min on 4 workers beside a CI run. Coupling
  capacitors are grounded on both sides (as OpenSTA does without crosstalk analysis); kept between
  the nets in ngspice they slow the path by 1.0/1.3 % at both points (0.8/1.1 % at 25 C with the nom
  rules), reported as information.
  Yosys maps a 4-bit adder with each library (the twins plus buf_1: ABC's `&nf` and `stime`
  segfault on a library without a buffer); OpenSTA reads every Liberty, SDF and SPEF with no warning.
  Each check's input transition, load and clock are one `.sdc` file in its out folder, written from
  `tcl/adder4_check.sdc` / `tcl/path8_check.sdc`. Corner-RC pairs of the routed path
  (`cornerRcPairs` in `src/charz/paths.cc`, checked by `tests/unit/test_spec.cc`; rules
  `$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre`, not the
  `spef_extractor` sets):

  | process | RC rules | why |
  |---|---|---|
  | tt | nom | typical devices, typical interconnect |
  | ss | max | slow devices, slow interconnect (max has the most R and C per length) |
  | ff | min | fast devices, fast interconnect (least R and C) |
  | sf, fs | nom | n and p skewed: one edge of each stage speeds up, the other slows, so neither RC extreme is the worse for a path of both edges |
- Held-out (slew, load) on every arc of the twins (`docs/heldout_report.md`, 10 points per arc,
  tt 25 C 1.8 V): adaptive fine grid (the default) medians 0.01-0.11 %, worst -1.2 % in hd
  (nor3_2 rise_transition) and -2.0 % in hdll (nor3_2 rise_transition); the 13x13 grid missed inv_8
  cell_fall by -6.8/-9.7 % where the delay is 2 ps; the shipped grid worst -6.7 % (nor3_2 cell_fall
  at 1.1 ns, 3 fF) besides inv_8.
- Held-out (slew, load, T, V) on every hd twin arc (`docs/tvcheck_report.md`, 16 libraries on a
  4x4 T x V grid, cubic Lagrange between them, 108 points per table kind): medians 0.10-0.13 %,
  worst -1.6 % (inv_8 cell_fall) / -0.6 / +0.9 / -0.9 % (cell_rise, fall_transition,
  rise_transition). On the shipped grid hd inv_1 alone gave -6.2 % (cell_fall: the shipped slew
  grid's chord from 650.7 to 1500 ps at 2.45 fF and high supply, not the T/V interpolation, which
  is -0.12 % there).
  hdll inv_1, nand2_1, xor2_1 with internal power (`docs/tvcheck_report.md` at 0d2508b, 42 points per table kind): medians
  0.07-0.17 %, worst +0.9 % (xor2_1 fall_transition), energy per cycle +0.3 %.
- ss/ff with `plain` netlists (0d2508b): `obtra compare --process ss,ff --netlists plain` stopped
  at hd ss_n40C_1v35 with an error naming the deck: plain inv_1 at 10 ps and 331 fF (the ss
  grid's largest load), -40 C 1.35 V, takes 10.8 ns to its output's 50 % after the falling input,
  and the rising output does not reach 80 % inside the settling window, so `sl_f` failed. The window (`edgeTimes` in
  `src/charz/nldm.cc`) scales with load and supply, not with process and temperature; it needs
  a second attempt with a longer window before plain ss tables can be compared.
- Scaling and temperature inversion per arc and flavour: `docs/scaling_report.md`.
- Devices (`docs/devices_report.md`, written at 5eec43f): the refined laws (issue 16; staged
  Levenberg-Marquardt on ln I, global over temperature) within 5 % of held-out runs at -13, 38,
  71, 104 C (and draws in -40..-20 and 100..125 C) in their stated domains for all nine twin-cell FETs: subthreshold worst +4.2 %
  (pfet_01v8 L 0.15), strong inversion worst +4.5 % (pfet_01v8_lvt L 0.35), medians 0.16-0.93 %;
  the mission's bare laws on the same points up to +1958 %. Domains from the fitted Vth(T, Vsb,
  Vds): the moderate-inversion band is 0.30-0.42 V wide at 25 C (pfet_01v8 L 0.15: 0.79 V).
  fitDevice 4-11 s per device. What each device serves, and where: `docs/devices_report.md`,
  "What is served" (`obtra devices` at 5eec43f: every law and LUT served over -40..125 C but the
  pfet_01v8 L0.15 subthreshold law, served from -36.2 C).
- The LUT fault (issue 25): the table interpolated asinh(I / 1 aA) of the source current, which
  changes sign where the channel current crosses the source junction's reverse current (about
  -1e-14 A at Vsb > 0); a cubic stencil through such a node rang over its neighbours (pfet_01v8_hvt
  W1 L0.18 at 112 C, Vsb 0.23 V: -32.9 % against a direct run, and up to -44.8 % in 100..125 C at
  Vsb 0.2-0.3 V). Each sweep now also runs one operating point per (T, Vsb) at Vds = Vgs = 0 (the
  junction current and gmin alone, -0.89e-14 to -1.06e-14 A in the nine FETs), and the table
  interpolates the source current minus it (>= 0 at every node of the nine sweeps), adding it back
  after: the same points -0.58 % worst. LUT files are v2 (`# vds0` rows); a v1 file is refused
  ("re-run obtra devices"). The held-out draws now cover the first and last interval of every
  axis (T -40..-20 and 100..125 C among them); the LUT's worst on them is -2.0 % (uniform) and
  -1.8 % (the laws' domains), in the first Vds interval where the drain factor bends. The LUT is
  served above max(10 x the drain-side floor at T, the law's floor), where its replay measured it
  (for the pfets 7.8e-12 A at 112 C, so the subthreshold law serves below it).
- Rings: `docs/rings_report.md` (cell rings, written at dd00c00: d = V (Kn/In_eff + Kp/Ip_eff) from
  the drive currents of each stage's input transistors at DC, calibrated where the n/p current
  ratios differ most; 21 of 28 models (14 twins, lod and plain) served over the whole plane, worst
  within 5 % on 24 held-out points, medians 0.6-2.9 %; 7 left out, worst -7.3 % (hd inv_1 lod, 125
  C 1.2 V); half the step and a tenth of reltol move f by at most 0.30 %; the form was chosen on a
  separate development draw, seed 1027), `docs/leak_rings_report.md` (N_leak and Standard, written
  at 5eec43f; the N_leak model served in 10..100 C x 1.692..1.897 V: worst +4.0 % there, -20.1 % at
  1.229 V outside it).
- Temperature estimate: `docs/tsense_report.md` with `docs/tsense_error.png`.
- Internal power (`docs/power_report.md`): held-out (slew, load) on every twin arc, fine grid,
  energy per output cycle median 0.06 %, worst +0.7 % (hd inv_1) / -0.5 % (hdll a21oi_2); each
  edge within 0.5 % of the cycle energy. OpenSTA's `report_power` on the 8-cell path with our
  Liberty against ngspice's supply energy for one input cycle: hd -3.3 %, hdll -3.6 % (47 C
  1.71 V), routed extracted cells -2.6 / -2.9 %. Against the shipped tables the energy per cycle
  (rise_power + fall_power) has medians of 26-29 % for plain and lod, which carry no junction
  areas (signed -21 to -25 %), 11.0 % (hd) and 15.0 % (hdll) for `junction`, 11.0 / 18.3 % for
  extracted (signed +10 / +18 %).

## CPU per simulated point, before and after the step study (`bench/steps.sh`)

`bench/steps.sh --points -j 4` (run under `taskset -c 4-7` on this machine, 2026-12-18) builds
a93ca64 (before) and 01e27b3 (after: the NLDM and leakage-ring settings of this README; the cell
rings' maximum step went from an eighth to a sixth of the stage delay after it) and runs each command
on both binaries on empty caches through job lists, every ngspice batch timed on its own (user +
system CPU of `obtra run-batch`):

| deck kind | points | CPU-s per point before | after | after / before |
|---|---|---|---|---|
| NLDM (`liberty --lib hd --cells twins`) | 9346 / 9456 | 0.2574 | 0.1053 | 0.409 |
| NLDM (`liberty --lib hdll --cells twins`) | 8760 / 8762 | 0.3040 | 0.1050 | 0.345 |
| N_leak ring (`tsense --corners tt --vdds 1.8`) | 23 | 10.44 | 7.32 | 0.701 |
| enable-NAND ring (`rings ... --cells inv_1`, 26 ring runs) | 26 | 2.84 | 2.35 | 0.827 |
| leakage operating points (the two libraries) | 76 | 0.063 | 0.075 | 1.195 |
| device sweeps and held-out points (`devices --devices nfet_01v8`, unchanged decks) | 224, 1920 | 0.066, 0.0041 | 0.049, 0.0036 | 0.750, 0.880 |

The device decks did not change: their ratios (and the leakage decks', whose CPU is mostly the
model load) show what the machine's varying load does to a kind of few or short runs. The hd twin
library took 668 s wall before and 293 s after on the 4 workers, the hdll one 802 s and 349 s.
The tables of the two runs (`bench/lib_diff.py`, every entry where both files have the index
point): medians 0.01 % (delay), 0.03 % (transition), 0.02 % (internal energy as a share of the
cycle's), 0.00-0.01 % (leakage, pin capacitance); the worst, hd inv_8 fall_transition at 23 ps and
0.5 fF, -5.0 % (the fastest output edge, which the fixed 2 ps step resolved worst; the step study
moves the new value by at most 0.18 %), a delay near 0 ps by 3.5 % of 5 ps, and hd inv_1 rise_power
at 181 fF by 2.1 % of the cycle's energy (the load's charge, integrated before).

## Speed (`bench/speed.sh --check`, this machine, 8 cores, ngspice-45, at a248901)

Every run from an empty cache of its own; ratios are to one single-point deck of hd inv_1 (both
edges) that loads the kit's whole `sky130.lib.spice`, as a one-process-per-point characteriser
pays per point, measured in the same run: 2.97 s, 77 MB.

| run | wall | ratio to the single-point deck | obtra RSS | ngspice |
|---|---|---|---|---|
| hd inv_1, shipped 7x7 grid, cold | 1.72 s | 0.58 | 67 MB | 7 runs, 87 points, peak worker 34 MB |
| the same, warm | 0.44 s | 0.15 | 66 MB | 0 runs |
| hd inv_1, default adaptive grid, cold | 3.42 s | 1.15 | 66 MB | 24 runs, 352 points, peak worker 36 MB |
| the same, warm | 0.53 s | 0.18 | 67 MB | 0 runs |
| hd twin library (7 cells), tt 25 C 1.8 V, cold | 208 s | 70 | 122 MB | 121 runs, 9069 points, peak worker 118 MB |
| the same, warm | 4.1 s | 1.4 | 87 MB | 0 runs |

Model load per ngspice process (one nfet operating point; the measures are identical):

| model set | corner | whole sky130.lib.spice | section file | speed-up |
|---|---|---|---|---|
| combined | tt | 3.14 s, 77 MB | 0.15 s, 20 MB | 20.9x |
| combined | ss | 3.23 s, 77 MB | 0.16 s, 20 MB | 20.2x |
| combined | ff | 3.18 s, 77 MB | 0.14 s, 20 MB | 22.7x |
| combined | sf | 3.06 s, 77 MB | 0.14 s, 20 MB | 21.9x |
| combined | fs | 3.02 s, 77 MB | 0.15 s, 20 MB | 20.1x |
| ngspice | tt | 11.06 s, 157 MB | 2.05 s, 40 MB | 5.4x |

(The issue that asked for this measured 6.2 s and 0.43 s for tt on a busier day; a busy machine
slows both alike.) A stage's points are now cut into about 4 decks per worker (16 points or more
each): with a 0.14 s model load, smaller decks keep every worker busy to the end of a stage (hd
twins on the shipped grid, 6 cores: 80.6 s with about one deck per worker, 64.5 s so; the same
Liberty bytes, as the cache and the results are per point).

| `obtra check` from an empty cache | wall | ngspice |
|---|---|---|
| CI set, 8 cores | 165 s | 209 runs, 4877 points |
| CI set, 2 cores (`taskset -c 0,1 obtra -j 2 check`) | 392 s | 130 runs, 4877 points |
| `--full`, 8 cores | 398 s | 376 runs, 10861 points |
| `--full`, 2 cores (at 6863c5c, before the smaller decks of 089a5a1) | 1310 s | 228 runs, 10861 points |

Before the model sections (4e28857) the full check took 720 s on a quiet 8-core machine and 1206 s on a busy one, 228
ngspice processes that spent about 23 CPU-minutes parsing models.

**CI time.** `.ci/run` on a clean clone with an empty HOME (`HOME=$(mktemp -d)`), on 2 cores
(`taskset -c 0,1`): at b480f2a, with nothing else running, green in 1675 s (27.9 min; ctest
497 s, of which the fixed fault list 286 s; the check: the hd path 379 s, the 14 rings 400 s, N_leak
and tsense 117 s, devices 41 s, the step study 32 s, extracted inverters 19 s, inv_1 tables 11 s;
144 gates passed, 7 listed). At 228d7dd (the same code but `obtra steps --runs`), 1847 s on cores
2,3 while other runs held the rest of the machine (ctest 620 s, of which the fixed fault list 370 s;
the check: the hd path 372 s, the 14 rings 384 s, N_leak and tsense 117 s, devices 52 s, the step
study 32 s, extracted inverters 32 s). `bench/steps.sh --ci2` ran a93ca64 and 35cc4f6 at once on 2
cores each (after on 2,3, before on 0,1 600 s later, cores 4-7 busy with other runs): 3695 s before,
2051 s after (0.555); the issue measured a93ca64 at 2664 s on a quieter machine. Earlier, at f5d3034 (the
cell rings' new model: drive currents at DC, every ring point a coarse and a measured transient, the
14 lod rings at six held-out points each): 3117 s (52.0 min) on 2 cores (`taskset -c 0,1`, while a
second clean-clone run held cores 2-7 for its first 1467 s; ctest -j 2 960 s of which the fixed
fault list took 637 s, check about 1960 s: the hd path 920 s, the 14 rings 663 s, N_leak and tsense
263 s, extracted inverters 54 s, devices 42 s, inv_1 tables 16 s); the run on cores 2-7 took 1467 s
(ctest 571 s, the rings 252 s). Earlier, at ef09937
(the planted-fault list and its runner's self-test in ctest, `obtra verify`'s read-back in the
check): 2771 s (46.2 min) on 2 cores (`taskset -c 0,1`; deps already installed; configure and unity
build about 165 s, ctest -j 2 945 s of which the fixed fault list took 568 s (a full build of one
patched copy of the tree among it) and the runner's self-test 103 s, check 1661 s: the hd path with
its fine-grid twin library 928 s, the 14 rings 348 s, N_leak and tsense 276 s, extracted inverters
44 s, devices 44 s, inv_1 tables 18 s). The check took 2389 s at 98777d8; the ctest runs before it now
share some of its points through the ngspice cache (the fault list's tsense sweep and inv_1
libraries), which does not account for all of the difference (the rings, which share none, took
348 s against 465 s); no run here separates the causes. On 8 cores the same run at 50a1f76 took 1392 s (ctest 640 s, check
645 s). Obtra's default worker count is the cores the process may use (its CPU affinity), so
`taskset` and a cgroup's cpuset give as many workers as cores. The check that CI runs leaves out
what `obtra check --full` adds: the hdll 8-cell path (its 8-cell twin library at 47 C 1.71 V,
Yosys, OpenSTA, SDF, power; about 170-215 s on 2 cores) and the routed paths of both libraries
(Magic-extracted twin libraries, OpenROAD place, route and extract, SPEF; 502 s on 2 cores).
Everything else of the check stays in CI, and hd's path keeps Yosys, OpenSTA, SDF and report_power
covered there.

## Dependencies

Debian packages installed by `scripts/deps.sh`: cmake, g++, libeigen3-dev, libgtest-dev,
libcli11-dev, nlohmann-json3-dev, libfmt-dev, libxxhash-dev, zlib1g-dev, python3-matplotlib, parallel
(GNU parallel) and slurm-wlm (the job-list tests), and ccache, patch and rsync (the planted-fault
runner builds a patched copy of the tree; CMake uses ccache when it is there). ngspice 45, OpenSTA
(`sta`), Yosys, Magic and OpenROAD come with the chip machine image (Debian's ngspice 44 is the
fallback); the routed path takes the kit's own OpenRCX rules (`libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.calibre`).

## Layout

`src/spice` deck, runner, cache, measure parsing · `src/kit` PDK paths, netlist reading (hd spice,
hdll CDL), Magic extraction, switch-level logic check, structural Verilog, twin pairing ·
`src/liberty` reader, header facts, writer, comparison, verification against direct runs ·
`src/charz` arcs, NLDM and leakage measurement, libraries, scaling, paths, rings · `src/dev` device
sweeps, LUTs, floor, replay · `src/fit` Eigen fits (polynomials, subthreshold, alpha-power,
interpolation-aware tables) · `src/report` statistics, OpenSTA runs, plots · `src/cli` one file per
subcommand · `templates/` SPICE decks, the Magic script and the path Verilog · `tcl/` OpenSTA and
Yosys scripts · `scripts/plot.py` · `tests/unit` GoogleTest, `tests/cases` inputs written for the
tests · `bench/` speed benchmark · `docs/` short committed reports.
