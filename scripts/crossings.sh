#!/usr/bin/env bash
#------------------------------------------------------------------------------
# crossings.sh       benches at the corner crossings outside CI
#------------------------------------------------------------------------------
# Each bench runs in its own process, its crossings one after another, since
# signoff sim keeps one run folder a bench. Logs go to build/crossings.
set -u
cd "$(dirname "$0")/.."
mkdir -p build/crossings

benches=${BENCHES:-"ac thd idd pd wakeup startup swing buffer function noise"}
crossings=(
  "slow_hot   slow_cold temp=125"
  "fast_cold  fast_hot  temp=-40"
  "fast_low   fast_hot  vdd=2.7"
)

for bench in $benches; do
  (
    for crossing in "${crossings[@]}"; do
      set -- $crossing
      signoff sim signoff/aaf.toml "$bench" --corner "$2" --samples 0 --at "$3" \
        > "build/crossings/$bench.$1.log" 2>&1
    done
  ) &
done
wait

status=0
for log in build/crossings/*.log; do
  name=$(basename "$log" .log)
  if ! grep -q "^row" "$log"; then
    echo "$name: no row printed"
    status=1
  fi
  grep "^row" "$log" | sed "s/^/$name: /"
done
exit $status
