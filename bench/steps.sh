#!/bin/bash
# Obtra before and after a change, as ratios measured in one run. Two binaries: "before" (commit
# a93ca64 unless --before REV) and "after" (the working tree's HEAD unless --after REV; uncommitted
# edits are not in it), each from `git worktree add --detach` into a temp folder outside the repo,
# built there (cmake Release, ccache when present, -j N, no host-specific flags; target obtra only,
# into a build folder beside the worktree, so the worktree stays as git left it). The worktrees are
# removed at exit (`git worktree remove --force`); KEEP=1 keeps them and every log and cache.
#
#   bench/steps.sh [--points]  CPU-seconds per simulated point per deck kind. Each command of the list
#                              (below; --commands narrows it) runs on both binaries, each on an empty
#                              cache of its own (OBTRA_CACHE), through job lists: `obtra -q -j N
#                              --job-list LIST <command>` writes one line per ngspice batch and exits 3;
#                              every batch is run by this script under `/usr/bin/time -f '%U %S'`
#                              (xargs -P N), then the command is called again, until it exits 0 (a
#                              stage that depends on results writes a new list: one more round). A
#                              batch's deck kind is its deck's first comment line up to the colon
#                              ("* Obtra NLDM deck: ..." -> "NLDM deck") and the analyses the deck runs
#                              ("NLDM deck (tran)", "device deck (dc, op)"). Found: NLDM deck, leakage
#                              deck, leakage ring (N_leak), device deck (sweeps; held-out points op
#                              only), ring-stage drive currents at DC, enable-NAND ring (cell rings).
#                              Prints per deck kind: points, CPU-s and CPU-s per point before and
#                              after, the ratio after/before; per command the totals,
#                              the rounds, the batches, obtra's own CPU in its --job-list calls and
#                              wall seconds; per command and deck kind the same ratio.
#   bench/steps.sh --cold      the hd twin library on empty caches, plain run (no job list):
#                              `obtra -q -j N liberty --lib hd --cells twins`, before then after; wall
#                              seconds, CPU-s (user+sys, ngspice included), the run's "ngspice: ..." line.
#   bench/steps.sh --check     `obtra -q -j N check` of each binary, run in its own worktree (the check
#                              reads tests/, templates/ and tcl/ of the source it was built from:
#                              OBTRA_SOURCE_DIR), empty caches, before then after; wall, CPU-s, exit
#                              status, and both "| part of the check |" tables. 20-90 minutes each.
#   bench/steps.sh --ci2       `.ci/run` of both worktrees at once on 2 cores each, after first and before
#                              CI_STAGGER seconds later (default 600, apart at the Slurm test; before on
#                              `taskset -c 0,1`, after on `taskset -c 2,3`; CI_CPUS_BEFORE and
#                              CI_CPUS_AFTER change them), each with HOME=$(mktemp -d) and without
#                              CCACHE_DIR and XDG_CACHE_HOME (so ccache and ~/.cache start empty, as on
#                              a fresh CI machine); wall seconds and exit status; the last 40 lines of
#                              each log saved beside the report. .ci/run builds its own build/ in the
#                              worktree and leaves its /tmp/obtra-ci-cache.* behind, as CI does. Its
#                              ctest holds the Slurm job-list test, which refuses to start while
#                              another slurmctld/slurmd/munged runs: if both runs reach it at the same
#                              moment one of them fails there (its log tail says so).
# Modes combine (--points --cold ...); none given means --points. They run in the order points, cold,
# ci2, check (the check writes out/ into the worktree; .ci/run should see it as git left it).
# Options: -j N (workers, xargs -P and the build; default nproc, which honours taskset), --out DIR
# (where the report steps.md and the CI log tails go; default a new temp folder, printed),
# --commands 'CMD;CMD' or --commands FILE (one command a line, # comments).
# Each command's options are checked against `obtra <subcommand> --help` of both binaries first; a
# command one binary does not accept is left out of the run and the report says which option.
set -euo pipefail
cd "$(dirname "$0")/.."
repo=$(pwd)
: "${PDK_ROOT:?PDK_ROOT must name the folder holding sky130A}"
export PDK_ROOT

