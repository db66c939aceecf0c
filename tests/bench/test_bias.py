import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import bias  # noqa: E402
from common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bias"
LOAD = bias.LOAD_CURRENT
M1 = "@m.xdut.xm1.msky130_fd_pr__nfet_01v8"
KEYS = ["i(vsup)", LOAD, f"{M1}[vds]", f"{M1}[vdsat]"]


class OperatingPoints(unittest.TestCase):
    def test_known_values(self):
        points = bias.parse_conditions((CASES / "op.log").read_text(), ["corner", "cold"], KEYS)
        self.assertAlmostEqual(points["corner"][LOAD], 50e-6)
        self.assertAlmostEqual(points["cold"][LOAD], 48e-6)
        self.assertAlmostEqual(points["cold"][f"{M1}[vdsat]"], 0.6)
        self.assertAlmostEqual(points["corner"]["i(vsup)"], -92.28e-6)

    def test_missing_condition(self):
        with self.assertRaises(BenchError):
            bias.parse_conditions((CASES / "op.log").read_text(), ["corner", "hot"], KEYS)

    def test_missing_key(self):
        with self.assertRaises(BenchError):
            bias.parse_conditions((CASES / "op.log").read_text(), ["corner"], KEYS + ["v(vn)"])

    def test_garbled_value(self):
        with self.assertRaises(BenchError):
            bias.parse_conditions((CASES / "op_garbled.log").read_text(), ["corner", "cold"], KEYS)

    def test_unfinished_run(self):
        with self.assertRaises(BenchError):
            bias.parse_conditions((CASES / "op_cut.log").read_text(), ["corner"], KEYS)


class Stepping(unittest.TestCase):
    def test_chains_counted_once(self):
        self.assertEqual(bias.stepped_operating_points((CASES / "op_stepped.log").read_text()), 3)

    def test_plain_points(self):
        self.assertEqual(bias.stepped_operating_points((CASES / "op.log").read_text()), 0)

    def test_back_to_back_points(self):
        log = "Circuit: * x\nNote: Starting dynamic gmin stepping\nNote: Starting dynamic gmin stepping\n"
        self.assertEqual(bias.stepped_operating_points(log), 2)

    def test_source_stepping_alone(self):
        log = "Circuit: * x\nNote: Starting source stepping\nNote: Source stepping completed\n" \
              "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
        self.assertEqual(bias.stepped_operating_points(log), 2)

    def test_not_a_log(self):
        with self.assertRaises(BenchError):
            bias.stepped_operating_points((CASES / "noise.dat").read_text())
        with self.assertRaises(BenchError):
            bias.stepped_operating_points("")


class Devices(unittest.TestCase):
    def test_bias_subcircuit_only(self):
        devices = bias.bias_devices(CASES / "netlist.spice")
        self.assertEqual(devices, [("xm1", "sky130_fd_pr__nfet_01v8"), ("xm3", "sky130_fd_pr__pfet_01v8_lvt")])

    def test_no_subcircuit(self):
        with self.assertRaises(BenchError):
            bias.bias_devices(CASES / "noise.dat")


