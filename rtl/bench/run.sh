#!/usr/bin/env bash
set -euo pipefail
[ $# -eq 2 ] || { echo "usage: $0 TOP FIGURE" >&2; exit 2; }
top=$1
figure=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d /tmp/seqbench.XXXXXX)}
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done

cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for file in sg13g2_stdcell.v sg13g2_udp.v; do
  [ -f "$cells/$file" ] || { echo "run.sh: the kit's cell model $cells/$file is missing" >&2; exit 1; }
done

# The kit's models are read as libraries, so only the clock gates are elaborated.
sources=("$root/rtl/sequencer.sv" "$root/rtl/bench/frontend_model.sv" "$root/rtl/bench/$top.sv")
iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" \
  "${sources[@]}" 2>"$work/$top.compile.log" || {
  cat "$work/$top.compile.log" >&2
  echo "run.sh: $top did not compile" >&2
  exit 1
}
vvp -n "$work/$top.vvp" >"$work/$top.log" 2>&1 || {
  tail -n 20 "$work/$top.log" >&2
  echo "run.sh: $top stopped" >&2
  exit 1
}

# The figure is printed once, as the testbench's last act, so its absence means the run broke off.
grep -E '^FAIL' "$work/$top.log" | head -n 20 >&2 || true
summary=$(grep -E "^$figure = [0-9]+\$" "$work/$top.log" || true)
[ "$(printf '%s\n' "$summary" | grep -c .)" -eq 1 ] || { echo "run.sh: no single '$figure' line in $work/$top.log" >&2; exit 1; }
grep -E '^(case: |  ramp cycles|checks = |[a-z]+ +unknown in)' "$work/$top.log" || true
echo "$summary"
