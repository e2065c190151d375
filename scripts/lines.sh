#!/usr/bin/env bash
#------------------------------------------------------------------------------
# lines.sh           bias lines' share of code 3's corner
#------------------------------------------------------------------------------
# Each bias line is held at AC ground by an ideal 1 uF in a copy of the ac
# bench, alone and all together, and code 3's corner is compared with the
# circuit as drawn. The capacitors are a measurement, never a circuit, so the
# copies live in build/lines and CI never runs them.
set -u
cd "$(dirname "$0")/.."

out=build/lines
config=$out/lines.toml
corners=${CORNERS:-"tt slow_hot fast_cold"}
lines="pb nb vcn vcnt vcp nbuf"

rm -rf "$out"
mkdir -p "$out"
echo 'include = "signoff/aaf.toml"' > "$config"

hold() {
  local name=$1
  shift
  local deck=$out/ac_$name.sp
  awk -v held="$*" '
    { print }
    /^Cload/ { count = split(held, nets, " ")
               for (i = 1; i <= count; i++) printf "Chold_%s xdut.%s 0 1u\n", nets[i], nets[i] }
  ' benches/ac.sp > "$deck"
  printf '\n[[bench]]\nname = "ac_%s"\ndeck = "%s"\n' "$name" "$deck" >> "$config"
}
hold all $lines
for line in $lines; do
  hold "$line" "$line"
done
if ! signoff validate "$config" > "$out/validate.log" 2>&1; then
  cat "$out/validate.log"
  exit 1
fi

# code 3's corner in MHz from the first line of signoff sim, or nothing
corner3() {
  signoff sim "$config" "$1" --corner "$2" --samples 0 2>&1 | head -n 1 |
    sed -n 's/.*fc_code3_mhz=\([0-9.e+-]*\).*/\1/p'
}

status=0
printf '%-10s %-6s %10s %10s\n' corner held fc3_mhz share_pct
for corner in $corners; do
  base=$(corner3 ac "$corner")
  if [ -z "$base" ]; then
    echo "lines: no corner at $corner as drawn" >&2
    status=1
    continue
  fi
  printf '%-10s %-6s %10s %10s\n' "$corner" none "$base" 0
  for name in all $lines; do
    held=$(corner3 "ac_$name" "$corner")
    if [ -z "$held" ]; then
      echo "lines: no corner at $corner with $name held" >&2
      status=1
      continue
    fi
    share=$(awk -v a="$held" -v b="$base" 'BEGIN { printf "%.2f", 100 * (a / b - 1) }')
    printf '%-10s %-6s %10s %10s\n' "$corner" "$name" "$held" "$share"
  done
done
exit $status
