#!/bin/bash
# A Slurm array runs an obtra job list (scripts/slurm_jobs.sh) on a single-node Slurm started here
# (Debian's slurm-wlm and munge, installed by scripts/deps.sh; root, no systemd): hd inv_1 on the
# shipped grid, byte-identical to a plain run. The daemons it starts are stopped on exit; it refuses
# to run beside a Slurm or munge someone else runs.
set -uo pipefail
obtra=$(readlink -f "${1:?usage: joblist_slurm.sh OBTRA_BINARY}")
array_sh=$(readlink -f "$(dirname "$0")/../../scripts/slurm_jobs.sh")
[ "$(id -u)" = 0 ] || { echo "joblist_slurm: starting slurmctld, slurmd and munged needs root" >&2; exit 1; }
for t in sbatch slurmctld slurmd munged; do
  command -v $t >/dev/null || [ -x /usr/sbin/$t ] || { echo "joblist_slurm: $t missing (scripts/deps.sh installs slurm-wlm)" >&2; exit 1; }
done
for p in slurmctld slurmd munged; do
  pgrep -x $p >/dev/null && { echo "joblist_slurm: $p is already running; not touching it" >&2; exit 1; }
done
work=$(mktemp -d "${TMPDIR:-/tmp}/obtra-slurm.XXXXXX")
chmod 755 "$work"
started=()
teardown() {
  squeue -h -o %i 2>/dev/null | xargs -r scancel 2>/dev/null
  for ((i = ${#started[@]} - 1; i >= 0; i--)); do
    kill "${started[$i]}" 2>/dev/null || continue
    for _ in $(seq 1 20); do kill -0 "${started[$i]}" 2>/dev/null || break; sleep 0.5; done
    kill -9 "${started[$i]}" 2>/dev/null
  done
  [ -f "$work/slurm.conf.before" ] && cp "$work/slurm.conf.before" /etc/slurm/slurm.conf
  rm -rf "$work"
}
trap teardown EXIT
fail() { echo "joblist_slurm: $*" >&2; tail -5 /var/log/slurm/slurmctld.log /var/log/slurm/slurmd.log 2>/dev/null >&2; exit 1; }
waitfile() { for _ in $(seq 1 40); do [ -s "$1" ] && return 0; sleep 0.25; done; return 1; }

# munge: the package's install made the key.
[ -s /etc/munge/munge.key ] || mungekey --create --keyfile=/etc/munge/munge.key --force || fail "no munge key"
chown munge:munge /etc/munge /etc/munge/munge.key && chmod 0700 /etc/munge && chmod 0400 /etc/munge/munge.key
install -d -o munge -g munge -m 0755 /run/munge
install -d -o munge -g munge -m 0700 /var/lib/munge /var/log/munge
rm -f /run/munge/munged.pid
runuser -u munge -- /usr/sbin/munged || fail "munged did not start"
waitfile /run/munge/munged.pid || fail "munged wrote no pid"
started+=("$(cat /run/munge/munged.pid)")

host=$(hostname -s)
install -d -o slurm -g slurm -m 0755 /var/spool/slurmctld /var/log/slurm /run/slurm
install -d -m 0755 /var/spool/slurmd
node=$(slurmd -C 2>/dev/null | grep '^NodeName=' | sed 's/ RealMemory=[0-9]*//')
[ -n "$node" ] || node="NodeName=$host CPUs=$(nproc)"
[ -f /etc/slurm/slurm.conf ] && cp /etc/slurm/slurm.conf "$work/slurm.conf.before"
mkdir -p /etc/slurm
cat > /etc/slurm/slurm.conf <<CONF
# Single-node Slurm for obtra's job-list test (no systemd, no cgroups).
ClusterName=obtra
SlurmctldHost=$host
SlurmUser=slurm
AuthType=auth/munge
CredType=cred/munge
MpiDefault=none
ProctrackType=proctrack/linuxproc
TaskPlugin=task/none
JobAcctGatherType=jobacct_gather/none
AccountingStorageType=accounting_storage/none
SelectType=select/cons_tres
SelectTypeParameters=CR_Core
SchedulerType=sched/backfill
ReturnToService=2
MailProg=/bin/true
SlurmctldPidFile=/run/slurm/slurmctld.pid
SlurmdPidFile=/run/slurm/slurmd.pid
SlurmctldLogFile=/var/log/slurm/slurmctld.log
SlurmdLogFile=/var/log/slurm/slurmd.log
StateSaveLocation=/var/spool/slurmctld
SlurmdSpoolDir=/var/spool/slurmd
$node State=UNKNOWN
PartitionName=debug Nodes=ALL Default=YES MaxTime=INFINITE State=UP MaxCPUsPerNode=2
CONF
rm -f /run/slurm/slurmctld.pid /run/slurm/slurmd.pid
/usr/sbin/slurmctld -c || fail "slurmctld did not start"
waitfile /run/slurm/slurmctld.pid || fail "slurmctld wrote no pid"
started+=("$(cat /run/slurm/slurmctld.pid)")
/usr/sbin/slurmd || fail "slurmd did not start"
waitfile /run/slurm/slurmd.pid || fail "slurmd wrote no pid"
started+=("$(cat /run/slurm/slurmd.pid)")
for _ in $(seq 1 120); do [ "$(sinfo -h -n "$host" -o %T 2>/dev/null)" = idle ] && break; sleep 0.5; done
[ "$(sinfo -h -n "$host" -o %T 2>/dev/null)" = idle ] || fail "node $host never became idle"

cd "$work" || exit 1
args=(liberty --lib hd --cells inv_1 --grid shipped)
"$obtra" -q -j 2 --cache-dir "$work/plain" "${args[@]}" --out plain.lib --report plain.md > /dev/null 2> plain.err ||
  fail "plain run: $(cat plain.err)"
rounds=0 tasks=0
while :; do
  rc=0
  OBTRA_CACHE="$work/shared" "$obtra" -q -j 2 --job-list "$work/jobs.txt" "${args[@]}" --out jobs.lib \
    --report jobs.md > /dev/null 2> round.err || rc=$?
  [ $rc -eq 0 ] && break
  [ $rc -eq 3 ] || fail "job-list run exited $rc: $(cat round.err)"
  n=$(wc -l < jobs.txt)
  rounds=$((rounds + 1)) tasks=$((tasks + n))
  [ $rounds -le 5 ] || fail "job lists did not converge in 5 rounds"
  sbatch --wait --array=1-"$n" -o "$work/slurm-%A_%a.out" "$array_sh" "$work/jobs.txt" > /dev/null ||
    fail "array round $rounds failed: $(cat "$work"/slurm-*.out)"
done
cmp plain.lib jobs.lib || fail "Liberty from the Slurm array differs from the plain run's"
echo "slurm: $rounds round(s), $tasks array tasks; Liberty byte-identical"
