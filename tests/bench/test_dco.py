import contextlib
import io
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
from common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dco"


def clock(count=40, period=1.0e-9, step_at=20, new_period=0.999e-9, kick=5e-12, drift=0.0):
    """Rising edges (s): the period changes after edge step_at, and every later edge is kick late."""
    edges, time = [], 1.0e-9
    for index in range(count):
        edges.append(time + (kick if index > step_at else 0.0))
        time += (period if index < step_at else new_period) + drift * index
    return edges


class PhaseKick(unittest.TestCase):
    def test_known_late_kick(self):
        edges = clock()
        self.assertAlmostEqual(dco.phase_kick(edges, edges[20] - 0.1e-9), 5e-12, delta=0.05e-12)

    def test_known_early_kick(self):
        edges = clock(kick=-2e-12)
        self.assertAlmostEqual(dco.phase_kick(edges, edges[20] - 0.1e-9), -2e-12, delta=0.05e-12)

    def test_frequency_step_alone_is_no_kick(self):
        edges = clock(kick=0.0, new_period=0.99e-9)
        self.assertAlmostEqual(dco.phase_kick(edges, edges[20] - 0.1e-9), 0.0, delta=0.05e-12)

    def test_drift_is_not_a_kick(self):
        edges = clock(kick=3e-12, drift=0.02e-12)
        self.assertAlmostEqual(dco.phase_kick(edges, edges[20] - 0.1e-9), 3e-12, delta=0.1e-12)

    def test_too_few_edges(self):
        edges = clock(count=25)
        with self.assertRaises(BenchError):
            dco.phase_kick(edges, edges[20] - 0.1e-9)

    def test_no_edge_after_switch(self):
        edges = clock()
        with self.assertRaises(BenchError):
            dco.phase_kick(edges, edges[-1] + 1e-9)


class WorstKick(unittest.TestCase):
    def test_largest_magnitude_either_order(self):
        kicks = {(127, 128): 2e-12, (128, 127): -4e-12, (31, 32): 1e-12}
        self.assertEqual(dco.worst_kick(kicks), ((128, 127), -4e-12))
        self.assertEqual(dco.worst_kick(dict(reversed(list(kicks.items())))), ((128, 127), -4e-12))
        kicks[(31, 32)] = 6e-12
        self.assertEqual(dco.worst_kick(kicks), ((31, 32), 6e-12))

    def test_empty(self):
        with self.assertRaises(BenchError):
            dco.worst_kick({})