# The commands of --points. rings: `--held-out 2` is refused at a93ca64 ("a ring is judged on 20
# drawn points or more"), so the ring runs at 20, the least it accepts.
COMMANDS=(
  "liberty --lib hd --cells twins"
  "liberty --lib hdll --cells twins"
  "rings --kind cells --libs hd --cells inv_1 --netlist lod --held-out 20 --no-sensitivity"
  "tsense --corners tt --vdds 1.8"
  "devices --devices nfet_01v8"
)

usage() { sed -n '2,/^set -euo/p' "$0" | sed '$d; s/^# \{0,1\}//' >&2; exit "${1:-1}"; }
before_rev=a93ca64 after_rev=HEAD jobs=$(nproc) out="" commands_arg=""
do_points=0 do_cold=0 do_check=0 do_ci2=0
while [ $# -gt 0 ]; do
  case $1 in
    --before) before_rev=${2:?--before needs a revision}; shift 2 ;;
    --after) after_rev=${2:?--after needs a revision}; shift 2 ;;
    -j) jobs=${2:?-j needs a number}; shift 2 ;;
    --out) out=${2:?--out needs a folder}; shift 2 ;;
    --commands) commands_arg=${2:?--commands needs a list or a file}; shift 2 ;;
    --points) do_points=1; shift ;;
    --cold) do_cold=1; shift ;;
    --check) do_check=1; shift ;;
    --ci2) do_ci2=1; shift ;;
    -h|--help) usage 0 ;;
    *) echo "bench: unknown option $1" >&2; usage ;;
  esac
