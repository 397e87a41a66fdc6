#!/bin/sh
# Icarus unit tests of the loop logic and its d_cosim wrapper.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/naplock_rtl.XXXXXX")
trap 'rm -rf "$work"' EXIT
status=0

run() {
  name=$1
  shift
  if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "$@"; then
    echo "$name: compile failed"
    status=1
    return
  fi
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
  code=$?
  cat "$work/$name.log"
  if [ $code -ne 0 ] || ! grep -q "^failures = 0$" "$work/$name.log"; then
    echo "$name: FAILED"
    status=1
  fi
}

run naplock_logic_tb -s naplock_logic_tb \
  "$root/rtl/naplock_sextant.sv" "$root/rtl/naplock_ftl.sv" "$root/rtl/naplock_logic.sv" \
  "$here/naplock_logic_tb.sv"

# unusual presets, so that a swapped field shows
run naplock_cosim_tb -s naplock_cosim_tb \
  -DPRESET_BAND=21 -DPRESET_CODE=700 -DPRESET_NSEL=18 -DPRESET_INJ_EN=1 \
  -DPRESET_FTL_EN=1 -DPRESET_GAIN_SHIFT=12 -DPRESET_TARGET=0 -DPRESET_POLARITY=1 \
  "$root/rtl/naplock_sextant.sv" "$root/rtl/naplock_ftl.sv" "$root/rtl/naplock_logic.sv" \
  "$root/rtl/naplock_cosim.sv" "$here/naplock_cosim_tb.sv"

exit $status
