#!/usr/bin/env python3
"""Command bench `ring`: the ring's tuning over its ranges, DAC steps and drift on transistors with its real loads, and VBP3 against VDD."""
import argparse
import os
import resource
import sys

import numpy as np

from benches import bias_ac, measure, ring_tuning
from benches import spice
from benches.spice import KIT_CELLS, SimulationError
from tools import corner_header


TARGET = 6.4e9
# The DAC's gain between codes, from the ends and the middle. The middle run also gives the
# drift's figure at the corner's own temperature.
GAIN_CODES = (0, 512, 1023)
DRIFT_CODE = 512
COLD, HOT = -40, 125

# Each setting is held for its settling time and then measured over WINDOW. A window that
# starts 0.15 ns after a band change that flips up to three bits reads within 0.03% of one
# that starts 0.3 ns later, but after four bits flip (band 8 or 24) it is still 0.1% to 0.25%
# off, and after all five (band 15 to 16) 3%, so each bit past the third adds
# SETTLE_PER_BIT. The first window waits for VBD, which moves once the ring oscillates, to
# settle from the operating point. A 3 ps step (about 50 points a cycle at 6.4 GHz) reads
# 0.04% to 0.13% below 2 ps, within 0.03% of that at neighbouring bands.
START = 2.0e-9
START_CODE0 = 1.2e-9  # no DAC current, so VBD does not matter
SETTLE = 0.15e-9
SETTLE_PER_BIT = 0.25e-9
# A range change also turns band bits off, whose one-fin PMOS lifts 84 fins of gates slowly
# from range 2 band 31 to range 3 band 10 (0.3% left after 0.8 ns at code 1023, ss_hot with
# rfac 0.8).
SETTLE_RANGE = 1.5e-9
# single settings: three crossings, so a whole period of each half, down to 4.6 GHz
WINDOW = 0.33e-9
# In the sweeps each range's window holds 1.7 periods of its slowest setting (band 31, code
# 1023), which the ends run measures first. Range 3 at ff_cold with rfac 1.2 runs near 2.6 GHz,
# and a fixed window long enough for it would double the sweeps.
WINDOW_MIN = 0.25e-9
WINDOW_PERIODS = 1.7
END_WINDOW = 1.0e-9
# The single-setting runs give the DAC's gain and the drift as ratios of runs that all
# start alike, so they measure before VBD has quite settled (the period still about 0.1%
# long at 1.5 ns, band 13, code 1023, tt).
START_SINGLE = 1.5e-9
STEP = "3p"
RETRY_STEPS = ("2p", "1p")
SELECT_STEP = 0.25
SLOPE = 20e-12
REF_SLOPE = 30e-12
REF_PERIOD = 2.5e-9

OPTIONS = ".option rshunt=1e8 abstol=1e-10"
# KLU speeds the transients and reads the same edges, but in the DAC's DC sweep at ff_cold it
# returned -2.8e8 A for one cell without a warning, so only the transients use it.
TRAN_OPTIONS = OPTIONS + " klu"
FAILURE_MARKS = ("error", "aborted", "timestep too small", "simulation interrupted",
                 "no such vector", "cannot open", "mismatched")
BAND_PINS = [f"B{k}" for k in range(5)]
RANGE_PINS = [f"R{k}" for k in range(ring_tuning.RANGES - 1)]
CODE_PINS = [f"T{k}" for k in range(15)] + [f"L{k}" for k in range(6)]


def code_bits(code):
    bits = {f"T{k}": int((code >> 6) > k) for k in range(15)}
    bits.update({f"L{k}": (code >> k) & 1 for k in range(6)})
    return bits


def band_bits(band):
    return {f"B{k}": (band >> k) & 1 for k in range(5)}


