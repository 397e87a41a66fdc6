"""Deck building and ngspice runs shared by naplock's command benches.

Under signoff the corner comes from $SIGNOFF_HEADER and the blocks from
$SIGNOFF_NETLIST; standalone runs take --corner and build both from the
project's own files.
"""
import os
import subprocess
import sys
import threading

from tools import corner_header

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

F_REF = 400e6
T_REF = 1 / F_REF
BLOCKS = ["bias", "ring", "dac", "refpulse", "bbpd", "outbuf", "divider"]
KIT_CELLS = os.path.join(ROOT, "build", "kit", "asap7_cells_R.sp")
TOP = os.path.join(ROOT, "circuits", "naplock.sp")
COSIM = os.path.join(ROOT, "benches", "cosim.inc")
OSDI_IN_KIT = os.path.join("asap7", "models", "osdi", "bsimcmg.osdi")

# The divider's dynamic nodes leave the operating point singular without a
# shunt (1e9 still failed at ff_hot), and the kit cells' parasitic networks
# stall Newton at the default abstol. A 2 ps step gives 78 points an output
# cycle; where Newton stalls at an edge, the run is repeated at 1 ps.
OPTIONS = ".option rshunt=1e8 abstol=1e-10"
MAX_STEP = "2p"
FINE_STEP = "1p"

FAILURE_MARKS = ("error", "aborted", "timestep too small", "simulation interrupted",
                 "no such vector", "cannot open", "mismatched")


# CPU seconds of each deck by name, for benches whose decks run in parallel threads
DECK_CPU = {}
_deck_cpu_lock = threading.Lock()


class SimulationError(RuntimeError):
    pass


class Setup:
    """Corner, run folder and netlists of one bench run."""

    def __init__(self, corner, vdd, folder, header, netlist):
        self.corner = corner
        self.vdd = vdd
        self.folder = folder
        self.header = header
        self.netlist = netlist


def setup_from_signoff():
    folder = os.environ["SIGNOFF_DIR"]
    return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), folder,
                 os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def setup_standalone(corner_name, folder, at=None):
    """Corner header and block netlist in the run folder; ``at`` overrides passive factors, e.g. {"rfac": 1.2}."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("benches: PDK_ROOT is not set")
    corner = dict(corner_header.corners()[corner_name])
    if at:
        unknown = set(at) - set(corner.get("params", {}))
        if unknown:
            raise ValueError(f"{corner_name} has no parameter {', '.join(sorted(unknown))}")
        corner["params"] = dict(corner["params"], **at)
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(corner_header.header(corner, pdk_root, kit=False))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for block in BLOCKS:
            with open(os.path.join(ROOT, "circuits", block + ".sp")) as source:
                handle.write(source.read() + "\n")
    return Setup(corner_name, float(corner["vdd"]), folder, header, netlist)


def write_spiceinit(folder):
    """The folder's .spiceinit, replaced whole so that a run starting in another thread never reads half of it."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("benches: PDK_ROOT is not set")
    path = os.path.join(folder, ".spiceinit")
    text = f"set num_threads=1\nosdi {os.path.join(pdk_root, OSDI_IN_KIT)}\n"
    if os.path.exists(path):
        with open(path) as handle:
            if handle.read() == text:
                return
    temporary = f"{path}.{os.getpid()}.{threading.get_ident()}"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, path)


