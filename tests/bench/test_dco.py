import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
from common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dco"


def clock(count=44, period=1.0e-9, step_at=22, new_period=0.999e-9, kick=5e-12, drift=0.0):
    """Rising edges (s): the period changes after edge step_at, and every later edge is kick late."""
    edges, time = [], 1.0e-9
    for index in range(count):
        edges.append(time + (kick if index > step_at else 0.0))
        time += (period if index < step_at else new_period) + drift * index
    return edges


class PhaseKick(unittest.TestCase):
    def test_known_late_kick(self):
        edges = clock()
        self.assertAlmostEqual(dco.phase_kick(edges, edges[22] - 0.1e-9), 5e-12, delta=0.05e-12)

    def test_known_early_kick(self):
        edges = clock(kick=-2e-12)
        self.assertAlmostEqual(dco.phase_kick(edges, edges[22] - 0.1e-9), -2e-12, delta=0.05e-12)

    def test_frequency_step_alone_is_no_kick(self):
        edges = clock(kick=0.0, new_period=0.99e-9)
        self.assertAlmostEqual(dco.phase_kick(edges, edges[22] - 0.1e-9), 0.0, delta=0.05e-12)

    def test_drift_is_not_a_kick(self):
        edges = clock(kick=3e-12, drift=0.02e-12)
        self.assertAlmostEqual(dco.phase_kick(edges, edges[22] - 0.1e-9), 3e-12, delta=0.1e-12)

    def test_too_few_edges(self):
        edges = clock(count=30)
        with self.assertRaises(BenchError):
            dco.phase_kick(edges, edges[22] - 0.1e-9)

    def test_no_edge_after_switch(self):
        edges = clock()
        with self.assertRaises(BenchError):
            dco.phase_kick(edges, edges[-1] + 1e-9)

    def test_from_waveform(self):
        edges = dco.edge_list(CASES / "kicked_clock.txt", "v(ckv)", 0.9)
        self.assertEqual(len(edges), 44)
        self.assertAlmostEqual(dco.phase_kick(edges, 22.9e-9), 5e-12, delta=0.1e-12)

    def test_garbled_waveform(self):
        with self.assertRaises(BenchError):
            dco.edge_list(CASES / "kicked_clock_garbled.txt", "v(ckv)", 0.9)

    def test_missing_waveform(self):
        with self.assertRaises(BenchError):
            dco.edge_list(CASES / "no_such_file.txt", "v(ckv)", 0.9)


class WorstKick(unittest.TestCase):
    def test_largest_magnitude_either_order(self):
        kicks = {(127, 128): 2e-12, (128, 127): -4e-12, (31, 32): 1e-12}
        self.assertEqual(dco.worst_kick(kicks), ((128, 127), -4e-12))
        reordered = dict(reversed(list(kicks.items())))
        self.assertEqual(dco.worst_kick(reordered), ((128, 127), -4e-12))
        kicks[(31, 32)] = 6e-12
        self.assertEqual(dco.worst_kick(kicks), ((31, 32), 6e-12))

    def test_empty(self):
        with self.assertRaises(BenchError):
            dco.worst_kick({})


class Bands(unittest.TestCase):
    @staticmethod
    def table(steps):
        """32 bands from 1.5 GHz down, each fine range 18% of its low end, with the given band steps."""
        table, low = {}, 1.5e9
        for band in range(dco.BANDS):
            table[band] = (low, low * 1.18)
            low *= 1.0 - steps.get(band, 0.04)
        return table

    def test_overlap_known_value(self):
        table = self.table({})
        faster, slower = table[10], table[11]
        expected = 100.0 * (slower[1] - faster[0]) / min(faster[1] - faster[0], slower[1] - slower[0])
        self.assertAlmostEqual(expected, 100.0 * (1.18 * 0.96 - 1.0) / (0.18 * 0.96), places=6)
        self.assertAlmostEqual(dco.worst_overlap(table), expected, places=6)

    def test_overlap_worst_either_order(self):
        # a wide step inside the range is the worst, wherever it sits
        for band in (12, 18):
            table = self.table({band: 0.10})
            slower, faster = table[band + 1], table[band]
            expected = 100.0 * (slower[1] - faster[0]) / (slower[1] - slower[0])
            self.assertAlmostEqual(dco.worst_overlap(table), expected, places=6)

    def test_overlap_ignores_bands_outside_range(self):
        table = self.table({28: 0.5})
        self.assertLess(table[28][1], dco.RANGE_HZ[0])
        self.assertAlmostEqual(dco.worst_overlap(table), dco.worst_overlap(self.table({})), places=6)

    def test_no_band_in_range(self):
        table = {band: (2e9 + band, 2.1e9 + band) for band in range(dco.BANDS)}
        with self.assertRaises(BenchError):
            dco.worst_overlap(table)

    def test_choose_band_nearest_mid_code(self):
        table = {0: (0.80e9, 1.02e9), 1: (0.90e9, 1.10e9), 2: (0.95e9, 1.20e9)}
        self.assertEqual(dco.choose_band(table), 1)
        self.assertEqual(dco.choose_band(dict(reversed(list(table.items())))), 1)

    def test_choose_band_none(self):
        with self.assertRaises(BenchError):
            dco.choose_band({0: (1.2e9, 1.4e9), 1: (0.5e9, 0.6e9)})


