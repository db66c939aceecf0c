import math
import sys
import threading
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import common
import loop
import loop_deck
from common import BenchError

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "loop"


def inputs():
    bands = {band: (1.6e9 - 30e6 * band, 1.7e9 - 30e6 * band, 1.8e9 - 30e6 * band) for band in range(32)}
    weights = [0.65e6 * 2 ** bit for bit in range(8)]
    scalars = {key: 1.0 for key in loop.SCALARS}
    scalars["tdc_step_ps"] = 42.7
    return bands, weights, scalars


class ParamsText(unittest.TestCase):

    def test_every_key_written_once(self):
        text = loop.params_text("tt", *inputs())
        keys = [line.split()[0] for line in text.splitlines()]
        self.assertEqual(keys.count("band"), 32)
        self.assertEqual(keys.count("dac_weight"), 8)
        for key in loop.SCALARS:
            self.assertEqual(keys.count(key), 1, key)
        self.assertIn("tdc_step_ps 42.7", text)
        self.assertIn("band 31 6.700000e+08 7.700000e+08 8.700000e+08", text)
        self.assertIn("dac_weight 7 8.320000e+07", text)

    def test_missing_scalar_fails(self):
        bands, weights, scalars = inputs()
        del scalars["duty"]
        with self.assertRaises(BenchError):
            loop.params_text("tt", bands, weights, scalars)

    def test_missing_band_fails(self):
        bands, weights, scalars = inputs()
        del bands[17]
        with self.assertRaises(BenchError):
            loop.params_text("tt", bands, weights, scalars)

    def test_band_without_frequency_fails(self):
        bands, weights, scalars = inputs()
        bands[3] = (1e9, 0.0, 1.1e9)
        with self.assertRaises(BenchError):
            loop.params_text("tt", bands, weights, scalars)

    def test_fine_points_are_written_by_band_and_code(self):
        bands, weights, scalars = inputs()
        text = loop.params_text("tt", bands, weights, scalars, {3: {160: 1.05e9, 32: 0.93e9}})
        lines = [line for line in text.splitlines() if line.startswith("fine_point")]
        self.assertEqual(lines, ["fine_point 3 32 9.300000e+08", "fine_point 3 160 1.050000e+09"])
        self.assertNotIn("fine_point", loop.params_text("tt", bands, weights, scalars))

    def test_fine_point_on_a_row_code_or_outside_fails(self):
        bands, weights, scalars = inputs()
        for code in (0, 128, 255, 300):
            with self.assertRaises(BenchError):
                loop.params_text("tt", bands, weights, scalars, {3: {code: 1e9}})
        with self.assertRaises(BenchError):
            loop.params_text("tt", bands, weights, scalars, {3: {32: 0.0}})
        with self.assertRaises(BenchError):
            loop.params_text("tt", bands, weights, scalars, {40: {32: 1e9}})

    def test_short_weight_list_fails(self):
        bands, weights, scalars = inputs()
        with self.assertRaises(BenchError):
            loop.params_text("tt", bands, weights[:7], scalars)


class ModelFigures(unittest.TestCase):

    def test_figures_are_read(self):
        figures = loop.model_figures("model figures\nbw_fcw7_mhz = 7.023\njitter_ps = 26.39\n")
        self.assertEqual(figures, {"bw_fcw7_mhz": 7.023, "jitter_ps": 26.39})

    def test_garbled_value_fails(self):
        with self.assertRaises(BenchError):
            loop.model_figures("bw_fcw7_mhz = seven\n")

    def test_relock_figures_are_required(self):
        for name in ("relock_us", "relock_peak_phe_ui", "relock_unsettled", "relock_losses"):
            self.assertIn(name, loop.EVENT_FIGURES)

    def test_relock_line_is_read(self):
        figures = loop.model_figures("relock_us = 1.2700\nrelock_peak_phe_ui = 0.4972\n")
        self.assertEqual(figures, {"relock_us": 1.27, "relock_peak_phe_ui": 0.4972})


class PhaseKick(unittest.TestCase):

    def train(self, kick, before=1.000e-9, after=0.990e-9, step=50.2e-9):
        edges, time = [], 0.0
        while time < 100e-9:
            edges.append(time)
            time += before if time < step else after
        return [edge + (kick if edge > step else 0.0) for edge in edges]

    def test_ideal_step_has_no_kick(self):
        kick = loop.phase_kick(self.train(0.0), (10e-9, 40e-9), (60e-9, 95e-9), 50.2e-9)
        self.assertAlmostEqual(kick, 0.0, delta=0.05e-12)

    def test_late_and_early_kicks_keep_their_sign(self):
        late = loop.phase_kick(self.train(5e-12), (10e-9, 40e-9), (60e-9, 95e-9), 50.2e-9)
        early = loop.phase_kick(self.train(-12e-12), (10e-9, 40e-9), (60e-9, 95e-9), 50.2e-9)
        self.assertAlmostEqual(late, 5e-12, delta=0.05e-12)
        self.assertAlmostEqual(early, -12e-12, delta=0.05e-12)

    def test_windows_without_edges_fail(self):
        with self.assertRaises(BenchError):
            loop.phase_kick(self.train(0.0), (10e-9, 40e-9), (200e-9, 300e-9), 50.2e-9)