def control_lines(slots):
    """Range, band and code lines as PWL levels into kit buffers, switching at each slot's start."""
    levels = {pin: [] for pin in BAND_PINS + RANGE_PINS + CODE_PINS}
    for (coarse, band, code), begin, _, _ in slots:
        bits = band_bits(band)
        bits.update(spice.range_bits(coarse))
        bits.update(code_bits(code))
        for pin, bit in bits.items():
            levels[pin].append((begin, bit))
    lines = []
    for pin, changes in levels.items():
        if all(bit == changes[0][1] for _, bit in changes):
            # a pin held through the run is tied to its level through about a kit buffer's
            # output resistance, which spares the deck the buffer's devices
            lines.append(f"Rb_{pin} {pin} {'VDDL' if changes[0][1] else '0'} {{1k*rfac}}")
            continue
        points = [(0.0, changes[0][1])]
        for begin, bit in changes[1:]:
            if bit != points[-1][1]:
                points += [(begin, points[-1][1]), (begin + SLOPE, bit)]
        text = " ".join(f"{time:.5e} {{vdd*{bit}}}" for time, bit in points)
        lines.append(f"Vs_{pin} {pin}_L 0 PWL({text})")
        lines.append(f"Xb_{pin} 0 VDDL {pin}_L {pin} BUFx2_ASAP7_75t_R")
    return "\n".join(lines)


def clocks():
    """REF-rate clocks for the detector: CKR and SMP, each through kit inverters.

    With 20 ps edges at the source, Newton stalled on the bias nodes at SMP's falling edge at
    the ff corners for every step tried down to 1.5 ps. 30 ps edges pass.
    """
    return f"""Vref REFS 0 PULSE(0 {{vdd}} 0.4n {REF_SLOPE} {REF_SLOPE} {REF_PERIOD / 2 - REF_SLOPE:.4e} {REF_PERIOD:.4e})
Xr1 0 VDDL REFS REFB INVx2_ASAP7_75t_R
Xr2 0 VDDL REFB CKR INVx8_ASAP7_75t_R
Xs1 0 VDDL REFB SMPD INVx1_ASAP7_75t_R
Xs2 0 VDDL SMPD SMPB INVx1_ASAP7_75t_R
Xs3 0 VDDL SMPB SMP INVx8_ASAP7_75t_R"""


def ring_deck(setup, title, controls, stop, saves, temperature=None):
    """Bias, ring and DAC with the detector, both output buffers and the top's wire."""
    temp_line = f".temp {temperature}" if temperature is not None else ""
    nodes = " ".join(dict.fromkeys(term for term in saves.replace("-", " ").split() if term.startswith("v(")))
    return f"""{title}
.include {setup.header}
.include {KIT_CELLS}
.include {setup.netlist}
{temp_line}
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}

* oscillator core
Xbias VDD 0 VBN VBI VBN3 VBP3 VBD bias
Xring VDD 0 INJ VBI VBN VBN3 VBP3 IDAC B0 B1 B2 B3 B4 R0 R1 R2 P1 N1 P2 N2 P3 N3 ring
Xdac VDD 0 VBD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5 IDAC dac

* next stages
Xpd VDD 0 SMP CKR P1 N1 P2 N2 P3 N3 S0 S1 S2 bbpd
Xout VDD 0 P3 N3 CKP CKN outbuf
Xdbuf VDD 0 P3 N3 DCK DCKB outbuf
Cload_p CKP 0 20f
Cload_n CKN 0 20f
Cdckb DCKB 0 {{2f*cfac}}

* divider clock input: the gates that CK drives in the divider's first cell
Ndiv_p VDD DCK VDD VDD pmos_lvt l=20n nfin=10
Ndiv_n 0 DCK 0 0 nmos_lvt l=20n nfin=14

* logic inputs
Xin_S0 0 VDDL S0 S0_in INVx1_ASAP7_75t_R
Xin_S1 0 VDDL S1 S1_in INVx1_ASAP7_75t_R
Xin_S2 0 VDDL S2 S2_in INVx1_ASAP7_75t_R
Xin_CKR 0 VDDL CKR CKR_in INVx1_ASAP7_75t_R

* top wire
Cw_vbn VBN 0 {{cwire}}
Cw_vbi VBI 0 {{cwire}}
Cw_vbn3 VBN3 0 {{cwire}}
Cw_vbp3 VBP3 0 {{cwire}}
Cw_vbd VBD 0 {{cwire}}
Cw_idac IDAC 0 {{cwire}}
Cw_inj INJ 0 {{cwire}}
Cw_smp SMP 0 {{cwire}}
Cw_p1 P1 0 {{cwire}}
Cw_n1 N1 0 {{cwire}}
Cw_p2 P2 0 {{cwire}}
Cw_n2 N2 0 {{cwire}}
Cw_p3 P3 0 {{cwire}}
Cw_n3 N3 0 {{cwire}}
Cw_dck DCK 0 {{cwire}}
Cw_dckb DCKB 0 {{cwire}}

* injection held off, INJ driven low as the pulse generator's output stage holds it
Xi1 0 VDDL 0 INJB INVx3_ASAP7_75t_R
Xi2 0 VDDL INJB INJ INVx11_ASAP7_75t_R

{clocks()}

* range, band and code
{controls}

{TRAN_OPTIONS}
.save {nodes}
.ic v(P1)={{vdd}} v(N1)={{vdd-0.3}}
.tran 1p {stop:.5e} 0 {STEP}
.control
run
{saves}
.endc
.end
"""


