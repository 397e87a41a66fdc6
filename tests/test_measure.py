"""Tests of the loop testbench's waveform measurements."""

import math
import pathlib
import tempfile
import unittest

import numpy as np

from benches import measure
from benches.measure import MeasurementError, NotSettledError

CASES = pathlib.Path(__file__).parent / "cases"
RC_SAMPLE = CASES / "wrdata_rc.txt"

F_REF = 400e6
T_REF = 1 / F_REF
PS = 1e-12


def uneven_time(stop, mean_step, seed):
    """Sample times from 0 to stop with steps spread over 0.2 to 1.8 times mean_step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(2 * stop / mean_step)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def reference_edges(count, start=1e-9):
    return start + T_REF * np.arange(count)


def clock_edges(frequency_hz, stop, offset=0.0):
    """Edges at offset + k / frequency_hz up to stop."""
    return offset + np.arange(int((stop - offset) * frequency_hz) + 1) / frequency_hz


def sawtooth(time, peak_to_peak):
    """Edge deviation that ramps over each reference period and is reset at its start."""
    return peak_to_peak * (np.mod(time * F_REF, 1.0) - 0.5)


def phase_modulated(time, frequency_hz, deviation):
    """sin of a clock whose rising zero crossings are late by deviation(time)."""
    return np.sin(2 * np.pi * frequency_hz * (time - deviation(time)))


class ReadWrdataTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.lines = RC_SAMPLE.read_text().splitlines()

    def write(self, lines):
        path = pathlib.Path(self.folder.name) / "garbled.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def garbled(self, row, text):
        lines = list(self.lines)
        lines[row] = text
        return self.write(lines)

    def test_ngspice_sample(self):
        time, signals = measure.read_wrdata(RC_SAMPLE, ["a", "ivdd"])
        self.assertEqual(sorted(signals), ["a", "ivdd"])
        self.assertEqual(len(time), 68)
        self.assertEqual(time[0], 0.0)
        self.assertAlmostEqual(time[-1], 200 * PS, delta=1e-20)
        np.testing.assert_array_equal(signals["a"][time == 2e-11], [0.7])
        np.testing.assert_array_equal(signals["ivdd"], -0.7e-3)

    def test_missing_file(self):
        with self.assertRaises(MeasurementError):
            measure.read_wrdata(pathlib.Path(self.folder.name) / "absent.txt", ["a", "ivdd"])

    def test_empty_file(self):
        with self.assertRaises(MeasurementError):
            measure.read_wrdata(self.write([]), ["a", "ivdd"])
        with self.assertRaises(MeasurementError):
            measure.read_wrdata(self.write(["   ", ""]), ["a", "ivdd"])

    def test_row_with_a_missing_column(self):
        path = self.garbled(10, " ".join(self.lines[10].split()[:3]))
        with self.assertRaises(MeasurementError):
            measure.read_wrdata(path, ["a", "ivdd"])

    def test_names_that_do_not_fit_the_columns(self):
        for names in (["a"], ["a", "ivdd", "b"], [], ["a", "a"]):
            with self.subTest(names=names), self.assertRaises(MeasurementError):
                measure.read_wrdata(RC_SAMPLE, names)
        with self.assertRaises(TypeError):
            measure.read_wrdata(RC_SAMPLE, "a")

    def test_text_and_nan(self):
        fields = self.lines[10].split()
        for word in ("0.7V", "nan", "inf"):
            text = " ".join(fields[:1] + [word] + fields[2:])
            with self.subTest(word=word), self.assertRaises(MeasurementError):
                measure.read_wrdata(self.garbled(10, text), ["a", "ivdd"])

    def test_header_line(self):
        path = self.write([" time v(a) time i(vdd)"] + self.lines)
        with self.assertRaises(MeasurementError):
            measure.read_wrdata(path, ["a", "ivdd"])

    def test_time_going_back(self):
        lines = list(self.lines)
        lines[10], lines[11] = lines[11], lines[10]
        with self.assertRaises(MeasurementError):
            measure.read_wrdata(self.write(lines), ["a", "ivdd"])

    def test_repeated_time(self):
        with self.assertRaises(MeasurementError):
            measure.read_wrdata(self.garbled(11, self.lines[10]), ["a", "ivdd"])

    def test_time_columns_disagree(self):
        fields = self.lines[10].split()
        fields[2] = "1.0e-11"
        with self.assertRaises(MeasurementError):
            measure.read_wrdata(self.garbled(10, " ".join(fields)), ["a", "ivdd"])


class CrossingsTest(unittest.TestCase):

    def test_ngspice_trapezoid(self):
        # v(a) rises 0 to 0.7 V over 0..20 ps and falls over 100..140 ps
        time, signals = measure.read_wrdata(RC_SAMPLE, ["a", "ivdd"])
        rising = measure.crossings(time, signals["a"], 0.175, "rise")
        falling = measure.crossings(time, signals["a"], 0.175, "fall")
        np.testing.assert_allclose(rising, [5 * PS], atol=1e-18)
        np.testing.assert_allclose(falling, [130 * PS], atol=1e-18)

    def test_unequal_ramps_and_levels(self):
        t = np.array([0, 10, 20, 50, 70, 80]) * PS
        v = np.array([0, 0, 1, 1, 0, 0])
        cases = {(0.25, "rise"): 12.5, (0.25, "fall"): 65.0,
                 (0.75, "rise"): 17.5, (0.75, "fall"): 55.0}
        for (level, edge), expected in cases.items():
            with self.subTest(level=level, edge=edge):
                found = measure.crossings(t, v, level, edge)
                np.testing.assert_allclose(found, [expected * PS], atol=1e-20)

    def test_differential_sine_on_uneven_samples(self):
        frequency_hz = 6.4e9
        t = uneven_time(1e-9, 0.5 * PS, seed=1)
        swing = 0.15 * np.sin(2 * np.pi * frequency_hz * t)
        vp, vn = 0.5 + swing, 0.5 - swing
        rising = measure.crossings(t, vp - vn, 0.0, "rise")
        falling = measure.crossings(t, vp - vn, 0.0, "fall")
        period = 1 / frequency_hz
        np.testing.assert_allclose(rising, period * np.arange(1, 7), atol=1e-15)
        np.testing.assert_allclose(falling, period * (np.arange(6) + 0.5), atol=1e-15)

    def test_sample_on_the_level_counts_once(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
        np.testing.assert_array_equal(measure.crossings(t, v, 0.5, "rise"), [1.0])
        np.testing.assert_array_equal(measure.crossings(t, v, 0.5, "fall"), [3.0])

    def test_flat_signal_has_no_crossings(self):
        self.assertEqual(len(measure.crossings([0, 1, 2], [0.2, 0.2, 0.2], 0.35, "rise")), 0)

    def test_bad_input(self):
        cases = {
            "edge name": ([0, 1, 2], [0, 1, 0], "up"),
            "length": ([0, 1, 2], [0, 1], "rise"),
            "time order": ([0, 2, 1], [0, 1, 0], "rise"),
            "nan": ([0, 1, 2], [0, math.nan, 0], "rise"),
            "one sample": ([0], [0], "rise"),
        }
        for name, (t, v, edge) in cases.items():
            with self.subTest(name), self.assertRaises(MeasurementError):
                measure.crossings(t, v, 0.5, edge)


class FrequencyTest(unittest.TestCase):

    def test_sine_on_uneven_samples(self):
        t = uneven_time(5e-9, 0.8 * PS, seed=2)
        v = 0.45 + 0.15 * np.sin(2 * np.pi * 6.4e9 * t + 0.3)
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                found = measure.frequency(t, v, 0.45, edge)
                self.assertAlmostEqual(found / 6.4e9, 1.0, delta=1e-6)

    def test_window_picks_its_own_part(self):
        # 5 GHz up to 2 ns, then 7 GHz, phase continuous
        t = uneven_time(5e-9, 0.5 * PS, seed=3)
        phase = 2 * np.pi * np.where(t < 2e-9, 5e9 * t, 5e9 * 2e-9 + 7e9 * (t - 2e-9))
        v = np.sin(phase)
        slow = measure.frequency(t, v, 0.0, "rise", stop=2e-9)
        fast = measure.frequency(t, v, 0.0, "rise", start=2.1e-9)
        self.assertAlmostEqual(slow / 5e9, 1.0, delta=1e-6)
        self.assertAlmostEqual(fast / 7e9, 1.0, delta=1e-6)

    def test_too_few_crossings(self):
        t = uneven_time(1e-9, 0.5 * PS, seed=4)
        v = np.sin(2 * np.pi * 6.4e9 * t)
        with self.assertRaises(MeasurementError):
            measure.frequency(t, v, 0.0, "rise", start=0.1e-9, stop=0.4e-9)
        three = measure.frequency(t, v, 0.0, "rise", start=0.1e-9, stop=0.5e-9)
        self.assertAlmostEqual(three / 6.4e9, 1.0, delta=1e-6)

    def test_periods(self):
        np.testing.assert_allclose(measure.periods([1.0, 3.0, 6.0]), [2.0, 3.0])
        for times in ([1.0], [1.0, 3.0, 2.0], []):
            with self.subTest(times=times), self.assertRaises(MeasurementError):
                measure.periods(times)


class PhasePerCycleTest(unittest.TestCase):
    N = 16
    T_OUT = T_REF / N

    def test_constant_offset(self):
        ref = reference_edges(20)
        out = clock_edges(self.N * F_REF, 60e-9, offset=1e-9 + 30 * PS)
        phase = measure.phase_per_cycle(ref, out, self.T_OUT)
        self.assertEqual(len(phase), 20)
        np.testing.assert_allclose(phase, 30 * PS, atol=1e-16)

    def test_edge_on_the_reference_edge(self):
        ref = reference_edges(5)
        out = clock_edges(self.N * F_REF, 20e-9, offset=1e-9)
        ref = out[::self.N][:5]
        np.testing.assert_allclose(measure.phase_per_cycle(ref, out, self.T_OUT), 0.0, atol=1e-20)

    def test_drift_through_a_wrap_either_way(self):
        ref = reference_edges(30)
        for drift in (-5 * PS, 5 * PS):
            with self.subTest(drift=drift):
                start = 20 * PS if drift < 0 else self.T_OUT - 20 * PS
                period = (T_REF + drift) / self.N
                out = clock_edges(1 / period, 80e-9, offset=1e-9 + start - 3 * period)
                phase = measure.phase_per_cycle(ref, out, period)
                np.testing.assert_allclose(phase, start + drift * np.arange(30), atol=1e-15)

    def test_reference_edges_after_the_output_are_dropped(self):
        ref = reference_edges(10)
        out = clock_edges(self.N * F_REF, ref[6], offset=1e-9 + 10 * PS)
        self.assertEqual(len(measure.phase_per_cycle(ref, out, self.T_OUT)), 6)

    def test_bad_input(self):
        ref = reference_edges(10)
        out = clock_edges(self.N * F_REF, 30e-9)
        cases = {
            "no output": (ref, [], self.T_OUT),
            "nothing after the references": (ref, out[:5], self.T_OUT),
            "period": (ref, out, 0.0),
            "order": (ref[::-1], out, self.T_OUT),
            "nan": (np.append(ref, math.nan), out, self.T_OUT),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(MeasurementError):
                measure.phase_per_cycle(*arguments)


class SettleCyclesTest(unittest.TestCase):
    STEP = 10

    def record(self, error_ps, base_ps=10.0):
        """10 steady cycles, then the step's phase error cycle by cycle."""
        return np.concatenate((np.full(self.STEP, base_ps), base_ps + np.asarray(error_ps))) * PS

    def exponential(self, first_ps, ratio=0.8, cycles=40):
        return first_ps * ratio ** np.arange(cycles)

    def test_exponential_settle_either_sign(self):
        # 39.06 ps x 0.8^k: cycle 13 is 2.15 ps off, cycle 14 1.72 ps; the tail mean is 0.02 ps
        for first in (-39.0625, 39.0625):
            with self.subTest(first=first):
                phase = self.record(self.exponential(first))
                self.assertEqual(measure.settle_cycles(phase, self.STEP), 14)

    def test_tighter_band_takes_longer(self):
        # cycle 16 is 1.10 ps off, cycle 17 0.88 ps
        phase = self.record(self.exponential(-39.0625))
        self.assertEqual(measure.settle_cycles(phase, self.STEP, tolerance=1e-12), 17)

    def test_history_before_the_step_is_ignored(self):
        phase = self.record(self.exponential(-39.0625), base_ps=-50.0)
        phase[:self.STEP] = 80 * PS
        self.assertEqual(measure.settle_cycles(phase, self.STEP), 14)

    def test_last_excursion_counts_in_either_order(self):
        error = np.zeros(30)
        for first, second in ((5.0, 3.0), (3.0, 5.0)):
            with self.subTest(first=first, second=second):
                error[4], error[12] = first, second
                self.assertEqual(measure.settle_cycles(self.record(error), self.STEP), 13)

    def test_never_leaves_and_first_cycle_only(self):
        error = np.zeros(20)
        self.assertEqual(measure.settle_cycles(self.record(error), self.STEP), 0)
        error[0] = 2.5
        self.assertEqual(measure.settle_cycles(self.record(error), self.STEP), 1)
        error[0] = 1.9
        self.assertEqual(measure.settle_cycles(self.record(error), self.STEP), 0)

    def test_drifting_phase_has_not_settled(self):
        phase = self.record(0.5 * np.arange(30))
        with self.assertRaises(NotSettledError):
            measure.settle_cycles(phase, self.STEP)

    def test_needs_tail_plus_one_cycles(self):
        self.assertEqual(measure.settle_cycles(self.record(np.zeros(11)), self.STEP), 0)
        with self.assertRaises(MeasurementError):
            measure.settle_cycles(self.record(np.zeros(10)), self.STEP)

    def test_bad_input(self):
        phase = self.record(np.zeros(20))
        cases = {
            "step past the end": (phase, len(phase)),
            "negative step": (phase, -1),
            "fractional step": (phase, 10.5),
            "nan": (np.append(phase, math.nan), self.STEP),
            "two-dimensional": (phase.reshape(2, -1), self.STEP),
        }
        for name, (values, step) in cases.items():
            with self.subTest(name), self.assertRaises(MeasurementError):
                measure.settle_cycles(values, step)
        with self.assertRaises(MeasurementError):
            measure.settle_cycles(phase, self.STEP, tolerance=0.0)
        with self.assertRaises(MeasurementError):
            measure.settle_cycles(phase, self.STEP, tail=0)


