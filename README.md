# Obtra — Oscillator-Based Temperature and Rail Analysis

```sh
scripts/deps.sh && cmake -S . -B build && cmake --build build -j && build/obtra liberty --lib hd --cells inv_1
scripts/deps.sh && cmake -S . -B build && cmake --build build -j && ctest --test-dir build --output-on-failure && build/obtra check
```

The first command builds Obtra and characterises the default sample, sky130_fd_sc_hd inv_1 at tt,
25 C, 1.8 V: it writes `out/lib/obtra_sky130_fd_sc_hd__tt_025C_1v80_lod.lib` and a comparison with
the shipped tt_025C_1v80 tables in `out/reports/`. The second runs the unit tests (GoogleTest via
ctest) and `obtra check`, the acceptance run CI calls. Both need `$PDK_ROOT` (sky130A and
sky130_fd_sc_hdll; `/opt/pdk` on the chip machine), ngspice and OpenSTA (`sta`) on PATH.

Obtra is a C++17 kit that characterises SkyWater sky130 devices and standard cells with ngspice,
comparing sky130_fd_sc_hdll cells with their sky130_fd_sc_hd twins. Every number it writes comes
from its own ngspice runs; the shipped Liberty files are read only for header facts (units,
thresholds, slew derate, templates, each cell's grid, pins, functions) and as the reference that
reports compare against.

## Commands

```
obtra [-j N] [--no-cache] [--cache-dir D] [-q] [--keep-decks] <subcommand>
  cells --twins         the seven twin cells in hd and hdll: presence, pins, device sizes
  liberty               --lib hd|hdll --corner tt --temp 25 --vdd 1.8 --cells inv_1[,..]
                        --netlist plain|lod|extracted --out FILE.lib --report FILE.md
  check                 acceptance: characterise hd and hdll inv_1, OpenSTA reads them, medians
                        against the shipped tables, held-out direct ngspice runs
```
Progress lines go to stderr; `obtra <subcommand> --help` lists every option. Errors are one line
(`obtra: error: ...`) and exit 1; files are written to a temporary name and renamed, so a failed
run leaves earlier results intact. `bench/speed.sh` times obtra against a single-point deck.

## How a characterisation runs

- **Decks** are files under `templates/` with `{placeholders}`: `tran_arc.sp` (the circuit: models
  by `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`, the cell subckt, supply,
  input source, load) and `tran_arc_point.sp` (one (slew, load) point: `alter` the ramp and the load,
  `tran`, six `meas`). An unfilled placeholder is an error naming the template.
- **Batching**: one ngspice process per worker runs many points in its `.control` block, so the
  model library (about 5-7 s to parse here) is loaded once per worker, not once per point.
  `set num_threads=1` in every deck; `-j` workers (default: all cores).
- **One transient per point** gives both edges: the input rises, the output settles, the input
  falls. Measured: 50 % delay on each edge, the output's 20-80 % time (divided by
  `slew_derate_from_library`), and the input charge of each edge (pin capacitance = Q/VDD).
- **Input ramp**: linear, 0-100 % over `index × derate / (upper − lower threshold)`: the index is
  the 20-80 % time scaled by the library's derate (hd 1.0 → slew/0.6; hdll 0.75 → slew·1.25).
- **Time step**: bounded by min(ramp/20, 2 ps). A bound of ramp/20 alone was measured to move the
  median fall_transition error of hd inv_1 from 4.3 % to 2.4 %: a slow input ramp let the step grow
  past the fast output edge at small loads. With the 2 ps cap the tables agree with a ramp/200 run
  to the printed digits.
- **Failures**: a measure that fails, an aborted analysis ("Timestep too small": ngspice still
  prints measures from the partial data, and Obtra rejects them), a crash or a timeout is an error
  naming the point, the deck and its log (kept under `out/decks/`), never a number.
- **Cache**: one entry per point, keyed by the XXH3-128 hash of the deck that would run that point
  alone (model path, corner, netlist, every value) plus the ngspice version; so the cache does not
  depend on `-j`. Entries carry an XXH64 checksum; a truncated or altered entry is re-run. Failed
  points are cached as failures, crashes and timeouts are not. Location `$OBTRA_CACHE` or
  `~/.cache/obtra`; `--no-cache` bypasses it.

## Netlist variants (`--netlist`, default `lod`)

- `plain`: each kit netlist as shipped — hd from `sky130_fd_sc_hd.spice`; hdll from the CDL,
  converted (join `+` lines, M→X, prefix `sky130_fd_pr__`, drop `topography area perim mult`, keep
  `m` and the CDL's own `sa sb sd`).
- `lod`: hd with the length-of-diffusion stress terms its layout implies, `sa=sb=0.26 sd=0.28` um
  on every FET (0.26 um measured on the inv_1 layout; `sd` as the hdll CDL writes it). hdll is the
  same as `plain` since its CDL already carries `sa/sb/sd`.
- `extracted`: Magic extraction of the cell's `.mag` (`templates/magic_extract.tcl`, parasitic
  capacitance, ports connected by name) plus the same stress terms.

**Why `lod` is the default**: without `sa/sb` BSIM4 switches stress off, which leaves the hvt pfet
15-20 % weak and the nfet a few % strong; the hdll CDL carries the terms, so a fair hd-vs-hdll
comparison needs them on both sides. Stress-on is the choice for the CDL too: its `sa/sb/sd` are
kept (a unit test checks they survive the conversion).

## Measured (this machine, 8 cores, ngspice-45, tt 25 C 1.8 V)

See `docs/inv_1_report.md` for the full tables. hd inv_1 (lod) against the shipped tt_025C_1v80:
median |error| cell_rise 8.1 %, rise_transition 10.0 %, cell_fall 3.1 %, fall_transition 4.3 %;
held-out direct runs within 4.3 % of the interpolated tables; 7x7 table cold 6 s, warm 0 ngspice runs.

## Dependencies

Debian packages installed by `scripts/deps.sh`: cmake, g++, libeigen3-dev, libgtest-dev,
libcli11-dev, nlohmann-json3-dev, libfmt-dev, libxxhash-dev, zlib1g-dev. ngspice 45, OpenSTA
(`sta`), Yosys and Magic come with the chip machine image (Debian's ngspice 44 is the fallback).

## Layout

`src/spice` deck, runner, cache, measure parsing · `src/kit` PDK paths, netlist reading (hd spice,
hdll CDL), Magic extraction, switch-level logic check, twin pairing · `src/liberty` reader, header
facts, writer, comparison · `src/charz` arcs and NLDM measurement · `src/report` statistics, OpenSTA
runs · `src/cli` one file per subcommand · `templates/` decks · `tcl/` OpenSTA scripts · `tests/unit`
GoogleTest, `tests/cases` inputs written for the tests · `bench/` speed benchmark.