def run_deck(setup, name, deck, step=STEP, retry=RETRY_STEPS):
    """Run one deck in the run folder; any sign of a failed simulation raises SimulationError.

    Where Newton stalls at an edge of the detector's clocks, the run is repeated at the next
    step of retry.
    """
    spice.write_spiceinit(setup.folder)
    path = os.path.join(setup.folder, name + ".sp")
    log = os.path.join(setup.folder, name + ".log")
    with open(path, "w") as handle:
        handle.write(deck)
    returncode, _ = spice.ngspice_batch(log, path, setup.folder)
    with open(log, errors="replace") as handle:
        lowered = handle.read().lower()
    if "timestep too small" in lowered and f" 0 {step}\n" in deck and retry:
        print(f"ring_bench: {name}: time step collapsed at {step}, repeating at {retry[0]}", file=sys.stderr)
        return run_deck(setup, name, deck.replace(f" 0 {step}\n", f" 0 {retry[0]}\n"), retry[0], retry[1:])
    marks = [mark for mark in FAILURE_MARKS if mark in lowered]
    if returncode != 0 or marks:
        raise SimulationError(f"{name}: ngspice exit {returncode}, {marks or 'no mark'}; see {log}")


def sweep(setup, name, settings, temperature=None, extra_saves="", start=START, windows=WINDOW):
    """One transient that steps through the (range, band, code) settings; returns {setting: frequency}.

    A single setting needs no settling time beyond start. windows is one window for every
    setting or a list with one for each.
    """
    slots = ring_tuning.schedule(settings, settle_times(settings), windows, start)
    stop = slots[-1][3] + 10e-12
    wave = f"{name}.txt"
    saves = f"wrdata {wave} v(P3)-v(N3)\n{extra_saves}"
    deck = ring_deck(setup, f"ring bench {name}", control_lines(slots), stop, saves, temperature)
    run_deck(setup, name, deck)
    time, values = measure.read_wrdata(os.path.join(setup.folder, wave), ["ring"])
    return ring_tuning.frequencies(time, values["ring"], slots), slots


def settle_times(settings):
    """Settling time of each setting in a sweep, longer where more band bits flip; none for a single one."""
    if len(settings) == 1:
        return [0.0]
    times = [SETTLE]
    for (coarse, band, _), (coarse_before, previous, _) in zip(settings[1:], settings[:-1]):
        flips = bin(band ^ previous).count("1")
        wait = SETTLE + SETTLE_PER_BIT * max(0, flips - 3)
        times.append(max(wait, SETTLE_RANGE) if coarse != coarse_before else wait)
    return times


def bias_levels(setup, name, slot):
    """Mean IDAC and VBD voltages over a slot's window, read from a sweep's record."""
    time, values = measure.read_wrdata(os.path.join(setup.folder, name + "_bias.txt"), ["idac", "vbd"])
    _, _, begin, end = slot
    return tuple(ring_tuning.window_mean(time, values[node], begin, end) for node in ("idac", "vbd"))