class IsLockedTest(unittest.TestCase):
    N = 16

    def setUp(self):
        self.ref = reference_edges(30)

    def clock(self, ratio, offset=40 * PS):
        return clock_edges(ratio * F_REF, self.ref[-1] + 1e-9, offset=1e-9 + offset)

    def test_lock_against_n_plus_one(self):
        at_n, at_n_plus_one = self.clock(self.N), self.clock(self.N + 1)
        self.assertTrue(measure.is_locked(self.ref, at_n, self.N))
        self.assertFalse(measure.is_locked(self.ref, at_n, self.N + 1))
        self.assertTrue(measure.is_locked(self.ref, at_n_plus_one, self.N + 1))
        self.assertFalse(measure.is_locked(self.ref, at_n_plus_one, self.N))

    def test_fractional_ratio(self):
        out = self.clock(self.N + 0.5)
        self.assertFalse(measure.is_locked(self.ref, out, self.N))
        self.assertFalse(measure.is_locked(self.ref, out, self.N + 1))

    def test_right_count_with_a_drifting_phase(self):
        # 1e-3 off drifts 2.5 ps a cycle; 1e-5 off drifts 0.1 ps over the tail
        self.assertFalse(measure.is_locked(self.ref, self.clock(self.N * (1 + 1e-3)), self.N))
        self.assertTrue(measure.is_locked(self.ref, self.clock(self.N * (1 + 1e-5)), self.N))

    def test_extra_edge_in_the_first_or_last_tail_period(self):
        out = self.clock(self.N)
        for cycle in (-11, -2):
            with self.subTest(cycle=cycle):
                glitch = self.ref[cycle] + 3 * PS
                self.assertFalse(measure.is_locked(self.ref, np.sort(np.append(out, glitch)), self.N))

    def test_extra_edge_before_the_tail_is_ignored(self):
        out = np.sort(np.append(self.clock(self.N), self.ref[-12] + 3 * PS))
        self.assertTrue(measure.is_locked(self.ref, out, self.N))

    def test_output_that_stops_or_is_dead(self):
        out = self.clock(self.N)
        self.assertFalse(measure.is_locked(self.ref, out[out < self.ref[-1] - 200 * PS], self.N))
        self.assertFalse(measure.is_locked(self.ref, [], self.N))

    def test_bad_input(self):
        out = self.clock(self.N)
        cases = {
            "too few reference edges": (self.ref[:10], out, self.N),
            "n of zero": (self.ref, out, 0),
            "unsorted output": (self.ref, out[::-1], self.N),
            "nan": (np.append(self.ref, math.nan), out, self.N),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(MeasurementError):
                measure.is_locked(*arguments)


def fft_sideband_dbc(time, v, frequency_hz):
    """Upper and lower sideband at +-F_REF against the carrier, from a uniform record."""
    spectrum = np.abs(np.fft.rfft(v))
    bin_width = 1 / (len(time) * (time[1] - time[0]))
    carrier = round(frequency_hz / bin_width)
    offset = round(F_REF / bin_width)
    return [20 * math.log10(spectrum[carrier + sign * offset] / spectrum[carrier]) for sign in (1, -1)]


class SpurTest(unittest.TestCase):

    def sawtooth_edges(self, frequency_hz, peak_to_peak, references=16):
        ideal = 1e-9 + np.arange(references * round(frequency_hz / F_REF) + 5) / frequency_hz
        return ideal + sawtooth(ideal, peak_to_peak)

    def test_sawtooth_follows_the_budget_formula(self):
        # 20 log10(f x beta x d): -34.3 dBc at 6.4 GHz and 3 ps, -41.3 dBc at 7.2 GHz and 1.2 ps
        for frequency_hz, peak_to_peak, expected in ((6.4e9, 3 * PS, -34.33), (7.2e9, 1.2 * PS, -41.27)):
            with self.subTest(frequency_hz=frequency_hz):
                found = measure.spur_dbc(self.sawtooth_edges(frequency_hz, peak_to_peak), F_REF)
                self.assertAlmostEqual(20 * math.log10(frequency_hz * peak_to_peak), expected, delta=0.01)
                self.assertAlmostEqual(found, expected, delta=0.5)

    def test_sine_jitter_is_exact(self):
        # a sine deviation of amplitude a gives pi f a per sideband, even in a short window
        frequency_hz, amplitude = 6.4e9, 1 * PS
        for references in (4, 16):
            with self.subTest(references=references):
                ideal = 1e-9 + np.arange(references * 16 + 3) / frequency_hz
                edges = ideal + amplitude * np.sin(2 * np.pi * F_REF * ideal + 0.7)
                found = measure.spur_dbc(edges, F_REF)
                expected = 20 * math.log10(math.pi * frequency_hz * amplitude)
                self.assertAlmostEqual(found, expected, delta=0.01)

    def test_other_offsets_do_not_count(self):
        # 1 ps at 2 F_REF is a -34 dBc spur there, and reads far below it at F_REF
        ideal = 1e-9 + np.arange(16 * 16) / 6.4e9
        for offset in (2 * F_REF, 0.0):
            with self.subTest(offset=offset):
                edges = ideal + 1 * PS * np.cos(2 * np.pi * offset * ideal)
                self.assertLess(measure.spur_dbc(edges, F_REF), -80)

    def test_against_a_direct_fft(self):
        # 16 reference periods on a uniform grid that fits them exactly, so every bin is clean
        frequency_hz, peak_to_peak = 6.4e9, 3 * PS
        window = 16 * T_REF
        uniform = np.arange(2 ** 16) * window / 2 ** 16
        uneven = uneven_time(window + 1e-9, 0.5 * PS, seed=5)

        def deviation(time):
            return sawtooth(time, peak_to_peak)

        shapes = {"sine": lambda x: x, "cml square": lambda x: np.tanh(4 * x)}
        for name, shape in shapes.items():
            with self.subTest(name):
                upper, lower = fft_sideband_dbc(
                    uniform, shape(phase_modulated(uniform, frequency_hz, deviation)), frequency_hz)
                edges = measure.crossings(
                    uneven, shape(phase_modulated(uneven, frequency_hz, deviation)), 0.0, "rise")
                found = measure.spur_dbc(edges, F_REF)
                self.assertAlmostEqual(upper, -34.33, delta=0.5)
                self.assertAlmostEqual(lower, -34.33, delta=0.5)
                self.assertAlmostEqual(found, upper, delta=0.5)
                self.assertAlmostEqual(found, lower, delta=0.5)

    def test_ideal_clock_has_no_spur(self):
        self.assertLess(measure.spur_dbc(1e-9 + np.arange(300) / 6.4e9, F_REF), -200)

    def test_bad_input(self):
        edges = self.sawtooth_edges(6.4e9, 3 * PS)
        cases = {
            "three reference periods": (edges[:3 * 16 + 10], F_REF),
            "reference frequency": (edges, 0.0),
            "unsorted": (edges[::-1], F_REF),
            "nan": (np.append(edges, math.nan), F_REF),
            "empty": ([], F_REF),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(MeasurementError):
                measure.spur_dbc(*arguments)


class BothEdgesSpurTest(unittest.TestCase):

    def edges(self, rise_peak_to_peak, fall_peak_to_peak, frequency_hz=6.4e9):
        ideal = 1e-9 + np.arange(16 * 16 + 5) / frequency_hz
        rise = ideal + sawtooth(ideal, rise_peak_to_peak)
        fall = ideal + 0.5 / frequency_hz
        fall = fall + sawtooth(fall, fall_peak_to_peak)
        return rise, fall

    def test_falling_edges_alone(self):
        # a 3 ps sawtooth on the falling edges only reads -34.3 dBc, the rising edges none
        rise, fall = self.edges(0.0, 3 * PS)
        self.assertLess(measure.spur_dbc(rise, F_REF), -200)
        self.assertAlmostEqual(measure.spur_both_edges_dbc(rise, fall, F_REF), -34.33, delta=0.5)

    def test_worse_of_unequal_fits_in_both_orders(self):
        for rise_pp, fall_pp, expected in ((3 * PS, 1.5 * PS, -34.33), (1.5 * PS, 3 * PS, -34.33)):
            with self.subTest(rise=rise_pp, fall=fall_pp):
                rise, fall = self.edges(rise_pp, fall_pp)
                self.assertAlmostEqual(measure.spur_both_edges_dbc(rise, fall, F_REF), expected, delta=0.5)

    def test_missing_edges(self):
        rise, fall = self.edges(3 * PS, 0.0)
        for arguments in ((rise, [], F_REF), ([], fall, F_REF)):
            with self.assertRaises(MeasurementError):
                measure.spur_both_edges_dbc(*arguments)


class PeriodStepTest(unittest.TestCase):

    def edges(self, early_period, late_period, n=16, cycles=6):
        """Output edges locked to REF, with one period in the first half and another in the second."""
        ref = 1e-9 + T_REF * np.arange(cycles + 1)
        out = []
        for start in ref[:-1]:
            periods = [early_period] * (n // 2) + [late_period] * (n - n // 2 - 1)
            first = start + 10 * PS
            times = first + np.concatenate(([0.0], np.cumsum(periods)))
            out.extend(times)
        out.append(ref[-1] + 10 * PS)
        return np.array(out), ref

    def test_first_loop_step(self):
        # 157.5 ps early and 155.4 ps late read about 1.3% of the mean period
        out, ref = self.edges(157.5 * PS, 155.4 * PS)
        self.assertAlmostEqual(measure.period_step(out, ref, 16), 2.1 / 156.25, delta=0.0005)

    def test_either_half_longer(self):
        for early, late in ((157.0, 156.0), (156.0, 157.0)):
            with self.subTest(early=early, late=late):
                out, ref = self.edges(early * PS, late * PS)
                self.assertAlmostEqual(measure.period_step(out, ref, 16), 1.0 / 156.25, delta=0.0005)

    def test_flat_period(self):
        out, ref = self.edges(156.25 * PS, 156.25 * PS)
        self.assertLess(measure.period_step(out, ref, 16), 1e-6)

    def test_bad_input(self):
        out, ref = self.edges(157.5 * PS, 155.4 * PS)
        cases = {"wrong n": (out, ref, 15), "no edges": ([], ref, 16), "one reference": (out, ref[:1], 16)}
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(MeasurementError):
                measure.period_step(*arguments)


class HalfPeriodTest(unittest.TestCase):

    def test_known_duty(self):
        # 45% high: halves of 0.45 and 0.55 of the period
        period = 156.25 * PS
        rise = 1e-9 + period * np.arange(20)
        fall = rise + 0.45 * period
        low, high = measure.half_periods(rise, fall, period)
        self.assertAlmostEqual(low, 0.45, places=6)
        self.assertAlmostEqual(high, 0.55, places=6)

    def test_one_short_half_in_either_place(self):
        # one edge 7% early: the half before it is short and the one after it long
        period = 156.25 * PS
        rise = 1e-9 + period * np.arange(20)
        for which in ("fall", "rise"):
            with self.subTest(which):
                fall = rise + 0.5 * period
                if which == "fall":
                    fall[7] -= 0.07 * period
                else:
                    rise = rise.copy()
                    rise[8] -= 0.07 * period
                low, high = measure.half_periods(rise, fall, period)
                self.assertAlmostEqual(low, 0.43, places=6)
                self.assertAlmostEqual(high, 0.57, places=6)

    def test_bad_input(self):
        period = 156.25 * PS
        rise = 1e-9 + period * np.arange(10)
        cases = {
            "not alternating": (rise, rise[:5] + 0.2 * period, period),
            "empty": ([], rise, period),
            "period": (rise, rise + 0.5 * period, 0.0),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(MeasurementError):
                measure.half_periods(*arguments)


class SupplyPowerTest(unittest.TestCase):

    def test_ngspice_sample(self):
        # 0.7 V into 1 kohm: ngspice reports -0.7 mA through the delivering source
        time, signals = measure.read_wrdata(RC_SAMPLE, ["a", "ivdd"])
        self.assertAlmostEqual(measure.supply_power(time, signals["ivdd"], 0.7), 0.49e-3, delta=1e-12)

    def test_sign(self):
        t = np.array([0.0, 1e-9, 2e-9])
        self.assertAlmostEqual(measure.supply_power(t, [-1e-3] * 3, 0.7), 0.7e-3, delta=1e-15)
        self.assertAlmostEqual(measure.supply_power(t, [1e-3] * 3, 0.7), -0.7e-3, delta=1e-15)

    def test_time_weighted_on_uneven_samples(self):
        # 1 mA sampled every ps for 1 ns, then 3 mA sampled every 100 ps for 1 ns
        dense = np.linspace(0, 1e-9, 1001)
        sparse = np.linspace(1.001e-9, 2e-9, 11)
        t = np.concatenate((dense, sparse))
        current = np.concatenate((np.full(1001, -1e-3), np.full(11, -3e-3)))
        charge = 1e-3 * 1e-9 + 2e-3 * 1e-12 + 3e-3 * 0.999e-9
        self.assertAlmostEqual(measure.supply_power(t, current, 0.7), 0.7 * charge / 2e-9, delta=1e-12)
        self.assertAlmostEqual(measure.supply_power(t, current, 0.7, 0, 1e-9), 0.7e-3, delta=1e-12)
        self.assertAlmostEqual(measure.supply_power(t, current, 0.7, 1.001e-9, 2e-9), 2.1e-3, delta=1e-12)

    def test_window_ends_between_samples(self):
        t = uneven_time(1e-9, 7 * PS, seed=6)
        current = -1e-3 * t / 1e-9
        start, stop = 0.2301e-9, 0.7707e-9
        expected = 0.7 * 1e-3 * (start + stop) / 2 / 1e-9
        self.assertAlmostEqual(measure.supply_power(t, current, 0.7, start, stop), expected, delta=1e-12)

    def test_bad_input(self):
        t = np.linspace(0, 1e-9, 11)
        current = np.full(11, -1e-3)
        cases = {
            "stop before start": (t, current, 0.7, 0.6e-9, 0.4e-9),
            "window past the end": (t, current, 0.7, 0.5e-9, 1.5e-9),
            "window before the start": (t, current, 0.7, -0.1e-9, 0.5e-9),
            "supply voltage": (t, current, 0.0, None, None),
            "length": (t, current[:-1], 0.7, None, None),
            "nan": (t, np.append(current[:-1], math.nan), 0.7, None, None),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(MeasurementError):
                measure.supply_power(*arguments)


class DropTonesTest(unittest.TestCase):
    """Tones at multiples of REF/32 from the ring's timing at each REF edge."""

    F_OUT = 6.4e9

    def timing(self, tones, frames=16, frame=32):
        cycle = np.arange(frames * frame)
        return 20e-12 + sum(amplitude * np.sin(2 * np.pi * k * cycle / frame + 0.3) for k, amplitude in tones)

    def test_known_tone(self):
        # 0.5 ps of timing at REF/32 is pi * 6.4 GHz * 0.5 ps of the carrier, -39.95 dBc
        (multiple, level), *_ = measure.drop_tones_dbc(self.timing([(1, 0.5e-12)]), self.F_OUT, 32)
        self.assertEqual(multiple, 1)
        self.assertAlmostEqual(level, 20 * math.log10(math.pi * self.F_OUT * 0.5e-12), places=6)

    def test_worst_first_in_either_order(self):
        for tones in ([(2, 0.2e-12), (5, 0.6e-12)], [(5, 0.6e-12), (2, 0.2e-12)]):
            result = measure.drop_tones_dbc(self.timing(tones), self.F_OUT, 32)
            self.assertEqual([k for k, _ in result[:2]], [5, 2])
            self.assertAlmostEqual(result[0][1] - result[1][1], 20 * math.log10(3), places=6)

    def test_one_dropped_pulse_a_frame(self):
        # a bump of d every 32 cycles puts 2 d / 32 on each multiple, d / 32 on the 16th
        timing = np.tile(np.r_[1e-12, np.zeros(31)], 8)
        result = dict(measure.drop_tones_dbc(timing, self.F_OUT, 32))
        self.assertEqual(sorted(result), list(range(1, 17)))
        for multiple, level in result.items():
            amplitude = (1 if multiple == 16 else 2) * 1e-12 / 32
            self.assertAlmostEqual(level, 20 * math.log10(math.pi * self.F_OUT * amplitude), places=6)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasurementError):
            measure.drop_tones_dbc(self.timing([(1, 1e-12)])[:-3], self.F_OUT, 32)
        with self.assertRaises(MeasurementError):
            measure.drop_tones_dbc(np.zeros(32), self.F_OUT, 32)
        with self.assertRaises(MeasurementError):
            measure.drop_tones_dbc([1e-12] * 63 + [float("nan")], self.F_OUT, 32)
        with self.assertRaises(MeasurementError):
            measure.drop_tones_dbc(np.zeros(64), 0.0, 32)


if __name__ == "__main__":
    unittest.main()


def locked_edges(n, cycles, own_period, bump=0.0, bump_index=0):
    """Edges of a ring that runs at own_period between pulses and is pulled back onto REF at each one.

    One edge a cycle, bump_index after the pulse, sits bump seconds late.
    """
    t_ref = 2.5e-9
    ref = np.arange(cycles + 1) * t_ref
    out = []
    for start in ref[:-1]:
        edges = start + 10e-12 + own_period * np.arange(n)
        edges[bump_index] += bump
        out.extend(edges)
    return np.array(out), ref


class EdgeShiftTest(unittest.TestCase):

    def test_steady_offset_reads_zero(self):
        out, ref = locked_edges(16, 5, 2.5e-9 / 16 * 1.002)
        self.assertLess(measure.edge_shift(out, ref, 16), 1e-15)

    def test_one_late_edge(self):
        # the line through 16 edges, one 8 ps late at index 1, leaves it 7.6 ps off
        out, ref = locked_edges(16, 5, 2.5e-9 / 16, bump=8e-12, bump_index=1)
        shift = measure.edge_shift(out, ref, 16)
        self.assertGreater(shift, 6.5e-12)
        self.assertLess(shift, 8e-12)

    def test_worst_cycle_in_either_order(self):
        small, ref = locked_edges(16, 2, 2.5e-9 / 16, bump=2e-12, bump_index=0)
        large, _ = locked_edges(16, 2, 2.5e-9 / 16, bump=6e-12, bump_index=0)
        for first, second in ((small, large), (large, small)):
            out = np.concatenate((first[:16], second[16:32]))
            ref3 = np.array([0.0, 2.5e-9, 5e-9])
            self.assertGreater(measure.edge_shift(out, ref3, 16), 4e-12)
        self.assertLess(measure.edge_shift(small, ref, 16), 2e-12)

    def test_wrong_count_or_garbled_input(self):
        out, ref = locked_edges(16, 3, 2.5e-9 / 16)
        with self.assertRaises(MeasurementError):
            measure.edge_shift(out, ref, 15)
        with self.assertRaises(MeasurementError):
            measure.edge_shift(out[:-1], ref, 16)
        with self.assertRaises(MeasurementError):
            measure.edge_shift([], ref, 16)
        with self.assertRaises(MeasurementError):
            measure.edge_shift(np.append(out[:-1], np.nan), ref, 16)


class CorrectionTest(unittest.TestCase):

    def test_slow_ring_is_advanced(self):
        # 0.39 ps a cycle slow over 16 cycles: each pulse takes back 6.24 ps
        out, ref = locked_edges(16, 6, 2.5e-9 / 16 + 0.39e-12)
        self.assertAlmostEqual(measure.correction(out, ref, 16) * 1e12, 6.24, places=6)

    def test_fast_ring_is_retarded(self):
        out, ref = locked_edges(16, 6, 2.5e-9 / 16 - 0.2e-12)
        self.assertAlmostEqual(measure.correction(out, ref, 16) * 1e12, -3.2, places=6)

    def test_torn_edges_after_the_pulse_are_left_out(self):
        out, ref = locked_edges(16, 6, 2.5e-9 / 16 + 0.1e-12, bump=8e-12, bump_index=1)
        self.assertAlmostEqual(measure.correction(out, ref, 16) * 1e12, 1.6, places=6)

    def test_bad_input(self):
        out, ref = locked_edges(16, 3, 2.5e-9 / 16)
        with self.assertRaises(MeasurementError):
            measure.correction(out, ref, 16, skip=14)
        with self.assertRaises(MeasurementError):
            measure.correction(out, ref, 16, skip=-1)
        with self.assertRaises(MeasurementError):
            measure.correction(out, ref[:1], 16)
        with self.assertRaises(MeasurementError):
            measure.correction(out[::-1], ref, 16)
