#!/usr/bin/env bash
# The comparator offset bench at tt on the nominal comparator, then with a known offset of +30 mV
# and of -30 mV placed in series with its + input, each in a patched copy of the project. Each
# known offset must read back within 0.2 mV, after the nominal comparator's own offset.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
known_mv=30
tolerance_mv=0.2

run() {
  local case=$1 copy="$work/$1"
  mkdir -p "$copy"
  (cd "$root" && git ls-files --cached --others --exclude-standard -z | xargs -0 cp --parents -t "$copy")
  [ "$case" = nominal ] || patch -s -d "$copy" -p1 < "$root/tests/cases/offset_known_$case.patch"
  cd "$copy" && make -s leaves && signoff sim signoff/gilt_radix.toml comp_offset --corner tt --samples 0
}

offset_of() {
  local line
  line=$(grep -o "offset_mv=[-+0-9.e]*" "$work/$1.log" | head -n 1) || { cat "$work/$1.log"; exit 1; }
  echo "${line#offset_mv=}"
}

for case in nominal plus minus; do
  run "$case" > "$work/$case.log" 2>&1 &
done
status=0
for case in nominal plus minus; do
  wait -n || status=1
done
[ $status = 0 ] || { cat "$work"/*.log; exit 1; }

nominal=$(offset_of nominal)
echo "nominal comparator: offset_mv = $nominal"
for case in plus minus; do
  sign=1; [ "$case" = minus ] && sign=-1
  read_mv=$(offset_of "$case")
  python3 - "$case" "$read_mv" "$nominal" "$sign" "$known_mv" "$tolerance_mv" <<'PY' || status=1
import sys
case, read, nominal, sign, known, tolerance = sys.argv[1], *map(float, sys.argv[2:])
error = read - nominal - sign * known
print(f"known offset {sign * known:+.0f} mV: offset_mv = {read:.4f}, read back {read - nominal:+.4f} mV, "
      f"error {error:+.4f} mV (at most {tolerance} mV)")
sys.exit(abs(error) > tolerance)
PY
done
exit $status