class LineFit(unittest.TestCase):

    def test_known_line(self):
        start, period = loop.line_fit([0, 1, 2, 3], [1e-9, 2e-9, 3e-9, 4e-9])
        self.assertAlmostEqual(start, 1e-9, delta=1e-18)
        self.assertAlmostEqual(period, 1e-9, delta=1e-18)

    def test_two_points_fail(self):
        with self.assertRaises(BenchError):
            loop.line_fit([0, 1], [0.0, 1e-9])


def dac_frequencies(msb_units=128, start=0.9e9, slope=0.6e6, bend=-400.0):
    """Frequency at every fine code of a dac whose MSB carries msb_units LSBs, bent quadratically in its current."""
    frequencies = {}
    for code in range(256):
        units = (code & 127) + (msb_units if code & 128 else 0)
        frequencies[code] = start + slope * units + bend * units * units
    return frequencies


class DacWeights(unittest.TestCase):

    def test_binary_dac_reads_binary_through_a_bend(self):
        frequencies = dac_frequencies()
        weights = loop.dac_weights(frequencies)
        span = frequencies[255] - frequencies[0]
        for bit, weight in enumerate(weights):
            self.assertAlmostEqual(weight / span, 2 ** bit / 255, delta=1e-9, msg=bit)

    def test_msb_at_half_weight(self):
        weights = loop.dac_weights(dac_frequencies(msb_units=64))
        self.assertAlmostEqual(weights[7] / sum(weights[:7]), 64 / 127, delta=1e-9)
        self.assertAlmostEqual(weights[6] / sum(weights[:6]), 64 / 63, delta=1e-9)

    def test_heavy_msb_is_not_read_light(self):
        weights = loop.dac_weights(dac_frequencies(msb_units=256))
        self.assertAlmostEqual(weights[7] / sum(weights[:7]), 256 / 127, delta=1e-9)

    def test_missing_code_fails(self):
        frequencies = dac_frequencies()
        del frequencies[63]
        with self.assertRaises(BenchError):
            loop.dac_weights(frequencies)

    def test_dead_msb_fails(self):
        with self.assertRaises(BenchError):
            loop.dac_weights(dac_frequencies(msb_units=0))

    def test_falling_dac_fails(self):
        with self.assertRaises(BenchError):
            loop.dac_weights(dac_frequencies(slope=-0.6e6, bend=0.0))


class WindowFrequencies(unittest.TestCase):

    def test_known_frequencies(self):
        edges = [index * 1e-9 for index in range(20)] + [20e-9 + index * 1.25e-9 for index in range(20)]
        frequencies = loop.window_frequencies(edges, [(2.5e-9, 9.5e-9), (30e-9, 40e-9)])
        self.assertAlmostEqual(frequencies[0], 1e9, delta=1)
        self.assertAlmostEqual(frequencies[1], 0.8e9, delta=1)

    def test_two_rises_fail(self):
        with self.assertRaises(BenchError):
            loop.window_frequencies([0.0, 1e-9, 2e-9, 3e-9], [(0.5e-9, 2.5e-9)])


