#!/usr/bin/env bash
# Figures of one bench from signoff sim output
# usage: signoff sim ... | report_line.sh BENCH FIGURE...
set -uo pipefail

bench=$1; shift

# Judge the command by its own figures. signoff sim also reports the bench's
# other rows, which are not measured at this operating point, and exits
# non-zero for them, so its status and its row lines are left out here.
runs=0
complete=0
while IFS= read -r line; do
  case "$line" in
    "$bench "*:*)
      runs=$((runs + 1))
      echo "${line%%:*}"
      body=${line#*:}
      missing=0
      for figure in "$@"; do
        value=$(grep -o "\b$figure=[^,]*" <<<"$body" | head -n 1)
        if [ -n "$value" ]; then echo "  $value"; else echo "  $figure missing"; missing=1; fi
      done
      if [ "$missing" = 0 ]; then complete=$((complete + 1)); else echo "  signoff:${body}"; fi ;;
    *"ngspice:"*|*ERROR*|*error*) echo "$line" ;;
  esac
done

# Pass only when every run printed every figure
if [ "$runs" = 0 ] || [ "$complete" != "$runs" ]; then
  echo "error: the $bench bench gave no complete set of figures" >&2
  exit 1
fi