def ngspice_batch(log, deck, folder):
    """ngspice in batch mode on one deck; returns its exit code and its own CPU seconds.

    The CPU time is the child's own, so runs in parallel threads each count their own.
    """
    process = subprocess.Popen(["ngspice", "-b", "-o", log, deck], cwd=folder,
                               stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_ngspice(setup, name, deck):
    """Run one deck in the run folder; raise on any sign of a failed simulation."""
    write_spiceinit(setup.folder)
    path = os.path.join(setup.folder, name + ".sp")
    log = os.path.join(setup.folder, name + ".log")
    with open(path, "w") as handle:
        handle.write(deck)
    returncode, cpu = ngspice_batch(log, path, setup.folder)
    with _deck_cpu_lock:
        DECK_CPU[name] = DECK_CPU.get(name, 0.0) + cpu
    with open(log, errors="replace") as handle:
        text = handle.read()
    lowered = text.lower()
    coarse = f" 0 {MAX_STEP}\n"
    if "timestep too small" in lowered and coarse in deck and "transient op failed" not in lowered:
        print(f"benches: {name}: time step collapsed at {MAX_STEP}, repeating at {FINE_STEP}",
              file=sys.stderr)
        return run_ngspice(setup, name, deck.replace(coarse, f" 0 {FINE_STEP}\n"))
    marks = [mark for mark in FAILURE_MARKS if mark in lowered]
    if returncode != 0 or marks:
        raise SimulationError(f"{name}: ngspice exit {returncode}, {marks or 'no mark'}; see {log}")
    return text


def includes(setup):
    return "\n".join([f".include {setup.header}", f".include {KIT_CELLS}",
                      f".include {setup.netlist}", f".include {TOP}"])


def level(bit):
    return "VDDL" if bit else "0"


# The ring's coarse range until the logic drives it: the load of the ring before the ranges.
RANGE = 2
RANGES = 4


def range_bits(coarse=RANGE):
    """Thermometer code of the ring's coarse range on R0..R2."""
    if not 0 <= coarse < RANGES:
        raise ValueError(f"range {coarse} is not 0 to {RANGES - 1}")
    return {f"R{k}": int(coarse > k) for k in range(RANGES - 1)}


def static_controls(band, code, nsel, inj_en, coarse=RANGE):
    """Control pins of the top driven through kit buffers from fixed levels."""
    bits = {f"B{k}": (band >> k) & 1 for k in range(5)}
    bits.update(range_bits(coarse))
    bits.update({f"T{k}": int((code >> 6) > k) for k in range(15)})
    bits.update({f"L{k}": (code >> k) & 1 for k in range(6)})
    bits.update({f"NS{k}": (nsel >> k) & 1 for k in range(5)})
    bits["INJ_EN"] = inj_en
    bits.update(trim_bits())
    return "\n".join(driver(pin, level(bit)) for pin, bit in bits.items())


SD_BITS = 6
SD_MID = 32
SD_TOP = (1 << SD_BITS) - 1


def trim_bits(sd=SD_MID, pw=0):
    """SMP delay and pulse width trims, held static until the logic drives them."""
    bits = {f"SD{k}": (sd >> k) & 1 for k in range(SD_BITS)}
    bits.update({f"PW{k}": (pw >> k) & 1 for k in range(3)})
    return bits


def driver(pin, source):
    """The kit buffer that carries one logic output to the analog top."""
    return f"Xb_{pin} 0 VDDL {source} {pin} BUFx2_ASAP7_75t_R"


TOP_PINS = ("REF INJ_EN SD0 SD1 SD2 SD3 SD4 SD5 PW0 PW1 PW2 B0 B1 B2 B3 B4 R0 R1 R2 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 "
            "L0 L1 L2 L3 L4 L5 NS0 NS1 NS2 NS3 NS4 CKP CKN CKR S0 S1 S2 DIV")


def ref_source(edges, slope=20e-12):
    """REF through kit inverters from a PWL with real edges, rising at each time in edges."""
    return ref_pwl(edges, slope) + "\nXr1 0 VDDL SRC REFB INVx1_ASAP7_75t_R\nXr2 0 VDDL REFB REF INVx2_ASAP7_75t_R"


def ring_kick(state_b=False):
    """Initial tap voltages that start the ring; state B starts it half a period later."""
    high, low = "{vdd}", "{vdd-0.3}"
    if state_b:
        high, low = low, high
    return f".ic v(xtop.P1)={high} v(xtop.N1)={low} v(xtop.P2)={low} v(xtop.N2)={high}"


def logic_input_loads():
    """A kit inverter on each net that the logic reads, standing for its input pin."""
    return "\n".join(f"Xin_{pin} 0 VDDL {pin} {pin}_in INVx1_ASAP7_75t_R"
                     for pin in ("CKR", "DIV", "S0", "S1", "S2"))


def ref_pwl(edges, slope=20e-12):
    """REF's source: a PWL with real edges, rising at each time in edges, 50% duty."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + slope, 1.0), (edge + T_REF / 2, 1.0),
                   (edge + T_REF / 2 + slope, 0.0)]
    pairs = "\n".join(f"+ {time:.6e} {{vdd*{value:g}}}" for time, value in points)
    return f"Vsrc SRC 0 PWL(\n{pairs})"
