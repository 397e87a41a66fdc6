"""VBP3's gate drive against VDD and the margin of the bias block's sense loop, from one AC deck."""
import argparse
import os
import re
import sys

import numpy as np

from benches import measure, noise, spice

# The follower's gate is where the sense loop is opened. A 1 GH inductor closes it at DC only,
# and a 1 F capacitor carries the test signal onto the gate above a few mHz.
FOLLOWER = "Nf"
LOOP_NODE = "sense"
LOW_FREQUENCY = 1e5
START, STOP, PER_DECADE = 1e4, 1e11, 20


class LoopError(measure.MeasurementError):
    pass


def open_bias(netlist_text):
    """The bias subcircuit renamed bias_open, with the follower's gate and the sense node on two new ports."""
    match = re.search(r"^\.subckt bias (.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise LoopError("no bias subcircuit in the netlist")
    lines, found = [], False
    for line in match.group(2).splitlines():
        words = line.split()
        if words and words[0] == FOLLOWER:
            if len(words) < 3 or words[2] != LOOP_NODE:
                raise LoopError(f"{FOLLOWER}'s gate is not on {LOOP_NODE}")
            words[2] = "LOOP_GATE"
            line = " ".join(words)
            found = True
        lines.append(line)
    if not found:
        raise LoopError(f"the bias block has no device {FOLLOWER}")
    return (f".subckt bias_open {match.group(1).strip()} LOOP_GATE {LOOP_NODE}\n"
            + "\n".join(lines).strip() + "\n.ends bias_open")


def deck(setup, band=16, code=512):
    """Bias, ring and DAC twice: one copy with VDD as the AC source, one with the sense loop opened.

    The ring's and the DAC's ports are taken from their subcircuits, and a
    control that this deck does not know is tied low.
    """
    with open(setup.netlist) as handle:
        text = handle.read()
    opened = open_bias(text)
    ring_ports, _ = noise.subcircuit(text, "ring")
    dac_ports, _ = noise.subcircuit(text, "dac")
    levels = noise.controls(band, code)
    ties, blocks = [], []
    for suffix in ("", "_o"):
        nets = {port: port + suffix for port in ("VDD", "VBN", "VBI", "VBN3", "VBP3", "VBD", "IDAC")
                + noise.TAPS + tuple(levels)}
        nets.update({"VSS": "0", "INJ": "0", "IOUT": "IDAC" + suffix})
        blocks.append(noise.instance("ring" + suffix, "ring", ring_ports, nets))
        blocks.append(noise.instance("dac" + suffix, "dac", dac_ports, nets))
        for pin, high in levels.items():
            ties.append(f"R{pin}{suffix} {pin}{suffix} {'VDD' + suffix if high else '0'} {{1k*rfac}}")
    return f"""bias block AC from VDD and sense loop gain
.include {setup.header}
.include {spice.KIT_CELLS}
.include {setup.netlist}
{opened}

* closed copy, VDD as the source
VDD VDD 0 DC {{vdd}} AC 1
Xbias VDD 0 VBN VBI VBN3 VBP3 VBD bias
{blocks[0]}
{blocks[1]}

* opened copy
VDD_o VDD_o 0 DC {{vdd}}
Xbias_o VDD_o 0 VBN_o VBI_o VBN3_o VBP3_o VBD_o GATE_o SENSE_o bias_open
{blocks[2]}
{blocks[3]}
Lbreak SENSE_o GATE_o 1e9
Cbreak GATE_o TEST_o 1
Vtest TEST_o 0 DC 0 AC 1

* band and code, tied
{chr(10).join(ties)}

.option rshunt=1e8 abstol=1e-10
.control
ac dec {PER_DECADE} {START:g} {STOP:g}
wrdata bias_ac.txt real(v(VDD)-v(VBP3)) imag(v(VDD)-v(VBP3)) real(v(SENSE_o)) imag(v(SENSE_o)) real(v(GATE_o)) imag(v(GATE_o))
.endc
.end
"""


def read(path):
    """Frequency, the gate drive's transfer from VDD and the sense loop's gain, as complex arrays."""
    frequency, values = measure.read_wrdata(path, ["drive_re", "drive_im", "sense_re", "sense_im", "gate_re", "gate_im"])
    drive = values["drive_re"] + 1j * values["drive_im"]
    gate = values["gate_re"] + 1j * values["gate_im"]
    if np.any(np.abs(gate) == 0):
        raise LoopError("the opened loop's gate carries no test signal")
    loop = -(values["sense_re"] + 1j * values["sense_im"]) / gate
    return frequency, drive, loop


def drive_figures(frequency, drive, low=LOW_FREQUENCY):
    """The gate drive's gain at `low`, its largest gain at any frequency, and that frequency.

    The gain at `low` is signed: negative when the gate drive falls as VDD rises.
    """
    drive = np.asarray(drive, dtype=complex)
    frequency, gain = _response(frequency, np.abs(drive))
    if not frequency[0] <= low <= frequency[-1]:
        raise LoopError(f"the sweep does not reach {low:g} Hz")
    at_low = float(np.interp(np.log(low), np.log(frequency), gain))
    nearest = int(np.argmin(np.abs(np.log(frequency / low))))
    if drive[nearest].real < 0:
        at_low = -at_low
    peak = int(np.argmax(gain))
    return at_low, float(gain[peak]), float(frequency[peak])


def phase_margin(frequency, loop):
    """Phase margin (degrees) and crossover frequency of a loop gain that starts above 1 and positive.

    The phase is unwrapped from the lowest frequency, where a negative feedback
    loop written as a positive gain sits near 0 degrees.
    """
    frequency, loop = _response(frequency, np.asarray(loop, dtype=complex))
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, so it has no crossover")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise LoopError(f"the loop gain's phase is {phase[0]:.0f} degrees at its lowest frequency, not a negative feedback loop")
    below = np.flatnonzero(magnitude < 1)
    if not len(below):
        raise LoopError("the loop gain stays above 1 over the whole sweep")
    k = below[0]
    log_f = np.log(frequency[k - 1:k + 1])
    log_m = np.log(magnitude[k - 1:k + 1])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    crossover = float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
    at_crossover = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180 + at_crossover), crossover


def _response(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.shape(values) != frequency.shape:
        raise LoopError("a response needs equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise LoopError("a response has a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("a response's frequencies must be positive and rising")
    return frequency, values


def run(setup, run_deck):
    """Figures of the AC deck, run through the bench's own deck runner."""
    run_deck(setup, "bias_ac", deck(setup))
    frequency, drive, loop = read(os.path.join(setup.folder, "bias_ac.txt"))
    low, peak, at = drive_figures(frequency, drive)
    margin, crossover = phase_margin(frequency, loop)
    return {"vbp3_drive_low": low, "vbp3_drive_peak": peak, "vbp3_drive_peaking": peak / abs(low),
            "vbp3_drive_peak_mhz": at / 1e6, "vbp3_loop_pm_deg": margin, "vbp3_loop_fc_mhz": crossover / 1e6}


def main():
    from benches import ring_bench

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True, help="corner of the limits file")
    parser.add_argument("--run", default=None, help="run folder")
    args = parser.parse_args()
    setup = spice.setup_standalone(args.corner, args.run or os.path.join(spice.ROOT, "build", "bias_ac", args.corner))
    try:
        figures = run(setup, ring_bench.run_deck)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"bias_ac: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