class Figures(unittest.TestCase):
    def test_supply_sensitivity(self):
        self.assertAlmostEqual(bias.percent_per_volt(49e-6, 51e-6, 50e-6, 1.71, 1.89), 2 / 50 / 0.18 * 100)
        self.assertAlmostEqual(bias.percent_per_volt(51e-6, 49e-6, 50e-6, 1.71, 1.89), -2 / 50 / 0.18 * 100)
        with self.assertRaises(BenchError):
            bias.percent_per_volt(1e-6, 2e-6, 0.0, 1.71, 1.89)

    def test_temperature_box(self):
        currents = [(-40.0, 48e-6), (27.0, 50e-6), (125.0, 49e-6)]
        expected = 2e-6 / 50e-6 / 165 * 1e6
        self.assertAlmostEqual(bias.box_ppm_per_c(currents, 50e-6), expected)
        self.assertAlmostEqual(bias.box_ppm_per_c(list(reversed(currents)), 50e-6), expected)
        self.assertAlmostEqual(bias.box_ppm_per_c([(125.0, 48e-6), (-40.0, 50e-6)], 50e-6), expected)
        with self.assertRaises(BenchError):
            bias.box_ppm_per_c([(27.0, 50e-6)], 50e-6)

    def test_worst_headroom(self):
        devices = [("xm1", "sky130_fd_pr__nfet_01v8"), ("xm2", "sky130_fd_pr__nfet_01v8"),
                   ("xme", "sky130_fd_pr__nfet_01v8")]

        def point(m1, m2, element):
            values = {}
            for name, (vds, vdsat) in (("xm1", m1), ("xm2", m2), ("xme", element)):
                values[f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[vds]"] = vds
                values[f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[vdsat]"] = vdsat
            return values

        first = point((0.5, 0.1), (0.3, 0.2), (0.01, 0.3))
        second = point((0.4, 0.35), (0.6, 0.1), (0.01, 0.3))
        margin, instance, where = bias.worst_headroom({"a": first, "b": second}, devices)
        self.assertAlmostEqual(margin, 0.05)
        self.assertEqual((instance, where), ("xm1", "b"))
        margin, instance, where = bias.worst_headroom({"b": second, "a": first}, devices)
        self.assertEqual((instance, where), ("xm1", "b"))
        margin, instance, where = bias.worst_headroom({"a": second, "b": first}, devices)
        self.assertEqual((instance, where), ("xm1", "a"))
        del first["@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]"]
        with self.assertRaises(BenchError):
            bias.worst_headroom({"a": first}, devices)


class StartUp(unittest.TestCase):
    def columns(self, name):
        rows = bias.read_columns(CASES / name, 3)
        return [row[0] for row in rows], [row[1] for row in rows]

    def test_settling(self):
        times, currents = self.columns("startup.dat")
        self.assertAlmostEqual(bias.settling_us(times, currents, 50e-6, 0.5e-6), 1.5, places=6)

    def test_settling_without_wobble(self):
        times, currents = self.columns("startup.dat")
        currents = [50e-6 if current == 51e-6 else current for current in currents]
        self.assertAlmostEqual(bias.settling_us(times, currents, 50e-6, 0.5e-6), 1.15, places=6)

    def test_never_started(self):
        times, currents = self.columns("startup_dead.dat")
        self.assertEqual(bias.settling_us(times, currents, 50e-6, 0.5e-6), bias.NEVER_STARTED_US)

    def test_still_moving_at_the_end(self):
        times = [index * 0.1e-6 for index in range(61)]
        currents = [50e-6 * time / 6e-6 for time in times]
        self.assertEqual(bias.settling_us(times, currents, 30e-6, 0.5e-6), bias.NEVER_STARTED_US)

    def test_missing_file(self):
        with self.assertRaises(BenchError):
            bias.read_columns(CASES / "absent.dat", 3)

    def test_wrong_columns(self):
        with self.assertRaises(BenchError):
            bias.read_columns(CASES / "startup.dat", 2)


class Noise(unittest.TestCase):
    def test_density(self):
        rows = bias.read_columns(CASES / "noise.dat", 2)
        self.assertAlmostEqual(bias.density_at(rows, 1e6) * 1e12, 40.0)
        self.assertAlmostEqual(bias.density_at(rows, 1e4) * 1e12, 150.0)
        self.assertAlmostEqual(bias.density_at(list(reversed(rows)), 1.5e6) * 1e12, 35.0)

    def test_outside_sweep(self):
        rows = bias.read_columns(CASES / "noise.dat", 2)
        with self.assertRaises(BenchError):
            bias.density_at(rows, 1e7)

    def test_garbled(self):
        with self.assertRaises(BenchError):
            bias.read_columns(CASES / "noise_garbled.dat", 2)


if __name__ == "__main__":
    unittest.main()
