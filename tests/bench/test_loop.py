import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import loop
from common import BenchError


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


if __name__ == "__main__":
    unittest.main()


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