def dac_currents(setup, at_code0, at_code1023):
    """DC output current of the DAC at every code.

    Each of the 21 cells is switched on alone, and then none, with IOUT and VBD held at their
    means in the ring run at codes 0 and 1023 (at_code0 and at_code1023 are (IDAC, VBD)). A
    code's current is the all-off current plus the share that each of its cells adds, taken
    between the two operating points in proportion to the code. The cells share only the gate
    line VBD, which carries no DC current, so holding it loses nothing; with the bias block in
    the deck the DC sweep lost its operating point at ff_cold. At DC the switches' gates sit at
    the rails, as the kit buffers would hold them. The sweep passes each switch through half
    its gate voltage on the way, because a jump straight from one cell to the next once left
    Newton on a wrong solution (-2.4e9 A) without a warning.
    """
    cells = [f"T{k}" for k in range(15)] + [f"L{k}" for k in range(6)]
    sources = [f"Bs_{pin} {pin} 0 V = {{vdd}}*max(0, min(1, 1.5 - 2*abs(v(sel) - {index})))"
               for index, pin in enumerate(cells)]
    deck = f"""ring bench DAC cell currents
.include {setup.header}
.include {KIT_CELLS}
.include {setup.netlist}
VDD VDD 0 {{vdd}}
Vsel sel 0 0
Vvbd VBD 0 {at_code0[1]:.6f}
Xdac VDD 0 VBD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 L0 L1 L2 L3 L4 L5 IDAC dac
Vheld IDAC 0 {at_code0[0]:.6f}
{chr(10).join(sources)}
{OPTIONS}
.control
dc Vsel 0 {len(cells)} {SELECT_STEP}
wrdata dac_cells_low.txt -i(Vheld)
alter Vheld dc = {at_code1023[0]:.6f}
alter Vvbd dc = {at_code1023[1]:.6f}
dc Vsel 0 {len(cells)} {SELECT_STEP}
wrdata dac_cells_high.txt -i(Vheld)
.endc
.end
"""
    run_deck(setup, "dac_cells", deck)
    tables = []
    for level in ("low", "high"):
        select, values = measure.read_wrdata(os.path.join(setup.folder, f"dac_cells_{level}.txt"), ["current"])
        whole = np.abs(select - np.round(select)) < 1e-6
        if np.count_nonzero(whole) != len(cells) + 1:
            raise ring_tuning.TuningError(f"DAC cell sweep gave {np.count_nonzero(whole)} whole points, "
                                          f"expected {len(cells) + 1}")
        tables.append(values["current"][whole])
    return ring_tuning.dac_code_currents(*tables)


def corner_temperature(setup):
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return float(corner_header.corners()[setup.corner]["temp"])


def range_windows(slowest):
    """Measuring window of each range from {range: frequency of its slowest setting}."""
    return {coarse: max(WINDOW_MIN, WINDOW_PERIODS / frequency) for coarse, frequency in slowest.items()}


