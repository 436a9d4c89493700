#!/usr/bin/env bash
# Trim logic bench and reset test in Icarus: run.sh PARAMETER_FILE WORK_DIR
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 PARAMETER_FILE WORK_DIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
parameters=$(realpath "$1")
work=$(realpath -m "$2")

[ -f "$parameters" ] || { echo "logic: no parameter file $parameters" >&2; exit 1; }
mkdir -p "$work"

# A figure line must come exactly once, as a whole number.
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
    echo "logic: $log has no single '$name = N' line" >&2
    exit 1
  fi
  echo "$lines"
}

# bench around the model
iverilog -g2012 -o "$work/trim_sar_bench.vvp" \
  -Ptrim_sar_bench.PARAMETERS="\"$parameters\"" \
  "$root/tests/logic/trim_sar_bench.sv" "$root/model/tia_model.sv" "$root/rtl/trim_sar.sv"
(cd "$work" && vvp -n trim_sar_bench.vvp > trim_sar_bench.log)
grep '^FAIL' "$work/trim_sar_bench.log" >&2 || true
figure failures "$work/trim_sar_bench.log"

# reset test
iverilog -g2012 -o "$work/trim_sar_reset.vvp" \
  "$root/tests/logic/trim_sar_reset.sv" "$root/rtl/trim_sar.sv"
(cd "$work" && vvp -n trim_sar_reset.vvp > trim_sar_reset.log)
grep '^FAIL' "$work/trim_sar_reset.log" >&2 || true
figure unknown_outputs "$work/trim_sar_reset.log"
