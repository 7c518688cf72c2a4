#!/usr/bin/env bash
# Figures of one bench from signoff sim output
# usage: signoff sim ... | report_line.sh BENCH FIGURE...
set -uo pipefail

bench=$1; shift
found=0
while IFS= read -r line; do
  case "$line" in
    "$bench "*:*=*)
      found=1
      echo "${line%%:*}"
      for figure in "$@"; do
        value=$(grep -o "\b$figure=[^,]*" <<<"${line#*:}" | head -n 1)
        if [ -n "$value" ]; then echo "  $value"; else echo "  $figure missing"; found=2; fi
      done ;;
    *"not measured"*|*"ngspice:"*|*ERROR*|*error*) echo "$line" ;;
  esac
done
if [ "$found" != 1 ]; then echo "error: the $bench bench gave no complete set of figures" >&2; exit 1; fi