class RetimeMargins(unittest.TestCase):
    pulses = [(1.00e-9, 1.10e-9), (2.00e-9, 2.10e-9), (3.00e-9, 3.10e-9)]

    def test_known_margins(self):
        # 300 ps after a pulse's end, and 100 ps before the next pulse's start
        margins = dco.retime_margins([1.40e-9, 2.90e-9], self.pulses)
        self.assertAlmostEqual(margins[0], 0.30e-9, delta=1e-15)
        self.assertAlmostEqual(margins[1], 0.10e-9, delta=1e-15)

    def test_smallest_either_order(self):
        forward = min(dco.retime_margins([1.40e-9, 2.90e-9], self.pulses))
        backward = min(dco.retime_margins([2.90e-9, 1.40e-9], list(reversed(self.pulses))))
        self.assertAlmostEqual(forward, 0.10e-9, delta=1e-15)
        self.assertAlmostEqual(backward, forward, delta=1e-15)

    def test_arrival_inside_a_pulse_is_negative(self):
        self.assertLess(dco.retime_margins([2.05e-9], self.pulses)[0], 0.0)

    def test_no_pulse_after(self):
        with self.assertRaises(BenchError):
            dco.retime_margins([3.50e-9], self.pulses)

    def test_no_arrival(self):
        with self.assertRaises(BenchError):
            dco.retime_margins([], self.pulses)

    def test_low_pulse_windows(self):
        times = [0.0, 1e-9, 1.1e-9, 1.2e-9, 2e-9]
        values = [1.8, 1.8, 0.0, 1.8, 1.8]
        windows = dco.pulse_windows(times, values, 0.9, low=True)
        self.assertEqual(len(windows), 1)
        self.assertAlmostEqual(windows[0][0], 1.05e-9, delta=1e-15)
        self.assertAlmostEqual(windows[0][1], 1.15e-9, delta=1e-15)
        self.assertEqual(dco.pulse_windows(times, values, 0.9), [])

    def test_joined_windows(self):
        high = [(1.00e-9, 1.10e-9), (2.00e-9, 2.10e-9)]
        low = [(1.03e-9, 1.14e-9), (2.02e-9, 2.08e-9), (3.00e-9, 3.10e-9)]
        expected = [(1.00e-9, 1.14e-9), (2.00e-9, 2.10e-9), (3.00e-9, 3.10e-9)]
        self.assertEqual(dco.joined_windows(high, low), expected)
        self.assertEqual(dco.joined_windows(list(reversed(low)), high), expected)
        margins = dco.retime_margins([1.40e-9], dco.joined_windows(high, low))
        self.assertAlmostEqual(margins[0], 0.26e-9, delta=1e-15)

    def test_pulse_windows(self):
        times = [0.0, 1e-9, 1.1e-9, 1.2e-9, 2e-9]
        values = [0.0, 0.0, 1.8, 0.0, 0.0]
        windows = dco.pulse_windows(times, values, 0.9)
        self.assertEqual(len(windows), 1)
        self.assertAlmostEqual(windows[0][0], 1.05e-9, delta=1e-15)
        self.assertAlmostEqual(windows[0][1], 1.15e-9, delta=1e-15)