done
[ $((do_points + do_cold + do_check + do_ci2)) -gt 0 ] || do_points=1
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "bench: -j $jobs: not a positive number" >&2; exit 1; }
trim() { sed 's/^[[:space:]]*//; s/[[:space:]]*$//' <<< "$1"; }
if [ -n "$commands_arg" ]; then
  COMMANDS=()
  if [ -f "$commands_arg" ]; then
    while IFS= read -r line || [ -n "$line" ]; do
      line=${line%%#*}; line=$(trim "$line")
      [ -n "$line" ] && COMMANDS+=("$line")
    done < "$commands_arg"
  else
    IFS=';' read -ra parts <<< "$commands_arg"
    for line in "${parts[@]}"; do
      line=$(trim "$line")
      [ -n "$line" ] && COMMANDS+=("$line")
    done
  fi
  [ ${#COMMANDS[@]} -gt 0 ] || { echo "bench: --commands $commands_arg: no command in it" >&2; exit 1; }
fi
command -v python3 > /dev/null || { echo "bench: python3 is needed to read the batch files" >&2; exit 1; }
[ -x /usr/bin/time ] || { echo "bench: /usr/bin/time is needed (Debian package time)" >&2; exit 1; }

declare -A rev
rev[before]=$(git rev-parse --verify "$before_rev^{commit}")
rev[after]=$(git rev-parse --verify "$after_rev^{commit}")
work=$(mktemp -d "${TMPDIR:-/tmp}/obtra-steps.XXXXXX")
case "$work/" in "$repo"/*) echo "bench: the temp folder $work is inside the repo; set TMPDIR" >&2; exit 1 ;; esac
[ -n "$out" ] || out=$(mktemp -d "${TMPDIR:-/tmp}/obtra-steps-report.XXXXXX")
mkdir -p "$out"
out=$(realpath "$out")
report="$out/steps.md"
worktrees=() ci_pids=()
cleanup() {
  local pid wt
  for pid in ${ci_pids[@]+"${ci_pids[@]}"}; do kill -0 "$pid" 2> /dev/null && kill -- -"$pid" 2> /dev/null; done
  if [ "${KEEP:-0}" != 0 ]; then
    echo "bench: kept $work (worktrees: ${worktrees[*]:-none})" >&2
    return
  fi
  for wt in ${worktrees[@]+"${worktrees[@]}"}; do
    git -C "$repo" worktree remove --force "$wt" || echo "bench: could not remove worktree $wt" >&2
  done
  rm -rf "$work"
}
trap cleanup EXIT
say() { echo "bench: $*" >&2; }

# Both binaries, each built from its own worktree.
declare -A bin wt
for side in before after; do
  wt[$side]="$work/wt_$side"
  git -C "$repo" worktree add --detach --quiet "${wt[$side]}" "${rev[$side]}"
  worktrees+=("${wt[$side]}")
  say "building $side (${rev[$side]:0:7}) in $work/build_$side"
  { env -u CXXFLAGS -u CFLAGS cmake -S "${wt[$side]}" -B "$work/build_$side" -DCMAKE_BUILD_TYPE=Release &&
    cmake --build "$work/build_$side" -j "$jobs" --target obtra; } > "$work/build_$side.log" 2>&1 ||
    { tail -20 "$work/build_$side.log" >&2; say "the $side build failed"; exit 1; }
  bin[$side]="$work/build_$side/obtra"
done
subject() { git log -1 --format='%h %s' "$1" | cut -c1-100; }

{
  echo "## Obtra before and after, $(date -u +%Y-%m-%d), -j $jobs ($(nproc) cores visible), $(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -1)"
  echo
  echo "- before: $(subject "${rev[before]}")"
  echo "- after: $(subject "${rev[after]}")"
  echo
} > "$report"

# One batch of a job list under /usr/bin/time: "user sys wall" into JSON.time, the exit status into JSON.rc.
cat > "$work/run_one.sh" <<'EOF'
#!/bin/bash
obtra=$1 json=$2 rc=0
/usr/bin/time -f '%U %S %e' -o "$json.time" "$obtra" -q run-batch "$json" > "$json.out" 2> "$json.err" || rc=$?
echo "$rc" > "$json.rc"
EOF

# missing_option SIDE CMD: the first --option of CMD that `obtra <subcommand> --help` of SIDE lacks.
missing_option() {
  local side=$1 words sub=() w help
  read -ra words <<< "$2"
  for w in "${words[@]}"; do [[ $w == -* ]] && break; sub+=("$w"); done
  help=$("${bin[$side]}" "${sub[@]}" --help 2>&1) || { echo "(no such subcommand: ${sub[*]})"; return; }
  for w in "${words[@]}"; do
    [[ $w == --* ]] || continue
    grep -qE -- "(^|[ ,])${w}([^A-Za-z0-9_-]|\$)" <<< "$help" || { echo "$w"; return; }
  done
}

# points_run SIDE I CMD: CMD on SIDE's binary through job lists, on an empty cache, in
# $work/points_SIDE_I: roundR.txt (the lists), callR.{time,out,err} (the --job-list calls), status.
points_run() {
  local side=$1 i=$2 dir="$work/points_$1_$2" round=0 rc args list json bad t0=$SECONDS
  read -ra args <<< "$3"
  mkdir -p "$dir"
  while :; do
    round=$((round + 1))
    if [ $round -gt 20 ]; then echo "failed: no end after 20 rounds" > "$dir/status"; return; fi
    list="$dir/round$round.txt"
    rc=0
    (cd "$dir" && OBTRA_CACHE="$dir/cache" /usr/bin/time -f '%e %U %S' -o "$dir/call$round.time" \
      "${bin[$side]}" -q -j "$jobs" --job-list "$list" "${args[@]}" > "$dir/call$round.out" 2> "$dir/call$round.err") || rc=$?
    [ $rc -eq 0 ] && break
    if [ $rc -ne 3 ] || [ ! -s "$list" ]; then
      echo "failed: exit $rc in round $round: $(grep -v '^Command exited' "$dir/call$round.err" | tail -1)" > "$dir/status"
      rm -f "$list"
      return
    fi
    grep -q ' run-batch ' "$list" || { echo "failed: round $round: a line is not \`obtra run-batch\`" > "$dir/status"; return; }
    awk '{print $NF}' "$list" | xargs -P "$jobs" -n 1 bash "$work/run_one.sh" "${bin[$side]}"
    bad=0
    for json in $(awk '{print $NF}' "$list"); do
      [ "$(cat "$json.rc" 2> /dev/null)" = 0 ] || { bad=1; say "$side ${args[0]}: batch $json failed: $(tail -1 "$json.err")"; }
    done
    if [ $bad = 1 ]; then echo "failed: a batch of round $round failed (see $dir)" > "$dir/status"; return; fi
  done
  echo "ok $((SECONDS - t0))" > "$dir/status"
}

if [ $do_points = 1 ]; then
  : > "$work/commands.txt"
  i=0
  for cmd in "${COMMANDS[@]}"; do
    i=$((i + 1))
    skip=""
    for side in before after; do
      m=$(missing_option "$side" "$cmd")
      [ -z "$m" ] || skip="${skip:+$skip; }the $side binary (${rev[$side]:0:7}) lacks $m"
    done
    printf '%s\t%s\t%s\n' "$i" "$cmd" "$skip" >> "$work/commands.txt"
    if [ -n "$skip" ]; then say "left out: $cmd ($skip)"; continue; fi
    for side in before after; do
      say "points: $side: $cmd"
      points_run "$side" "$i" "$cmd"
      say "  $(cat "$work/points_${side}_$i/status")"
    done
  done
  python3 - "$work" "$jobs" >> "$report" <<'PY'
import glob, json, os, re, sys
work, jobs = sys.argv[1], sys.argv[2]
cmds = [l.rstrip("\n").split("\t") for l in open(os.path.join(work, "commands.txt"))]

def kind_of(deck):
    # The deck's first comment line up to its colon ("* Obtra NLDM deck: ..." -> "NLDM deck"), and
    # the analyses its .control block runs (a device sweep runs dc and op, a held-out device point op).
    first = deck.split("\n", 1)[0].lstrip("* ").strip()
    if first.startswith("Obtra "):
        first = first[len("Obtra "):]
    name = re.split(r":| \(|, ", first, maxsplit=1)[0].strip() or "(no comment line)"
    an = sorted(set(re.findall(r"^[ \t]*(tran|dc|op|ac|noise|tf|pz|sens)\b", deck, re.M | re.I)))
    return f"{name} ({', '.join(a.lower() for a in an) or 'no analysis'})"

def nums(path):
    with open(path) as f:
        lines = [l for l in f.read().splitlines() if l and not l.startswith("Command ")]
    return [float(x) for x in lines[-1].split()]

def side_run(side, i):
    d = os.path.join(work, f"points_{side}_{i}")
    r = {"status": open(os.path.join(d, "status")).read().strip(), "kinds": {}, "rounds": 0, "batches": 0,
         "own_cpu": 0.0, "outside": 0}
    for lst in sorted(glob.glob(os.path.join(d, "round*.txt")), key=lambda p: int(re.findall(r"\d+", os.path.basename(p))[0])):
        r["rounds"] += 1
        for line in open(lst):
            if not line.strip():
                continue
            jp = line.split()[-1]
            b = json.load(open(jp))
            u, s, _ = nums(jp + ".time")
            k = r["kinds"].setdefault(kind_of(b["deck"]), [0, 0.0, 0])
            k[0] += len(b["points"]); k[1] += u + s; k[2] += 1
            r["batches"] += 1
    for ct in glob.glob(os.path.join(d, "call*.time")):
        _, u, s = nums(ct)
        r["own_cpu"] += u + s
        err = open(ct[:-5] + ".err").read()
        for m in re.finditer(r"^ngspice: \d+ runs, (\d+) points simulated", err, re.M):
            r["outside"] += int(m.group(1))
    r["ok"] = r["status"].startswith("ok")
    r["wall"] = float(r["status"].split()[1]) if r["ok"] else None
    return r

def f(x, p=2):
    return "–" if x is None else f"{x:.{p}f}"

def ratio(a, b):
    return None if a is None or b in (None, 0) else a / b

runs = {}
for c in cmds:
    i, cmd, skip = c[0], c[1], (c[2] if len(c) > 2 else "")
    if skip:
        continue
    runs[i] = {s: side_run(s, i) for s in ("before", "after")}

def per_point(k):
    return None if not k or k[0] == 0 else k[1] / k[0]

print(f"### CPU-seconds per simulated point, by deck kind (job lists, every batch timed on its own, xargs -P {jobs})")
print()
print("CPU-s: user+sys of `obtra -q run-batch` (its ngspice included), summed over the kind's batches; "
      "points: the points those batches hold. A command that failed on either side counts on neither.")
print()
print("| deck kind | points before | CPU-s before | CPU-s/point before | points after | CPU-s after | CPU-s/point after | after/before (per point) |")
print("|---|---|---|---|---|---|---|---|")
total = {"before": {}, "after": {}}
for i, rr in runs.items():
    if not (rr["before"]["ok"] and rr["after"]["ok"]):
        continue
    for s in ("before", "after"):
        for kind, k in rr[s]["kinds"].items():
            t = total[s].setdefault(kind, [0, 0.0, 0])
            t[0] += k[0]; t[1] += k[1]; t[2] += k[2]
allk = {s: [sum(k[0] for k in total[s].values()), sum(k[1] for k in total[s].values())] for s in total}
for kind in sorted(set(total["before"]) | set(total["after"])):
    b, a = total["before"].get(kind), total["after"].get(kind)
    print(f"| {kind} | {b[0] if b else '–'} | {f(b[1] if b else None, 1)} | {f(per_point(b), 4)} | "
          f"{a[0] if a else '–'} | {f(a[1] if a else None, 1)} | {f(per_point(a), 4)} | {f(ratio(per_point(a), per_point(b)), 3)} |")
print(f"| all kinds | {allk['before'][0]} | {allk['before'][1]:.1f} | {f(per_point(allk['before']), 4)} | "
      f"{allk['after'][0]} | {allk['after'][1]:.1f} | {f(per_point(allk['after']), 4)} | "
      f"{f(ratio(per_point(allk['after']), per_point(allk['before'])), 3)} |")
print()
print("### Per command")
print()
print("Rounds: job lists the command wrote (a stage that depends on results writes one more). Own CPU: "
      "user+sys of the command's `--job-list` calls (list making, fits, reports; no ngspice of the lists). "
      "Wall: the whole command through its lists, batches on " + jobs + " workers.")
print()
print("| command | side | rounds | batches | points | ngspice CPU-s | CPU-s/point | own CPU-s | wall s | status |")
print("|---|---|---|---|---|---|---|---|---|---|")
for c in cmds:
    i, cmd, skip = c[0], c[1], (c[2] if len(c) > 2 else "")
    if skip:
        print(f"| `{cmd}` | both | | | | | | | | left out: {skip} |")
        continue
    for s in ("before", "after"):
        r = runs[i][s]
        pts = sum(k[0] for k in r["kinds"].values()); cpu = sum(k[1] for k in r["kinds"].values())
        note = r["status"] if not r["ok"] else "ok"
        if r["outside"]:
            note += f"; {r['outside']} points simulated outside the lists"
        print(f"| `{cmd}` | {s} | {r['rounds']} | {r['batches']} | {pts} | {cpu:.1f} | "
              f"{f(cpu / pts if pts else None, 4)} | {r['own_cpu']:.1f} | {f(r['wall'], 0)} | {note} |")
print()
print("| command | ngspice CPU-s after/before | CPU-s/point after/before | points after/before |")
print("|---|---|---|---|")
for c in cmds:
    i, cmd = c[0], c[1]
    if i not in runs or not (runs[i]["before"]["ok"] and runs[i]["after"]["ok"]):
        continue
    t = {s: [sum(k[0] for k in runs[i][s]["kinds"].values()), sum(k[1] for k in runs[i][s]["kinds"].values())]
         for s in ("before", "after")}
    print(f"| `{cmd}` | {f(ratio(t['after'][1], t['before'][1]), 3)} | "
          f"{f(ratio(per_point(t['after']), per_point(t['before'])), 3)} | {f(ratio(t['after'][0], t['before'][0]), 3)} |")
print()
print("| command | deck kind | points before | CPU-s/point before | points after | CPU-s/point after | after/before |")
print("|---|---|---|---|---|---|---|")
for c in cmds:
    i, cmd = c[0], c[1]
    if i not in runs:
        continue
    rb, ra = runs[i]["before"]["kinds"], runs[i]["after"]["kinds"]
    for kind in sorted(set(rb) | set(ra)):
        b, a = rb.get(kind), ra.get(kind)
        print(f"| `{cmd}` | {kind} | {b[0] if b else '–'} | {f(per_point(b), 4)} | {a[0] if a else '–'} | "
              f"{f(per_point(a), 4)} | {f(ratio(per_point(a), per_point(b)), 3)} |")
print()
PY
  # The tables themselves: each Liberty file a command wrote, before against after, entry by entry
  # where the two share an index point (bench/lib_diff.py).
  while IFS=$'\t' read -r i cmd skip; do
    [ -z "$skip" ] || continue
    for lb in "$work/points_before_$i"/out/lib/*.lib; do
      [ -f "$lb" ] || continue
      la="$work/points_after_$i/out/lib/$(basename "$lb")"
      [ -f "$la" ] || { echo "tables: \`$cmd\`: $(basename "$lb") has no counterpart after" >> "$report"; continue; }
      { echo "### Tables after against before: \`$cmd\`"; echo
        python3 "$repo/bench/lib_diff.py" "$lb" "$la"; echo; } >> "$report"
    done
  done < "$work/commands.txt"
fi

# timed SIDE NAME DIR CMD...: CMD in DIR with an empty cache; "wall user sys" into $work/NAME.time,
# its stdout and stderr beside; the exit status into $work/NAME.rc.
timed() {
  local name=$2 dir=$3 rc=0; shift 3
  mkdir -p "$dir"
  (cd "$dir" && OBTRA_CACHE="$work/cache_$name" /usr/bin/time -f '%e %U %S' -o "$work/$name.time" "$@" \
    > "$work/$name.out" 2> "$work/$name.err") || rc=$?
  echo "$rc" > "$work/$name.rc"
}
wall_of() { grep -v '^Command ' "$work/$1.time" | tail -1 | cut -d' ' -f1; }
cpu_of() { grep -v '^Command ' "$work/$1.time" | tail -1 | awk '{printf "%.0f", $2 + $3}'; }
ratio_of() { awk -v a="$(wall_of "$1")" -v b="$(wall_of "$2")" 'BEGIN { if (b + 0 > 0) printf "%.3f", a / b; else print "–" }'; }
stats_of() { grep -h '^ngspice:' "$work/$1.out" "$work/$1.err" | tail -1 | sed 's/^ngspice: //' || true; }

if [ $do_cold = 1 ]; then
  for side in before after; do
    say "cold: $side: liberty --lib hd --cells twins"
    timed "$side" "cold_$side" "$work/cold_$side" "${bin[$side]}" -q -j "$jobs" liberty --lib hd --cells twins
  done
  {
    echo "### The hd twin library cold (\`obtra -q -j $jobs liberty --lib hd --cells twins\`, empty caches, no job list)"
    echo
    echo "| side | wall s | CPU-s | exit | ngspice |"
    echo "|---|---|---|---|---|"
    for side in before after; do
      echo "| $side | $(wall_of "cold_$side") | $(cpu_of "cold_$side") | $(cat "$work/cold_$side.rc") | $(stats_of "cold_$side") |"
    done
    echo
    echo "Wall after/before: $(ratio_of cold_after cold_before)"
    echo
  } >> "$report"
fi

if [ $do_ci2 = 1 ]; then
  declare -A cpus=([before]=${CI_CPUS_BEFORE:-0,1} [after]=${CI_CPUS_AFTER:-2,3})
  declare -A pid_of
  # The after run starts first and the before run CI_STAGGER seconds later (default 600): both
  # ctests hold the Slurm job-list test, which refuses to start while another Slurm runs, and
  # started together the two reach it at about the same time.
  for side in after before; do
    [ "$side" = after ] || sleep "${CI_STAGGER:-600}"
    home=$(mktemp -d "$work/home_$side.XXXXXX")
    say "ci2: $side: .ci/run on taskset -c ${cpus[$side]}"
    # setsid: each run in a process group of its own, which the exit trap can stop as a whole.
    setsid /usr/bin/time -f '%e' -o "$work/ci_$side.time" env -u CCACHE_DIR -u XDG_CACHE_HOME HOME="$home" \
      taskset -c "${cpus[$side]}" "${wt[$side]}/.ci/run" > "$work/ci_$side.log" 2>&1 &
    pid_of[$side]=$!
    ci_pids+=("$!")
  done
  declare -A ci_rc
  for side in before after; do
    rc=0; wait "${pid_of[$side]}" || rc=$?
    ci_rc[$side]=$rc
    tail -40 "$work/ci_$side.log" > "$out/ci_$side.tail.txt"
  done
  ci_pids=()
  {
    echo "### \`.ci/run\` of both worktrees at the same time, 2 cores each, HOME and ccache empty"
    echo
    echo "| side | cores | wall s | exit | ci line | log tail |"
    echo "|---|---|---|---|---|---|"
    for side in before after; do
      echo "| $side | taskset -c ${cpus[$side]} | $(grep -v '^Command ' "$work/ci_$side.time" | tail -1) | ${ci_rc[$side]} |" \
        "$(grep -h '^ci: ' "$work/ci_$side.log" | tail -1) | $out/ci_$side.tail.txt |"
    done
    echo
    echo "Wall after/before: $(ratio_of ci_after ci_before)"
    echo
  } >> "$report"
fi

if [ $do_check = 1 ]; then
  for side in before after; do
    say "check: $side, in ${wt[$side]}"
    timed "$side" "check_$side" "${wt[$side]}" "${bin[$side]}" -q -j "$jobs" check --out "$work/check_out_$side"
  done
  {
    echo "### \`obtra -q -j $jobs check\`, each in its own worktree, empty caches"
    echo
    echo "| side | wall s | CPU-s | exit | result | ngspice |"
    echo "|---|---|---|---|---|---|"
    for side in before after; do
      echo "| $side | $(wall_of "check_$side") | $(cpu_of "check_$side") | $(cat "$work/check_$side.rc") |" \
        "$(grep -h '^check: ' "$work/check_$side.out" | tail -1) | $(stats_of "check_$side") |"
    done
    echo
    echo "Wall after/before: $(ratio_of check_after check_before)"
    for side in before after; do
      echo
      echo "$side (${rev[$side]:0:7}):"
      echo
      awk '/^\| part of the check \|/{on=1} on&&!/^\|/{exit} on' "$work/check_$side.out"
    done
    echo
  } >> "$report"
fi

cat "$report"
say "report: $report"
