#!/usr/bin/env bash
# Installs the Debian packages the build uses where the machine lacks them. The EDA tools,
# signoff and the PDK come with the machine image.
set -euo pipefail

missing=()
command -v tclsh >/dev/null || missing+=(tcl)
echo 'package require csv; exit 0' | tclsh >/dev/null 2>&1 || missing+=(tcllib)
command -v gnuplot >/dev/null || missing+=(gnuplot-nox)
command -v rsync >/dev/null || missing+=(rsync)
command -v make >/dev/null || missing+=(make)
[ ${#missing[@]} -eq 0 ] && exit 0

echo "installing ${missing[*]}"
runner=()
[ "$(id -u)" -eq 0 ] || runner=(sudo)
export DEBIAN_FRONTEND=noninteractive
"${runner[@]}" apt-get update -qq
"${runner[@]}" apt-get install -y -qq --no-install-recommends "${missing[@]}" >/dev/null