class BitWeights(unittest.TestCase):
    def test_known_weights(self):
        weights = [650e3 * 2 ** bit for bit in range(8)]
        codes = dco.weight_codes()
        self.assertEqual(codes, [0, 1, 3, 7, 15, 31, 63, 127, 255])
        frequencies = [1.0e9 + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in codes]
        for found, expected in zip(dco.weights_from(codes, frequencies), weights):
            self.assertAlmostEqual(found, expected, delta=1.0)

    def test_half_weight_msb_is_seen(self):
        codes = dco.weight_codes()
        weights = [650e3 * 2 ** bit for bit in range(7)] + [650e3 * 64]
        frequencies = [1.0e9 + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in codes]
        found = dco.weights_from(codes, frequencies)
        self.assertAlmostEqual(found[7] / found[6], 1.0, places=6)
        self.assertAlmostEqual(found[6] / found[5], 2.0, places=6)

    def test_falling_frequency_gives_negative_weight(self):
        codes = dco.weight_codes()
        frequencies = [1.0e9 - 1e6 * index for index in range(len(codes))]
        self.assertTrue(all(weight < 0 for weight in dco.weights_from(codes, frequencies)))

    def test_wrong_count(self):
        codes = dco.weight_codes()
        with self.assertRaises(BenchError):
            dco.weights_from(codes, [1.0e9] * (len(codes) - 1))


class Changes(unittest.TestCase):
    def test_relative_change_sign(self):
        self.assertAlmostEqual(dco.relative_change(0.99e9, 1.01e9), 0.02)
        self.assertAlmostEqual(dco.relative_change(1.01e9, 0.99e9), -0.02)


class Netlists(unittest.TestCase):
    def test_ports_with_continuation(self):
        text = ".subckt tdc fref ckv\n+ tdc_open en vdd vss\nm1 a b c d nfet\n.ends\n"
        self.assertEqual(dco.subckt_ports(text, "tdc"), ["fref", "ckv", "tdc_open", "en", "vdd", "vss"])
        self.assertIsNone(dco.subckt_ports(text, "vcount"))

    def test_loads_on_ckv(self):
        ports = {"outbuf": ["ckv", "clk_out", "vdd", "vss"], "tdc": ["fref", "ckv", "tdc_open", "en", "q0", "vdd", "vss"],
                 "retimer": ["fref", "ckv", "park", "ckr", "vdd", "vss"],
                 "vcount": ["ckv", "ckr", "rstb", "open_at0", "wide", "cnt0", "vdd", "vss"]}
        text = dco.load_instances(ports, whole_tdc=True)
        self.assertIn("xload_tdc fref_low ckv quiet quiet tdc_q0 vdd_load 0 tdc", text)
        self.assertNotIn("nand2", text)
        self.assertIn("xload_vcount ckv quiet quiet quiet quiet vcount_cnt0 vdd_load 0 vcount", text)

    def test_tdc_stand_in(self):
        ports = {"outbuf": ["ckv", "clk_out", "vdd", "vss"], "tdc": ["ckv"], "retimer": ["ckv", "vdd", "vss"],
                 "vcount": ["ckv", "vdd", "vss"]}
        text = dco.load_instances(ports)
        self.assertIn("xload_tdc_gate ckv quiet", text)
        self.assertNotIn("xload_tdc ", text)
        self.assertIn("xload_outbuf ckv clk_out vdd_load 0 outbuf", text)

    def test_load_without_ckv(self):
        ports = {"outbuf": ["clk_in", "clk_out", "vdd", "vss"], "tdc": ["ckv"], "retimer": ["ckv"],
                 "vcount": ["ckv"]}
        with self.assertRaises(BenchError):
            dco.load_instances(ports)


class Carries(unittest.TestCase):
    def test_every_carry_both_ways(self):
        settings, steps = dco.carry_settings(10, 1.0)
        pairs = [(before, after) for before, after, _ in steps]
        for code in (31, 63, 127, 191, 223):
            self.assertIn((code, code + 1), pairs)
            self.assertIn((code + 1, code), pairs)
        for before, after, index in steps:
            self.assertEqual(settings[index][1], after)
            self.assertEqual(settings[index - 1][1], before)
            self.assertEqual(settings[index][2], 0)
        self.assertEqual(settings[0][2], 1)


if __name__ == "__main__":
    unittest.main()
