#!/usr/bin/env bash
# busro_cal benches in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=${SIGNOFF_DIR:-build/fsm}
mkdir -p "$work"
work=$(cd "$work" && pwd)
corners="tt ss_hot ss_cold ff_cold"

# Tables of the four corners, and from each one made too slow and one too fast by
# doubling and halving both capacitors
mkdir -p "$work/tables"
for corner in $corners; do
  table="model/params/$corner.txt"
  if [[ ! -f $table ]]; then
    echo "fsm: no table $table" >&2
    exit 1
  fi
  cp "$table" "$work/tables/$corner.txt"
  for variant in slow:2 fast:0.5; do
    name=${variant%%:*}
    scale=${variant##*:}
    awk -v scale="$scale" -v corner="$corner" '
      NR == 1 { print "# " corner ".txt with c_charge and c_discharge times " scale }
      $1 == "c_charge" || $1 == "c_discharge" { printf "%s %.9e\n", $1, $2 * scale; next }
      { print }' "$table" > "$work/tables/${corner}_$name.txt"
    if ! grep -q '^c_charge ' "$work/tables/${corner}_$name.txt"; then
      echo "fsm: $table has no c_charge line to scale" >&2
      exit 1
    fi
  done
done

# Tables with both capacitors scaled so that one code runs at a chosen frequency, by the
# model's half periods: each ramp is C (vh - vl) (1/I_vl + 4/I_vmid + 1/I_vh) / 6, and each
# half period adds td_h and td_l
scale_to() {
  local source=$1 code=$2 target=$3 output=$4 scale
  scale=$(awk -v code="$code" -v target="$target" '
    $1 == "vh" { vh = $2 } $1 == "vl" { vl = $2 }
    $1 == "c_charge" { cc = $2 } $1 == "c_discharge" { cd = $2 }
    $1 == "code" && $2 == code {
      charge = (1 / $3 + 4 / $4 + 1 / $5) / 6; discharge = (1 / $6 + 4 / $7 + 1 / $8) / 6
      delays = 2 * ($9 + $10); found = 1 }
    END {
      if (!found) exit 1
      ramps = (vh - vl) * (cc * charge + cd * discharge)
      printf "%.9f\n", (1 / target - delays) / ramps }' "$source")
  awk -v scale="$scale" -v code="$code" -v target="$target" -v name="$(basename "$source")" '
    NR == 1 { print "# " name " with c_charge and c_discharge times " scale ", code " code " near " target " Hz" }
    $1 == "c_charge" || $1 == "c_discharge" { printf "%s %.9e\n", $1, $2 * scale; next }
    { print }' "$source" > "$output"
}

# Two from tt with code 32 near 1 MHz
scale_to model/params/tt.txt 32 1.05e6 "$work/tables/tt_f32_high.txt"
scale_to model/params/tt.txt 32 1.003e6 "$work/tables/tt_f32_near.txt"

# Three from each corner at the ends of the trim range, just outside and just inside 1 %
for corner in $corners; do
  scale_to "model/params/$corner.txt" 0 0.988e6 "$work/tables/${corner}_f0_low.txt"
  scale_to "model/params/$corner.txt" 0 0.9905e6 "$work/tables/${corner}_f0_near.txt"
  scale_to "model/params/$corner.txt" 63 1.012e6 "$work/tables/${corner}_f63_high.txt"
done

# Read one 'NAME = N' line from a log: exactly one, with a whole number
relay() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [[ -z $lines || $(wc -l <<< "$lines") -ne 1 ]]; then
    echo "fsm: $log has no single line '$name = N'" >&2
    exit 1
  fi
}

echo "fsm: compiling the calibration bench"
iverilog -g2012 -Wall -Wno-timescale -o "$work/cal_tb.vvp" \
  rtl/busro_cal.sv model/busro_osc.sv tb/busro_cal_tb.sv
echo "fsm: compiling the reset test"
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_tb.vvp" \
  rtl/busro_cal.sv tb/busro_cal_reset_tb.sv

# Run one bench and keep its figure line for the end
run_bench() {
  local title=$1 image=$2 log=$3 figure=$4 status=0
  echo "fsm: running the $title"
  (cd "$work" && vvp -n "$image" > "$log" 2>&1) || status=$?
  grep -v -E "^$figure = " "$work/$log" || true
  if [[ $status -ne 0 ]]; then
    echo "fsm: the $title ended with status $status; see $work/$log" >&2
    exit 1
  fi
  relay "$figure" "$work/$log"
}

run_bench "calibration bench" cal_tb.vvp cal_tb.log failures
run_bench "reset test" reset_tb.vvp reset_tb.log unknown_outputs

grep -E '^failures = ' "$work/cal_tb.log"
grep -E '^unknown_outputs = ' "$work/reset_tb.log"
