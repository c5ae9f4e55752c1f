#!/usr/bin/env bash
# Convert at tt with both comparator thresholds moved by +47 mV and by -47 mV, each in a patched
# copy of the project, and print the table of each.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

run() {
  local sign=$1 copy="$work/$1"
  mkdir -p "$copy"
  (cd "$root" && git ls-files --cached --others --exclude-standard -z | xargs -0 cp --parents -t "$copy")
  patch -s -d "$copy" -p1 < "$root/tests/cases/threshold_shift_$sign.patch"
  cd "$copy" && make -s rtl leaves
  signoff sim signoff/gilt_radix.toml convert --corner tt --samples 0
}

for sign in plus minus; do
  run "$sign" > "$work/$sign.log" 2>&1 &
done
status=0
for sign in plus minus; do
  wait -n || status=1
done

for sign in plus minus; do
  echo "== both comparator thresholds moved by ${sign} 47 mV"
  post="$work/$sign/build/signoff/gilt_radix.sim.convert/spec/convert/tt/command.log"
  if grep -q "^code_error_lsb = " "$post" 2>/dev/null; then cat "$post"; else cat "$work/$sign.log"; status=1; fi
done
exit $status