class Inputs(unittest.TestCase):
    PORTS = [f"band{bit}" for bit in range(5)] + [f"fine{bit}" for bit in range(8)] + ["park", "bypass", "ibias",
                                                                                        "ckv", "vdd", "vss"]

    def test_levels(self):
        sequences = loop.input_sequences(self.PORTS, [(5, 128, 1, 10, 3), (6, 127, 0, 10, 3)])
        self.assertEqual([sequences[f"band{bit}"] for bit in range(3)], [[1, 0], [0, 1], [1, 1]])
        self.assertEqual(sequences["fine7"], [1, 0])
        self.assertEqual(sequences["fine0"], [0, 1])
        self.assertEqual(sequences["bypass"], [1, 0])
        self.assertEqual(sequences["park"], [0, 0])

    def test_alike_inputs_share_a_buffer(self):
        sequences = loop.input_sequences(self.PORTS, [(5, 128, 1, 10, 3), (6, 127, 1, 10, 3)])
        groups = {port: index for index, group in enumerate(loop.shared_inputs(sequences)) for port in group}
        self.assertEqual({groups[f"fine{bit}"] for bit in range(7)}, {groups["band1"]})
        self.assertNotEqual(groups["fine7"], groups["fine0"])
        self.assertEqual(groups["park"], groups["band4"])
        separate = loop.shared_inputs(sequences, separate=[f"fine{bit}" for bit in range(8)])
        for bit in range(8):
            self.assertIn([f"fine{bit}"], separate)

    def test_unknown_port_fails(self):
        with self.assertRaises(BenchError):
            loop.input_sequences(self.PORTS + ["trim0"], [(5, 128, 1, 10, 3)])

    def test_parked_setting(self):
        sequences = loop.input_sequences(self.PORTS, [(5, 128, 1, 10, 0, 1), (5, 128, 1, 10, 3, 0)])
        self.assertEqual(sequences["park"], [1, 0])


def low_pass(tau, frequencies):
    return [1 / math.sqrt(1 + (2 * math.pi * frequency * tau) ** 2) for frequency in frequencies]


class PoleTimeConstant(unittest.TestCase):
    FREQUENCIES = [1e3 * 10 ** (step / 40) for step in range(201)]

    def test_known_time_constants(self):
        for tau in (2.4e-6, 1.2e-6, 50e-9):
            self.assertAlmostEqual(loop.pole_time_constant(self.FREQUENCIES, low_pass(tau, self.FREQUENCIES)) / tau,
                                   1, delta=0.01)

    def test_gain_below_one_is_read_against_its_own_level(self):
        ratios = [0.8 * value for value in low_pass(2.4e-6, self.FREQUENCIES)]
        self.assertAlmostEqual(loop.pole_time_constant(self.FREQUENCIES, ratios) / 2.4e-6, 1, delta=0.01)

    def test_response_that_never_falls_fails(self):
        with self.assertRaises(BenchError):
            loop.pole_time_constant(self.FREQUENCIES, [1.0] * len(self.FREQUENCIES))

    def test_garbled_sweep_fails(self):
        with self.assertRaises(BenchError):
            loop.pole_time_constant(list(reversed(self.FREQUENCIES)), low_pass(2.4e-6, self.FREQUENCIES))
        with self.assertRaises(BenchError):
            loop.pole_time_constant(self.FREQUENCIES[:2], [1.0, 0.5])
        with self.assertRaises(BenchError):
            loop.pole_time_constant(self.FREQUENCIES, low_pass(2.4e-6, self.FREQUENCIES)[:-1])


class GateKick(unittest.TestCase):

    def test_known_exponential(self):
        samples = [(5e-9 + k * 1e-9, 0.7 + 0.033 * math.exp(-(k * 1e-9) / 50e-9)) for k in range(60)]
        final, amplitude = loop.exponential_fit(samples, 5e-9, 50e-9)
        self.assertAlmostEqual(final, 0.7, delta=1e-6)
        self.assertAlmostEqual(amplitude, 0.033, delta=1e-6)

    def test_falling_kick_keeps_its_sign(self):
        samples = [(k * 1e-9, 0.7 - 0.02 * math.exp(-(k * 1e-9) / 40e-9)) for k in range(10, 70)]
        self.assertAlmostEqual(loop.exponential_fit(samples, 0.0, 40e-9)[1], -0.02, delta=1e-6)

    def test_short_or_timeless_fit_fails(self):
        with self.assertRaises(BenchError):
            loop.exponential_fit([(0.0, 1.0), (1e-9, 0.9)], 0.0, 50e-9)
        with self.assertRaises(BenchError):
            loop.exponential_fit([(k * 1e-9, 1.0) for k in range(10)], 0.0, 0.0)

    def test_gate_gain_over_the_near_periods(self):
        # a bend past 15 mV must not reach the fit
        pairs = [(0.7 + offset * 1e-3, 1e9 - 5.4e9 * offset * 1e-3 + (offset > 15) * 1e9 * (offset - 15) * 1e-3)
                 for offset in range(0, 40)]
        self.assertAlmostEqual(loop.gate_gain(pairs, 0.7, 15e-3) / -5.4e9, 1, delta=1e-6)

    def test_gate_gain_sign(self):
        pairs = [(0.7 + offset * 1e-3, 1e9 + 2e9 * offset * 1e-3) for offset in range(-10, 10)]
        self.assertGreater(loop.gate_gain(pairs, 0.7, 15e-3), 0)

    def test_too_few_near_periods_fail(self):
        pairs = [(0.7 + offset * 1e-3, 1e9) for offset in range(20, 40)]
        with self.assertRaises(BenchError):
            loop.gate_gain(pairs, 0.7, 15e-3)


