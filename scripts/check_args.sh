#!/usr/bin/env bash
# Argument check for make sim and make wake
# usage: check_args.sh [--signoff] CORNER VIN ILOAD TEMP
set -euo pipefail

emit=0
if [ "${1:-}" = "--signoff" ]; then emit=1; shift; fi
corner=${1:-}; vin=${2:-}; iload=${3:-}; temp=${4:-}

fail() { echo "error: $*" >&2; exit 2; }

# convert a SPICE number (200u, 1.8, 2m) to plain decimal
to_number() {
  awk -v x="$1" 'BEGIN {
    if (x !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?[fpnumkKM]?$/) exit 1
    s = substr(x, length(x), 1); f = 1
    if (s == "f") f = 1e-15; else if (s == "p") f = 1e-12; else if (s == "n") f = 1e-9
    else if (s == "u") f = 1e-6; else if (s == "m") f = 1e-3; else if (s == "k" || s == "K") f = 1e3
    else if (s == "M") f = 1e6
    if (f != 1) x = substr(x, 1, length(x) - 1)
    printf "%.6g\n", x * f }'
}

in_range() { awk -v x="$1" -v lo="$2" -v hi="$3" 'BEGIN { exit !(x >= lo && x <= hi) }'; }

case "$corner" in
  typ) name=typical ;;
  slow) name=slow_cold
        if [ -n "$temp" ] && awk -v t="$temp" 'BEGIN { exit !(t > 27) }'; then name=slow_hot; fi ;;
  fast) name=fast_hot ;;
  *) fail "unknown CORNER '$corner' (typ, slow or fast)" ;;
esac

args=(--corner "$name")
if [ -n "$vin" ]; then
  v=$(to_number "$vin") || fail "VIN '$vin' is not a number"
  in_range "$v" 1.2 3.3 || fail "VIN $vin V is outside 1.2 to 3.3 V"
  args+=(--at "vin=$v")
fi
if [ -n "$iload" ]; then
  i=$(to_number "$iload") || fail "ILOAD '$iload' is not a number"
  in_range "$i" 0 1 || fail "ILOAD $iload A must not be negative"
  args+=(--at "iload=$i")
fi
if [ -n "$temp" ]; then
  t=$(to_number "$temp") || fail "TEMP '$temp' is not a number"
  in_range "$t" -20 85 || fail "TEMP $temp C is outside -20 to 85 C"
  args+=(--at "temp=$t")
fi

if [ "$emit" = 1 ]; then echo "${args[@]}"; fi
