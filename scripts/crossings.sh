#!/usr/bin/env bash
#------------------------------------------------------------------------------
# crossings.sh       benches at the corner crossings outside CI
#------------------------------------------------------------------------------
# signoff sim sets the passive corner with the process corner, so the
# crossings are corners of a configuration written into build/crossings that
# includes the project's own. Every run has its own folder, and no more runs
# go at once than the cores divided by the cores that each run takes.
set -u
cd "$(dirname "$0")/.."

out=build/crossings
config=$out/crossings.toml
benches=${BENCHES:-"ac thd idd pd wakeup startup swing buffer function noise soa"}
cores=${CORES:-$(nproc)}
per_run=${RUN_CORES:-2}
(( per_run > cores )) && per_run=$cores
slots=$(( cores / per_run ))

#------------------------------------------------------------------------------
# crossing corners
#------------------------------------------------------------------------------
rm -rf "$out"
mkdir -p "$out"
corner() {
  cat >> "$config" <<EOF

[[corner]]
name    = "$1"
process = "$2"
vdd     = $3
temp    = $4
res     = "$5"
cap     = "$5"
hbt     = "$6"
params  = {vcm = 1.35, cload = 2e-12}
EOF
}
echo 'include = "signoff/aaf.toml"' > "$config"
crossings="fast_hot_low_supply slow_cold_passives_low slow_hot_passives_low
           fast_cold_passives_high fast_hot_passives_high"
#      name                     process  vdd  temp  passives  hbt
corner fast_hot_low_supply      ff       2.7  125   bcs       bcs
corner slow_cold_passives_low   ss       2.7  -40   bcs       wcs
corner slow_hot_passives_low    ss       2.7  125   bcs       wcs
corner fast_cold_passives_high  ff       3.6  -40   wcs       bcs
corner fast_hot_passives_high   ff       3.6  125   wcs       bcs
if ! signoff validate "$config" > "$out/validate.log" 2>&1; then
  cat "$out/validate.log"
  exit 1
fi

runs=()
for bench in $benches; do
  for crossing in $crossings; do
    runs+=("$bench $crossing")
  done
done
# swing also at slow and hot, where the tails' Vdsat is highest
runs+=("swing slow_hot")
if [ -n "${ONLY:-}" ]; then
  runs=("$ONLY")
fi

#------------------------------------------------------------------------------
# runs, held to the cores
#------------------------------------------------------------------------------
for run in "${runs[@]}"; do
  set -- $run
  while (( $(jobs -rp | wc -l) >= slots )); do
    wait -n
  done
  (
    signoff sim "$config" "$1" --corner "$2" --samples 0 -j "$per_run" \
      --out "$out/$1.$2" > "$out/$1.$2.log" 2>&1
    echo $? > "$out/$1.$2.rc"
  ) &
done
wait

#------------------------------------------------------------------------------
# rows
#------------------------------------------------------------------------------
# signoff sim exits 1 when a row is missed or not measured and 2 when it
# cannot run. A missed row is a result to record, the others fail the script.
status=0
for run in "${runs[@]}"; do
  set -- $run
  name=$1.$2
  log=$out/$name.log
  if [ ! -s "$log" ] || [ ! -r "$log" ]; then
    echo "$name: no readable log"
    status=1
    continue
  fi
  code=$(cat "$out/$name.rc" 2>/dev/null || echo none)
  if [ "$code" != 0 ] && [ "$code" != 1 ]; then
    echo "$name: signoff sim exited $code"
    sed "s/^/$name: /" "$log"
    status=1
    continue
  fi
  if ! grep -Eq "^$1 $2[^:]*: [a-z][a-z0-9_]*=[-+0-9.e]+(,|$)" "$log"; then
    echo "$name: no figure printed"
    status=1
  fi
  if grep -q "^row .*, not measured" "$log"; then
    status=1
  fi
  if [ "$code" = 1 ] && ! grep -q "^row .*, \(missed\|not measured\)" "$log"; then
    echo "$name: signoff sim exited 1 with no row missed"
    status=1
  fi
  grep -E "^$1 $2[^:]*: |^row " "$log" | sed "s/^/$name: /"
done
exit $status