class GateCoupling(unittest.TestCase):

    def test_known_share(self):
        self.assertAlmostEqual(loop.gate_coupling(0.70e6, 0.665e6), 0.05, delta=1e-9)

    def test_first_response_larger(self):
        # the gains in the other order give the other sign
        self.assertAlmostEqual(loop.gate_coupling(0.665e6, 0.70e6), 1 - 0.70 / 0.665, delta=1e-9)

    def test_share_out_of_range_fails(self):
        with self.assertRaises(BenchError):
            loop.gate_coupling(0.3e6, 0.7e6)

    def test_missing_gain_fails(self):
        with self.assertRaises(BenchError):
            loop.gate_coupling(0.0, 0.665e6)


class DacSettle(unittest.TestCase):
    CORNER = type("Corner", (), {"vdd": 1.8})

    def test_up_and_down_steps(self):
        data = CASES / "ckv_steps.txt"
        faster = loop.dac_settle(data, self.CORNER, 20.3e-9, 1.0e-9, 0.96e-9)
        slower = loop.dac_settle(data, self.CORNER, 39.9e-9, 0.96e-9, 1.0e-9)
        self.assertAlmostEqual(faster, 0.7e-9, delta=1e-12)
        self.assertAlmostEqual(slower, 0.3e-9, delta=1e-12)

    def test_unmoved_period_fails(self):
        with self.assertRaises(BenchError):
            loop.dac_settle(CASES / "ckv_steps.txt", self.CORNER, 2.3e-9, 1.0e-9, 0.96e-9)


def settling_rises(period_before, period_after, change, delay, tau, stop=20e-9):
    """ckv rises whose frequency moves from its old to its new value along an exponential of time constant tau
    that starts delay after change."""
    old, new = 1 / period_before, 1 / period_after
    start = change + delay

    def phase(time):
        if time <= start:
            return old * time
        late = time - start
        return old * start + new * late + (old - new) * tau * (1 - math.exp(-late / tau))

    rises, time = [], 0.0
    for count in range(1, 100000):
        low, high = time, time + 2 * max(period_before, period_after)
        for _ in range(80):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if phase(middle) < count else (low, middle)
        time = 0.5 * (low + high)
        if time > stop:
            return rises
        rises.append(time)
    return rises


class PhaseLines(unittest.TestCase):

    def test_lines_meet_a_delay_and_a_time_constant_later(self):
        # a first-order settling leaves the phase where a pure delay of delay + tau would
        faster = settling_rises(1.0e-9, 0.96e-9, 10.3e-9, 0.3e-9, 0.5e-9)
        self.assertAlmostEqual(loop.phase_lines_meet(faster, 10.3e-9, 1.0e-9, 0.96e-9), 0.8e-9, delta=10e-12)
        slower = settling_rises(0.96e-9, 1.0e-9, 10.3e-9, 0.7e-9, 0.2e-9)
        self.assertAlmostEqual(loop.phase_lines_meet(slower, 10.3e-9, 0.96e-9, 1.0e-9), 0.9e-9, delta=10e-12)

    def test_no_settling_meets_at_the_delay(self):
        rises = settling_rises(1.0e-9, 0.98e-9, 10.3e-9, 1.4e-9, 1e-15)
        self.assertAlmostEqual(loop.phase_lines_meet(rises, 10.3e-9, 1.0e-9, 0.98e-9), 1.4e-9, delta=2e-12)

    def test_pattern_of_the_reference_cycle(self):
        # every period moved by a pattern of up to 1.5 ps that repeats each ten periods, as the front end's load
        # gives in the closed loop: a 4 ps step still reads its delay, and a 0.4 ps one fails
        pattern = [0.0, 0.9e-12, 1.5e-12, 0.4e-12, -0.6e-12, -1.2e-12, 0.2e-12, 1.1e-12, -0.3e-12, 0.7e-12]

        def patterned(rises):
            return [rise + pattern[index % 10] for index, rise in enumerate(rises)]

        rises = patterned(settling_rises(1.0e-9, 0.996e-9, 10.3e-9, 1.0e-9, 0.3e-9))
        self.assertAlmostEqual(loop.phase_lines_meet(rises, 10.3e-9, 1.0e-9, 0.996e-9), 1.3e-9, delta=0.3e-9)
        small = patterned(settling_rises(1.0e-9, 0.9996e-9, 10.3e-9, 1.0e-9, 0.3e-9))
        with self.assertRaises(BenchError):
            loop.phase_lines_meet(small, 10.3e-9, 1.0e-9, 0.9996e-9)

    def test_step_the_wrong_way_fails(self):
        rises = settling_rises(1.0e-9, 0.96e-9, 10.3e-9, 0.3e-9, 0.5e-9)
        with self.assertRaises(BenchError):
            loop.phase_lines_meet(rises, 10.3e-9, 0.96e-9, 1.0e-9)

    def test_unmoved_or_unsettled_period_fails(self):
        steady = [index * 1e-9 for index in range(21)]
        with self.assertRaises(BenchError):
            loop.phase_lines_meet(steady, 10.3e-9, 1.0e-9, 0.96e-9)
        slow = settling_rises(1.0e-9, 0.96e-9, 10.3e-9, 0.3e-9, 20e-9)
        with self.assertRaises(BenchError):
            loop.phase_lines_meet(slow, 10.3e-9, 1.0e-9, 0.96e-9)

    def test_too_few_rises_fail(self):
        rises = settling_rises(1.0e-9, 0.96e-9, 10.3e-9, 0.3e-9, 0.5e-9)
        with self.assertRaises(BenchError):
            loop.phase_lines_meet([rise for rise in rises if rise > 8.5e-9], 10.3e-9, 1.0e-9, 0.96e-9)

    def test_missing_waveform_fails(self):
        with self.assertRaises(BenchError):
            loop.dac_settle(CASES / "no_such_file.txt", DacSettle.CORNER, 20.3e-9, 1.0e-9, 0.96e-9)


