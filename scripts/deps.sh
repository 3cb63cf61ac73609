#!/bin/sh
# Install the Debian packages Obtra builds with, when missing. ngspice, OpenSTA (sta), Yosys and
# Magic come with the chip machine image; Debian's ngspice is the fallback when none is on PATH.
set -e
pkgs="cmake g++ make ccache patch rsync libeigen3-dev libgtest-dev libcli11-dev nlohmann-json3-dev libfmt-dev libxxhash-dev zlib1g-dev python3-matplotlib parallel slurm-wlm"
command -v ngspice >/dev/null 2>&1 || pkgs="$pkgs ngspice"
missing=""
for p in $pkgs; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || missing="$missing $p"
done
if [ -n "$missing" ]; then
  SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO=sudo
  $SUDO apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq $missing
fi
for tool in ngspice sta yosys magic openroad; do
  command -v $tool >/dev/null 2>&1 || { echo "deps: $tool not found on PATH" >&2; exit 1; }
done
[ -n "$PDK_ROOT" ] || { echo "deps: PDK_ROOT is not set (expected /opt/pdk on the chip machine)" >&2; exit 1; }