def run_bench(setup):
    """Every position of the four ranges at both code ends, the DAC's gain and steps near 6.4 GHz, the drift, and VBP3 against VDD.

    A range's capacitors are whole band steps, so range r + 1 at band b carries the load of
    range r at band b + 9, 10 or 22, and each of the 73 loads is measured once, in the fastest
    range that has it. Band 0 of ranges 1 to 3 is measured as well at code 0, beside the load
    it shares, and range_match_pct gives the largest difference.

    A DAC code change kicks VBD, which then settles over some 15 ns, so each code gets its
    own transient from its own operating point and only range and band step within a run.
    """
    figures = {}
    freqs = {}
    levels = {}
    top = ring_tuning.TOP_CODE
    ranges = range(ring_tuning.RANGES)
    places = [ring_tuning.position_setting(place) for place in range(ring_tuning.POSITIONS)]

    ends, _ = sweep(setup, "ends", [(coarse, ring_tuning.BANDS - 1, top) for coarse in ranges],
                    windows=END_WINDOW)
    windows = range_windows({coarse: ends[(coarse, ring_tuning.BANDS - 1, top)] for coarse in ranges})
    for coarse, window in windows.items():
        figures[f"window_r{coarse}_ns"] = window * 1e9

    for code in (0, top):
        name = f"code{code}"
        settings = [(coarse, band, code) for coarse, band in places]
        if code == 0:
            # band 0 of ranges 3, 2 and 1 first, so that each switch turns one range bit off
            shared = [(coarse, 0, code) for coarse in reversed(ranges) if (coarse, 0) not in places]
            settings = shared + settings
        result, slots = sweep(setup, name, settings,
                              extra_saves=f"wrdata {name}_bias.txt v(IDAC) v(VBD)",
                              start=START_CODE0 if code == 0 else START,
                              windows=[windows[coarse] for coarse, _, _ in settings])
        freqs.update(result)
        levels[code] = {slot[0][:2]: bias_levels(setup, name, slot) for slot in slots}
    figures.update(ring_tuning.position_figures(freqs))
    figures["range_match_pct"] = ring_tuning.range_match(freqs)
    table = ring_tuning.position_table(freqs)
    place = ring_tuning.nearest_band(table, TARGET, ring_tuning.POSITIONS)
    coarse, reference = places[place]
    figures["ref_range"] = coarse
    figures["ref_band"] = reference
    if place + 1 < ring_tuning.POSITIONS:
        figures["ref_band_step_pct"] = 100 * float(np.mean(
            [table[(place, code)] / table[(place + 1, code)] - 1 for code in (0, top)]))
    figures["ref_dac_pct_per_code"] = 100 * float(np.log(table[(place, 0)] / table[(place, top)])) / top

    gain = {0: table[(place, 0)], top: table[(place, top)]}
    for code in GAIN_CODES[1:-1]:
        result, _ = sweep(setup, f"gain{code}", [(coarse, reference, code)], start=START_SINGLE)
        gain[code] = result[(coarse, reference, code)]
    currents = dac_currents(setup, levels[0][(coarse, reference)], levels[top][(coarse, reference)])
    reference_range = np.log(gain[0] / gain[top])
    widest = max(np.log(table[(other, 0)] / table[(other, top)]) for other in range(ring_tuning.POSITIONS))
    steps = ring_tuning.dac_steps(currents, GAIN_CODES, [gain[code] for code in GAIN_CODES],
                                  scale=widest / reference_range)
    figures["dac_step_max_pct"] = float(np.max(np.abs(steps)))
    figures["dac_step_min_pct"] = float(np.min(steps))
    figures["dac_step_mean_pct"] = float(np.mean(steps))
    figures["dac_step_max_code"] = int(np.argmax(np.abs(steps)))
    figures["dac_full_scale_ua"] = float(currents[-1] - currents[0]) * 1e6
    for code in GAIN_CODES:
        figures[f"f_ref_c{code}_ghz"] = gain[code] / 1e9

    drift = {}
    here = corner_temperature(setup)
    for temperature in (COLD, HOT):
        if temperature == here:
            drift[temperature] = gain[DRIFT_CODE]
            continue
        result, _ = sweep(setup, f"drift{temperature}", [(coarse, reference, DRIFT_CODE)],
                          temperature=temperature, start=START_SINGLE)
        drift[temperature] = result[(coarse, reference, DRIFT_CODE)]
    figures["f_drift_cold_ghz"] = drift[COLD] / 1e9
    figures["f_drift_hot_ghz"] = drift[HOT] / 1e9
    figures["drift_pct"] = ring_tuning.drift_pct(drift[COLD], drift[HOT])

    figures.update(bias_ac.run(setup, run_deck))
    return figures, freqs


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="standalone run at this corner of the limits file")
    parser.add_argument("--run", default=None, help="run folder for a standalone run")
    parser.add_argument("--table", action="store_true", help="also print every band's frequencies")
    args = parser.parse_args()
    if args.corner:
        folder = args.run or os.path.join(spice.ROOT, "build", "ring", "bench", args.corner)
        setup = spice.setup_standalone(args.corner, folder)
    else:
        setup = spice.setup_from_signoff()
    try:
        figures, freqs = run_bench(setup)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"ring_bench: {error}", file=sys.stderr)
        sys.exit(1)
    figures["bench_cpu_s"] = child_cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if args.table:
        for (coarse, band, code), value in sorted(freqs.items()):
            print(f"f_r{coarse}_b{band}_c{code}_ghz = {value / 1e9:.5f}")


if __name__ == "__main__":
    main()
