#!/bin/sh
# Builds and runs the logic bench and the reset test in Icarus, from the project root.
set -u

cd "$(dirname "$0")/.." || exit 2
build=build/logic
mkdir -p "$build" || exit 2

iverilog -g2012 -o "$build/logic_tb.vvp" model/crucal_model.sv model/logic_tb.sv rtl/crucal_sar.sv || exit 1
iverilog -g2012 -o "$build/reset_tb.vvp" model/reset_tb.sv rtl/crucal_sar.sv || exit 1

status=0

# RUN ONE BENCH
# vvp returns non-zero on $fatal; its log is still checked for the figure,
# because a bench that ends early prints none.
run() {
  image=$1
  figure=$2
  shift 2
  log="$build/$(basename "$image" .vvp).log"
  vvp -n "$image" "$@" >"$log" 2>&1
  code=$?
  cat "$log"
  if [ "$code" -ne 0 ] || grep -q '^FATAL' "$log"; then
    echo "logic.sh: $image stopped with status $code" >&2
    status=1
  fi
  if ! grep -q "^$figure = " "$log"; then
    echo "logic.sh: $image printed no '$figure =' line" >&2
    status=1
  fi
}

run "$build/logic_tb.vvp" failures +params=model/crucal_tt.params
run "$build/reset_tb.vvp" reset_x

exit $status
