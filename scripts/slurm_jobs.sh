#!/bin/bash
# A Slurm array over an obtra job list: task N runs line N of the list (one ngspice batch, one core).
# Every node must see $PDK_ROOT, the obtra binary, the list's .d folder and the cache folder at the
# same paths (a shared file system). Then run the planning command again; repeat until it exits 0:
#   obtra --job-list jobs.txt liberty --lib hd --cells twins      # exit 3: jobs.txt written
#   sbatch --wait --array=1-$(wc -l < jobs.txt) scripts/slurm_jobs.sh jobs.txt
#   obtra --job-list jobs.txt liberty --lib hd --cells twins      # the next stage, or done (exit 0)
#SBATCH --job-name=obtra
#SBATCH --ntasks=1
#SBATCH --cpus-per-task=1
#SBATCH --output=obtra-%A_%a.out
set -euo pipefail
list=${1:?usage: sbatch --array=1-N slurm_jobs.sh JOB_LIST}
line=$(sed -n "${SLURM_ARRAY_TASK_ID:?run as a Slurm array task}p" "$list")
[ -n "$line" ] || { echo "slurm_jobs: no line $SLURM_ARRAY_TASK_ID in $list" >&2; exit 1; }
exec bash -c "$line"
