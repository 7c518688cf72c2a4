#!/usr/bin/env bash
# Block benches at the corner crossings
# usage: crossings.sh [JOBS]
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
out=build/crossings
mkdir -p "$out"

# Write a configuration with the crossings as extra corners
# The crossings are not sign-off corners, so they live in a copy of the
# configuration under build/ and are never judged by make test.
write_config() {
  local source=$1 target=$2
  sed -e "s#^include = \"signoff/#include = \"$PWD/signoff/#" "$source" > "$target"
  cat >> "$target" <<'CORNERS'

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vin = 3.3}

[[corner]]
name = "fast_hot_low_supply"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vin = 3.3}

[[corner]]
name = "slow_nmos_fast_pmos"
process = "sf"
vdd = 1.2
temp = 27
params = {vin = 1.8}

[[corner]]
name = "fast_nmos_slow_pmos"
process = "fs"
vdd = 1.2
temp = 27
params = {vin = 1.8}

[[corner]]
name = "slow_with_fast_passives"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vin = 1.2}

[[corner]]
name = "fast_with_slow_passives"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vin = 3.3}
CORNERS
}

write_config signoff/rolling_ratio.toml "$out/rolling_ratio.toml"
write_config signoff/power_core.toml "$out/power_core.toml"
corners=fast_cold,fast_hot_low_supply,slow_nmos_fast_pmos,fast_nmos_slow_pmos,slow_with_fast_passives,fast_with_slow_passives

# Run each block's shortest bench at every crossing
status=0
for bench in trip buffer_loop vout_monitor precharge switch_body s5_switch powerdown; do
  echo "== $bench at the crossings"
  signoff sim "$out/rolling_ratio.toml" "$bench" --corner "$corners" -j "$jobs" \
    --out "$out/$bench" --samples 0 | grep -E "^$bench |^row |ERROR|error" || status=1
done
echo "== core_switch at the crossings, extracted core"
signoff sim "$out/power_core.toml" core_switch --corner "$corners" -j "$jobs" \
  --out "$out/core_switch" | grep -E "^core_switch |^row |ERROR|error" || status=1
echo "== wake at 1.8 V at the crossings"
signoff sim "$out/rolling_ratio.toml" wake --corner "$corners" --at vin=1.8 -j "$jobs" \
  --out "$out/wake" | grep -E "^wake |^row |ERROR|error" || status=1
exit $status