class CutTransient(unittest.TestCase):

    def test_stop_moves(self):
        text = loop.cut_transient("* deck\n.tran 2p 942.0n 0 20p\n.end\n", 272)
        self.assertIn(".tran 2p 272n 0 20p", text)

    def test_no_transient_fails(self):
        with self.assertRaises(BenchError):
            loop.cut_transient("* deck\n.op\n.end\n", 272)


if __name__ == "__main__":
    unittest.main()


class SideBySide(unittest.TestCase):
    # a generous bound on a test's own wait, so that a fault in the runs fails instead of hanging
    WAIT = 10

    def test_lower_rank_goes_first(self):
        runs = loop_deck.Runs(1)
        release, order = threading.Event(), []
        holding = runs.start(0, release.wait, self.WAIT)
        later = [runs.start(rank, order.append, rank) for rank in (2, 0, 1, 0)]
        release.set()
        for future in [holding] + later:
            future.result(self.WAIT)
        self.assertEqual(order, [0, 0, 1, 2])
        runs.stop()

    def test_no_more_than_the_slots_at_once(self):
        runs = loop_deck.Runs(2)
        lock, active, most = threading.Lock(), [0], [0]
        release = threading.Event()

        def work():
            with lock:
                active[0] += 1
                most[0] = max(most[0], active[0])
            release.wait(self.WAIT)
            with lock:
                active[0] -= 1

        futures = [runs.start(0, work) for _ in range(5)]
        release.set()
        for future in futures:
            future.result(self.WAIT)
        self.assertEqual(most[0], 2)
        runs.stop()

    def test_failure_reaches_the_caller(self):
        runs = loop_deck.Runs(3)

        def failing():
            raise BenchError("deck failed")

        with self.assertRaises(BenchError):
            runs.start(0, failing).result(self.WAIT)
        runs.stop()

    def test_stopped_runs_start_nothing(self):
        runs = loop_deck.Runs(1)
        release, ran = threading.Event(), []
        holding = runs.start(0, release.wait, self.WAIT)
        waiting = runs.start(1, ran.append, 1)

        # what stop does first, while the running piece still holds the slot
        with runs.condition:
            runs.stopped = True
        release.set()
        runs.stop()
        self.assertTrue(holding.result(self.WAIT))
        with self.assertRaises(BenchError):
            waiting.result(self.WAIT)
        self.assertEqual(ran, [])

    def test_seconds_by_group(self):
        runs = loop_deck.Runs(2)

        def spend(seconds):
            common._thread_cpu.seconds = common.thread_ngspice_seconds() + seconds

        futures = [runs.start(0, spend, 30.0, group="noise"), runs.start(0, spend, 90.0, group="noise"),
                   runs.start(0, spend, 12.0)]
        for future in futures:
            future.result(self.WAIT)
        self.assertAlmostEqual(runs.minutes("noise"), 2.0)
        self.assertAlmostEqual(runs.minutes(None), 0.2)
        self.assertEqual(runs.minutes("bands"), 0.0)
        runs.stop()

    def test_no_slot_fails(self):
        with self.assertRaises(BenchError):
            loop_deck.Runs(0)