class GateSettling(unittest.TestCase):
    def test_known_settling(self):
        # 8 mV decaying with 40 ns reaches 0.5 mV after 40 ns * ln(16) = 110.9 ns
        samples = dco.gate_samples(CASES / "settling_gate.txt", 1.8, 0.0, 200e-9)
        final, tau = dco.settled_value(samples[len(samples) // 2:])
        self.assertAlmostEqual(final, 0.68, delta=0.02e-3)
        self.assertAlmostEqual(tau, 40e-9, delta=1e-9)
        self.assertAlmostEqual(dco.settle_time(samples, final, 0.5e-3, 0.0), 110.9e-9, delta=1.5e-9)

    def test_settled_gate(self):
        samples = [(index * 1e-9, 0.7 + (1e-6 if index % 2 else 0.0)) for index in range(30)]
        final, tau = dco.settled_value(samples)
        self.assertAlmostEqual(final, 0.7, delta=2e-6)
        self.assertIsNone(tau)

    def test_rising_gate_either_direction(self):
        falling = [(index * 1e-9, 0.7 + 5e-3 * 0.9 ** index) for index in range(30)]
        rising = [(time, 1.4 - value) for time, value in falling]
        self.assertAlmostEqual(dco.settled_value(falling)[0], 0.7, delta=1e-6)
        self.assertAlmostEqual(dco.settled_value(rising)[0], 0.7, delta=1e-6)

    def test_not_settling(self):
        ramp = [(index * 1e-9, 0.7 + 1e-3 * index) for index in range(30)]
        with self.assertRaises(BenchError):
            dco.settled_value(ramp)

    def test_outside_at_the_end(self):
        samples = [(index * 1e-9, 0.7 + 1e-3 * 0.9 ** index) for index in range(10)]
        with self.assertRaises(BenchError):
            dco.settle_time(samples, 0.69, 0.5e-3, 0.0)

    def test_garbled_waveform(self):
        with self.assertRaises(BenchError):
            dco.gate_samples(CASES / "settling_gate_garbled.txt", 1.8, 0.0, 200e-9)

    def test_missing_waveform(self):
        with self.assertRaises(BenchError):
            dco.gate_samples(CASES / "no_such_file.txt", 1.8, 0.0, 200e-9)


class SharedInputs(unittest.TestCase):
    def test_equal_sequences_share_a_buffer(self):
        sequences = {"fine0": [1, 0, 1], "fine1": [1, 0, 1], "fine7": [0, 1, 0], "band0": [0, 0, 0]}
        groups = dco.shared_inputs(sequences)
        self.assertEqual(sorted(sorted(ports) for _, _, ports in groups),
                         [["band0"], ["fine0", "fine1"], ["fine7"]])
        for _, levels, ports in groups:
            for port in ports:
                self.assertEqual(levels, sequences[port])

    def test_carry_codes_group_the_low_bits(self):
        codes = [31, 32, 31, 63, 64, 63, 127, 128, 127, 191, 192, 191, 223, 224, 223]
        sequences = {f"fine{bit}": [code >> bit & 1 for code in codes] for bit in range(8)}
        groups = dco.shared_inputs(sequences)
        self.assertEqual(len(groups), 4)
        self.assertIn(["fine0", "fine1", "fine2", "fine3", "fine4"], [ports for _, _, ports in groups])


class Launch(unittest.TestCase):
    falls = [1.0e-9, 2.0e-9, 3.0e-9, 4.0e-9, 5.0e-9]

    def test_known_phase_and_fall(self):
        # a rise 0.3 of a period after a fall, taken by the next fall, ckr 0.45 ns after it
        phase, fall = dco.launch(2.3e-9, [0.5e-9, 3.45e-9, 6.0e-9], self.falls)
        self.assertAlmostEqual(phase, 0.3, delta=1e-9)
        self.assertEqual(fall, 3.0e-9)

    def test_rise_inside_the_aperture_is_taken_by_the_fall_before(self):
        phase, fall = dco.launch(2.02e-9, [2.5e-9], self.falls)
        self.assertAlmostEqual(phase, 0.02, delta=1e-9)
        self.assertEqual(fall, 2.0e-9)

    def test_rise_taken_one_fall_late(self):
        self.assertEqual(dco.launch(2.98e-9, [4.4e-9], self.falls)[1], 4.0e-9)

    def test_ckr_from_a_far_fall_fails(self):
        with self.assertRaises(BenchError):
            dco.launch(1.5e-9, [4.5e-9], self.falls)

    def test_no_ckr_fails(self):
        with self.assertRaises(BenchError):
            dco.launch(2.3e-9, [1.5e-9], self.falls)

    def test_falls_must_bracket(self):
        with self.assertRaises(BenchError):
            dco.launch(0.5e-9, [1.4e-9], self.falls)


class LaunchSources(unittest.TestCase):
    starts = [0.0, 100.0, 115.0, 130.0]

    def test_reference_rises_at_each_setting(self):
        levels, times = dco.fref_levels(self.starts)
        rises = [time for level, time in zip(levels, times) if level == 1]
        falls = [time for level, time in zip(levels[1:], times[1:]) if level == 0]
        self.assertEqual(rises, [dco.FIRST_FREF_NS, 100.0, 115.0, 130.0])
        self.assertEqual(falls, [0.5 * (dco.FIRST_FREF_NS + 100.0), 107.5, 122.5])
        self.assertEqual(levels[0], 0)

    def test_first_setting_too_short(self):
        with self.assertRaises(BenchError):
            dco.fref_levels([0.0, dco.FIRST_FREF_NS / 2, 30.0])

    def test_register_input_leads_the_reference(self):
        held, changes = dco.launch_levels([0, 1, 1, 0], self.starts)
        self.assertEqual(held, [0, 1, 0])
        self.assertEqual(changes, [0.0, 100.0 - dco.CODE_LEAD_NS, 130.0 - dco.CODE_LEAD_NS])

    def test_every_fine_bit_has_its_own_flop_and_buffer(self):
        sequences = {"fine0": [1, 0, 1, 1], "fine1": [1, 0, 1, 1], "band0": [1, 0, 1, 1], "fine7": [0, 1, 0, 0]}
        text, nodes = dco.input_sources(sequences, self.starts, 1.8, True)
        self.assertEqual(nodes["fine0"], "fine0")
        self.assertEqual(nodes["fine1"], "fine1")
        self.assertNotIn(nodes["band0"], ("fine0", "fine1", "fine7"))
        for port in ("fine0", "fine1", "fine7"):
            self.assertIn(f"x{port}_q ckr ", text)
            self.assertIn(f"x{port} {port}_q 0 0 vlogic vlogic {port} sky130_fd_sc_hd__buf_2", text)
        self.assertIn("xretimer fref ckv park ckr", text)
        self.assertNotIn("dfxtp_1", dco.input_sources(sequences, self.starts, 1.8, False)[0])


class Bands(unittest.TestCase):
    @staticmethod
    def table(steps):
        """32 bands from 1.5 GHz down, each fine range 18% of its low end, with the given band steps."""
        table, low = {}, 1.5e9
        for band in range(dco.BANDS):
            table[band] = (low, low * 1.18)
            low *= 1.0 - steps.get(band, 0.04)
        return table

    def test_overlap_worst_either_order(self):
        for band in (12, 18):
            table = self.table({band: 0.10})
            slower, faster = table[band + 1], table[band]
            expected = 100.0 * (slower[1] - faster[0]) / (slower[1] - slower[0])
            self.assertAlmostEqual(dco.worst_overlap(table), expected, places=6)

    def test_choose_band_for_a_target(self):
        table = {0: (0.80e9, 1.02e9), 1: (0.90e9, 1.10e9), 2: (0.95e9, 1.20e9)}
        self.assertEqual(dco.choose_band(table), 1)
        self.assertEqual(dco.choose_band(dict(reversed(list(table.items())))), 1)
        self.assertEqual(dco.choose_band(table, 1.15e9), 2)
        with self.assertRaises(BenchError):
            dco.choose_band(table, 0.7e9)


class WindowFrequency(unittest.TestCase):
    def test_known_frequency(self):
        edges = [index * 1.25e-9 for index in range(10)]
        self.assertAlmostEqual(dco.window_frequency(edges, 2.0e-9, 6.3e-9), 0.8e9, delta=1.0)

    def test_one_edge_fails(self):
        with self.assertRaises(BenchError):
            dco.window_frequency([1e-9, 3e-9], 0.5e-9, 2e-9)

    def test_band_windows_hold_a_period(self):
        settings = dco.band_settings()
        self.assertEqual(len(settings), 2 * dco.BANDS)
        self.assertEqual([code for _, code, _, _ in settings].count(0), dco.BANDS)
        for band, _, hold, window in settings:
            self.assertGreater(window, 2 * dco.period_ns(band))
            self.assertGreater(hold, window)
        codes = [code for _, code, _, _ in settings]
        self.assertEqual(sum(1 for before, after in zip(codes, codes[1:]) if before != after), 1)


class Carries(unittest.TestCase):
    def test_every_carry_both_ways(self):
        settings, steps, toggles, supplies = dco.carry_settings(10, 1.0, 4, 20, 0.9, 1.4)
        pairs = [(before, after) for before, after, _ in steps]
        for code in dco.CARRIES:
            self.assertIn((code, code + 1), pairs)
            self.assertIn((code + 1, code), pairs)
        for before, after, index in steps:
            self.assertEqual(settings[index][1], after)
            self.assertEqual(settings[index - 1][1], before)
        self.assertEqual(sorted({settings[index][0] for index in toggles}), [4, 20])
        self.assertEqual(len(toggles), 2 * dco.FREF_PHASES)
        for index in toggles:
            self.assertNotEqual(settings[index][1], settings[index - 1][1])
            self.assertEqual(settings[index][0], settings[index - 1][0])
            period = 0.9 if settings[index][0] == 4 else 1.4
            self.assertAlmostEqual(settings[index][2], (dco.TOGGLE_PERIODS + 1 / dco.FREF_PHASES) * period)
        self.assertEqual([scale for _, scale in supplies], [1.0, 1 - dco.SUPPLY_STEP, 1 + dco.SUPPLY_STEP])
        for index, _ in supplies:
            self.assertEqual(settings[index][:2], (10, dco.FINE_MID))
            self.assertGreater(settings[index][3], 3 * 1.0)


class TimeStep(unittest.TestCase):
    def test_bound_from_the_band_table(self):
        settings = [(6, 128, 10.0, 5.0), (4, 127, 10.0, 0.0)]
        self.assertAlmostEqual(dco.step_ps(settings, "tt", 25, fastest=1.25e9), 32.0, delta=1e-9)

    def test_bound_from_the_fastest_band(self):
        settings = [(6, 128, 10.0, 5.0), (4, 127, 10.0, 0.0)]
        expected = 1e12 / (25 * dco.fastest_hz(4, "ss"))
        self.assertAlmostEqual(dco.step_ps(settings, "ss", 25), expected, delta=1e-9)
        self.assertGreater(dco.step_ps(settings, "ss", 25), dco.step_ps(settings, "ff", 25))

    def test_no_bound(self):
        with self.assertRaises(BenchError):
            dco.step_ps([(6, 128, 10.0, 5.0)], "tt", 25, fastest=0.0)


class RetimeCoverage(unittest.TestCase):
    margins = {3: 113e-12, 1: 119e-12, 10: 95e-12}
    toggled = {1: 1.08e9, 10: 0.71e9}

    def test_each_target_takes_its_nearest_band(self):
        covered = dco.retime_coverage(self.margins, self.toggled)
        self.assertEqual(covered[1.1e9], (1, 1.08e9, 119e-12))
        self.assertEqual(covered[0.7e9], (10, 0.71e9, 95e-12))
        backward = dco.retime_coverage(dict(reversed(list(self.margins.items()))),
                                       dict(reversed(list(self.toggled.items()))))
        self.assertEqual(backward, covered)

    def test_nearer_band_wins(self):
        toggled = {**self.toggled, 2: 1.02e9}
        margins = {**self.margins, 2: 50e-12}
        self.assertEqual(dco.retime_coverage(margins, toggled)[1.1e9][0], 1)
        toggled[2] = 1.095e9
        self.assertEqual(dco.retime_coverage(margins, toggled)[1.1e9], (2, 1.095e9, 50e-12))

    def test_missing_frequency_fails(self):
        with self.assertRaises(BenchError):
            dco.retime_coverage(self.margins, {1: 1.08e9})
        with self.assertRaises(BenchError):
            dco.retime_coverage(self.margins, {1: 1.08e9, 10: 0.9e9})

    def test_band_without_margin_fails(self):
        with self.assertRaises(BenchError):
            dco.retime_coverage({3: 113e-12, 1: 119e-12}, self.toggled)


if __name__ == "__main__":
    unittest.main()


class RangeFigures(unittest.TestCase):
    @staticmethod
    def printed(table):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            dco.range_figures(table)
        return dict(line.split(" = ") for line in output.getvalue().splitlines())

    def test_known_range(self):
        # band 0 is the fastest and band 31 the slowest
        table = Bands.table({})
        figures = self.printed(table)
        self.assertAlmostEqual(float(figures["fmax_ghz"]), 1.77, delta=1e-4)
        self.assertAlmostEqual(float(figures["fmin_ghz"]), 1.5 * 0.96 ** 31, delta=1e-4)
        self.assertAlmostEqual(float(figures["overlap_pct"]), dco.worst_overlap(table), delta=0.1)
        self.assertEqual(list(figures), ["fmin_ghz", "fmax_ghz", "overlap_pct"])

    def test_missing_band_fails(self):
        table = Bands.table({})
        del table[7]
        with self.assertRaises(BenchError):
            dco.range_figures(table)
        table = Bands.table({})
        table[31] = (None, 0.4e9)
        with self.assertRaises(BenchError):
            dco.range_figures(table)


class Arguments(unittest.TestCase):
    def test_range_mode(self):
        self.assertIs(dco.chosen_body(["--range"]), dco.range_body)
        self.assertIs(dco.chosen_body([]), dco.body)

    def test_unknown_argument_fails(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as stopped:
            dco.chosen_body(["--ranges"])
        self.assertNotEqual(stopped.exception.code, 0)

