#!/usr/bin/env bash
# Operating-range crossings
set -euo pipefail

cd "$(dirname "$0")/.."
config=signoff/sinew_boost.toml
out=build/crossings
mkdir -p "$out"

# List the runs: name, bench, corner, then vdd, temp and va
# Every run names all three, because a row's own `at` (standby at 85 C,
# clk_to_wwl at 1.26 V) would otherwise replace the crossing's values.
# A bench written CONFIG/BENCH runs from signoff/CONFIG.toml, the drawn
# block's own configuration, instead of the macro's. replica_read sets no vdd:
# the replica is on Va alone, and signoff refuses a vdd its deck never uses.
runs=(
  "standby_ss_cold standby ss_cold vdd=1.14 temp=-20 va=0.9"
  "standby_ff_hot_vmax_1v14 standby ff_hot vdd=1.14 temp=85 va=0.9"
  "input_timing_ss_cold input_timing ss_cold vdd=1.14 temp=-20 va=0.9"
  "input_timing_ff_hot_vmax_1v14 input_timing ff_hot vdd=1.14 temp=85 va=0.9"
  "input_timing_ff_hot_va_1v26 input_timing ff_hot vdd=1.26 temp=85 va=1.26"
  "input_timing_ss_cold_va_1v14 input_timing ss_cold vdd=1.14 temp=-20 va=1.14"
  "write_margin_ss_cold write_margin ss_cold vdd=1.14 temp=-20 va=0.9"
  "write_margin_ff_hot_vmax_1v14 write_margin ff_hot vdd=1.14 temp=85 va=0.9"
  "write_margin_ff_hot_va_1v26 write_margin ff_hot vdd=1.26 temp=85 va=1.26"
  "write_margin_ss_cold_va_1v14 write_margin ss_cold vdd=1.14 temp=-20 va=1.14"
  "read_path_ss_cold read_path ss_cold vdd=1.14 temp=-20 va=0.9"
  "read_path_ff_hot_vmax_1v14 read_path ff_hot vdd=1.14 temp=85 va=0.9"
  "read_path_ff_hot_va_1v26 read_path ff_hot vdd=1.26 temp=85 va=1.26"
  "read_path_ss_cold_va_1v14 read_path ss_cold vdd=1.14 temp=-20 va=1.14"
  "level_shifter_ss_cold level_shifter ss_cold vdd=1.14 temp=-20 va=0.9"
  "level_shifter_ff_hot_vmax_1v14 level_shifter ff_hot vdd=1.14 temp=85 va=0.9"
  "level_shifter_ff_hot_va_1v26 level_shifter ff_hot vdd=1.26 temp=85 va=1.26"
  "level_shifter_ss_cold_va_1v14 level_shifter ss_cold vdd=1.14 temp=-20 va=1.14"
  "delay_line_ss_cold delay_line ss_cold vdd=1.14 temp=-20 va=0.9"
  "delay_line_ff_hot_vmax_1v14 delay_line ff_hot vdd=1.14 temp=85 va=0.9"
  "delay_line_ff_hot_va_1v26 delay_line ff_hot vdd=1.26 temp=85 va=1.26"
  "delay_line_ss_cold_va_1v14 delay_line ss_cold vdd=1.14 temp=-20 va=1.14"
  "hold_snm_ss_cold hold_snm ss_cold vdd=1.14 temp=-20 va=0.9"
  "hold_snm_ff_hot_vmax_1v14 hold_snm ff_hot vdd=1.14 temp=85 va=0.9"
  "hold_snm_ff_hot_va_1v26 hold_snm ff_hot vdd=1.26 temp=85 va=1.26"
  "hold_snm_ss_cold_va_1v14 hold_snm ss_cold vdd=1.14 temp=-20 va=1.14"
  "read_path_tt_va_1v2 read_path tt vdd=1.2 temp=27 va=1.2"
  "read_path_sf_cold_va_1v26 read_path sf_cold vdd=1.26 temp=-20 va=1.26"
  "read_path_fs_hot_va_1v14 read_path fs_hot vdd=1.14 temp=85 va=1.14"
  "delay_line_tt_va_1v2 delay_line tt vdd=1.2 temp=27 va=1.2"
  "delay_line_sf_cold_va_1v26 delay_line sf_cold vdd=1.26 temp=-20 va=1.26"
  "delay_line_fs_hot_va_1v14 delay_line fs_hot vdd=1.14 temp=85 va=1.14"
  "column_read_ss_cold data_column/column_read ss_cold vdd=1.14 temp=-20 va=0.9"
  "column_read_ff_hot_vmax_1v14 data_column/column_read ff_hot vdd=1.14 temp=85 va=0.9"
  "column_read_ff_hot_va_1v26 data_column/column_read ff_hot vdd=1.26 temp=85 va=1.26"
  "column_read_ss_cold_va_1v14 data_column/column_read ss_cold vdd=1.14 temp=-20 va=1.14"
  "replica_read_ss_cold replica_column/replica_read ss_cold temp=-20 va=0.9"
  "replica_read_ff_hot_vmax_1v14 replica_column/replica_read ff_hot temp=85 va=0.9"
  "replica_read_ff_hot_va_1v26 replica_column/replica_read ff_hot temp=85 va=1.26"
  "replica_read_ss_cold_va_1v14 replica_column/replica_read ss_cold temp=-20 va=1.14"
)

# Run one crossing and time it
run_one() {
  local name=$1 bench=$2 corner=$3 from=$config
  shift 3
  if [[ $bench == */* ]]; then
    from=signoff/${bench%%/*}.toml
    bench=${bench#*/}
  fi
  local command=(signoff sim "$from" "$bench" --corner "$corner" -j 1 --samples 0 --out "$out/$name")
  local setting
  for setting in "$@"; do
    command+=(--at "$setting")
  done
  echo "start $name: ${command[*]}"
  local start end status=0
  start=$(date +%s.%N)
  "${command[@]}" >"$out/$name.log" 2>&1 || status=$?
  end=$(date +%s.%N)
  local wall
  wall=$(python3 -c "print(f'{$end - $start:.1f}')")
  echo "wall_s = $wall" >>"$out/$name.log"
  echo "exit = $status" >>"$out/$name.log"
  echo "done $name in $wall s, exit $status"
  grep -E "^$bench " "$out/$name.log" || echo "  $name printed no figures"
}

# Pick the runs named on the command line, or all of them
selected=()
for entry in "${runs[@]}"; do
  read -r name _ <<<"$entry"
  if [ $# -eq 0 ]; then
    selected+=("$entry")
  else
    for wanted in "$@"; do
      if [ "$wanted" = "$name" ]; then
        selected+=("$entry")
      fi
    done
  fi
done
if [ ${#selected[@]} -eq 0 ]; then
  echo "no run matches: $*" >&2
  exit 1
fi

# Keep CROSSINGS_JOBS simulations going (two unless set), each on one thread
active=0
jobs=${CROSSINGS_JOBS:-2}
for entry in "${selected[@]}"; do
  if [ $active -ge "$jobs" ]; then
    wait -n || true
    active=$((active - 1))
  fi
  # shellcheck disable=SC2086
  run_one $entry &
  active=$((active + 1))
done
wait

# Report the runs that failed
failed=0
for entry in "${selected[@]}"; do
  read -r name _ <<<"$entry"
  if ! grep -q "^exit = 0$" "$out/$name.log"; then
    echo "not clean: $name, a row missed or the run failed (see $out/$name.log)"
    failed=1
  fi
done
echo "crossings finished"
exit $failed
