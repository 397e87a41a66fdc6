#!/bin/sh
# Icarus unit tests of the loop logic and its d_cosim wrapper.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/naplock_rtl.XXXXXX")
trap 'rm -rf "$work"' EXIT
status=0

rtl="$root/rtl/naplock_sextant.sv $root/rtl/naplock_ftl.sv $root/rtl/naplock_divcount.sv
  $root/rtl/naplock_freqmeter.sv $root/rtl/naplock_divider.sv $root/rtl/naplock_lockdetect.sv
  $root/rtl/naplock_regs.sv $root/rtl/naplock_pwtable.sv $root/rtl/naplock_sequencer.sv
  $root/rtl/naplock_align.sv $root/rtl/naplock_phasefind.sv
  $root/rtl/naplock_logic.sv"

run() {
  name=$1
  shift
  # shellcheck disable=SC2086
  if ! iverilog -g2012 -Wall -I "$here" -o "$work/$name.vvp" -s "$name" "$@"; then
    echo "$name: compile failed"
    status=1
    return
  fi
  # bounded, so that a hung simulation fails instead of stalling CI
  timeout 900 vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
  code=$?
  cat "$work/$name.log"
  if [ $code -ne 0 ] || ! grep -q "^failures = 0$" "$work/$name.log"; then
    echo "$name: FAILED"
    status=1
  fi
}

# shellcheck disable=SC2086
for bench in naplock_reset_tb naplock_regs_tb naplock_ftl_tb naplock_lockdetect_tb \
             naplock_divcount_tb naplock_calibration_tb naplock_refpause_tb naplock_align_tb; do
  run $bench $rtl "$here/naplock_ring_model.sv" "$here/$bench.sv"
done

# the wrapper with unusual presets, so that a swapped field shows, and with none
# shellcheck disable=SC2086
run naplock_cosim_tb -DPRESETS_GIVEN -DPRESET_CTRL=3 -DPRESET_BAND=53 -DPRESET_CODE=700 \
  -DPRESET_NSEL=18 -DPRESET_FTL=804 -DPRESET_TRIM=18246 -DPRESET_WAIT=7 \
  $rtl "$root/rtl/naplock_cosim.sv" "$here/naplock_cosim_tb.sv"
# shellcheck disable=SC2086
run naplock_cosim_tb $rtl "$root/rtl/naplock_cosim.sv" "$here/naplock_cosim_tb.sv"

exit $status
