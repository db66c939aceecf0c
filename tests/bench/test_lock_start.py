import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import lock_start
import loop_deck
from common import BenchError

PERIOD = 1e-9


def rises(count, period=PERIOD, first=0.1e-9):
    return [first + k * period for k in range(count)]


class ReceiverDelays(unittest.TestCase):

    def test_each_cycle_gets_its_own_delay(self):
        fref = [2.5e-9 + 5.20e-9, 12.5e-9 + 5.25e-9, 22.5e-9 + 5.27e-9]
        delays = lock_start.receiver_delays(fref, 2.5e-9, 3)
        for got, wanted in zip(delays, [5.20e-9, 5.25e-9, 5.27e-9]):
            self.assertAlmostEqual(got, wanted, delta=1e-15)

    def test_an_edge_before_the_sine_starts_is_not_counted(self):
        fref = [0.3e-9, 2.5e-9 + 5.2e-9, 12.5e-9 + 5.2e-9]
        self.assertEqual(len(lock_start.receiver_delays(fref, 2.5e-9, 2)), 2)

    def test_a_missing_or_extra_edge_fails(self):
        with self.assertRaises(BenchError):
            lock_start.receiver_delays([7.7e-9], 2.5e-9, 2)
        with self.assertRaises(BenchError):
            lock_start.receiver_delays([3.0e-9, 7.7e-9, 17.7e-9], 2.5e-9, 2)


class LowMoment(unittest.TestCase):

    def test_middle_of_the_last_whole_low_half(self):
        # high from each rise for 0.4 ns
        up = rises(5)
        down = [edge + 0.4e-9 for edge in up]
        self.assertAlmostEqual(lock_start.low_moment(up, down), 3.1e-9 + 0.4e-9 + 0.3e-9, delta=1e-15)

    def test_no_rise_after_a_fall_fails(self):
        with self.assertRaises(BenchError):
            lock_start.low_moment([0.1e-9], [0.5e-9])


class Crossings(unittest.TestCase):

    def test_rising_and_falling_are_told_apart(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 0.0, 1.0, 0.0]
        self.assertEqual(lock_start.crossings(times, values, 0.5), [0.5, 2.5])
        self.assertEqual(lock_start.crossings(times, values, 0.5, falling=True), [1.5, 3.5])


class PhaseAt(unittest.TestCase):

    def test_periods_from_the_first_rise(self):
        self.assertAlmostEqual(lock_start.phase_at(rises(5), 2.35e-9), 2.25, places=9)

    def test_outside_the_rises_fails(self):
        with self.assertRaises(BenchError):
            lock_start.phase_at(rises(5), 0.0)


class Extend(unittest.TestCase):

    def test_carries_the_last_periods_on(self):
        edges = rises(12) + [11.1e-9 + 1.1e-9 * k for k in range(1, 12)]
        carried, period = lock_start.extend(edges, 40e-9)
        self.assertAlmostEqual(period, 1.1e-9, delta=1e-15)
        self.assertGreaterEqual(carried[-1], 40e-9)
        self.assertAlmostEqual(carried[-1] - carried[-2], 1.1e-9, delta=1e-15)

    def test_too_few_rises_fail(self):
        with self.assertRaises(BenchError):
            lock_start.extend(rises(5), 40e-9)


class ReferenceDelay(unittest.TestCase):
    # 1 GHz ckv with rises at 0.1 ns, receiver 0.5 ns, converter reading 0.05 ns after fref

    receiver = [0.5e-9, 0.5e-9, 0.5e-9, 0.5e-9]

    def delay(self, target, edge=3, earliest=2.5e-9):
        return lock_start.reference_delay(rises(80), target, edge, self.receiver, 0.05e-9, earliest)

    def test_the_reading_lands_on_the_target_phase(self):
        delay = self.delay(0.25)
        reading = delay + 3 / loop_deck.REF_HZ + 0.5e-9 + 0.05e-9
        self.assertAlmostEqual(lock_start.phase_at(rises(80), reading) % 1.0, 0.25, places=6)

    def test_the_sine_does_not_start_early(self):
        delay = self.delay(0.25)
        self.assertGreaterEqual(delay, 2.5e-9 - 1e-15)
        self.assertLess(delay, 2.5e-9 + PERIOD)

    def test_a_later_target_delays_the_reference(self):
        # 0.3 of a period later, within the one period that the earliest edge leaves, in both orders
        early, late = self.delay(0.25), self.delay(0.55)
        self.assertAlmostEqual((late - early) % PERIOD, 0.3e-9, delta=1e-15)
        self.assertAlmostEqual((early - late) % PERIOD, 0.7e-9, delta=1e-15)

    def test_the_sampling_lag_moves_the_reference_back(self):
        later = lock_start.reference_delay(rises(80), 0.25, 3, self.receiver, 0.15e-9, 2.5e-9)
        self.assertAlmostEqual((self.delay(0.25) - later) % PERIOD, 0.1e-9, delta=1e-15)


class RiseAge(unittest.TestCase):

    def test_ckv_high_takes_the_first_transition(self):
        # a code that the logic read as PHE -0.113 UI with a 0.0427 UI step and the quarter-period offset
        self.assertEqual(lock_start.rise_age(0x7fc001ff, 9.2), 8.5)
        self.assertAlmostEqual(0.25 - 8.5 * 0.042709, -0.113, places=3)

    def test_ckv_low_takes_the_second_transition(self):
        # low for taps 0 to 4, high for 5 to 13, low beyond
        code = sum(1 << tap for tap in range(5, 14))
        self.assertEqual(lock_start.rise_age(code, 9.2), 13.5)

    def test_ckv_low_beyond_the_chain_adds_the_high_half(self):
        code = sum(1 << tap for tap in range(5, 32))
        self.assertAlmostEqual(lock_start.rise_age(code, 9.2), 4.5 + 9.2)

    def test_a_bubble_is_suppressed(self):
        code = 0x7fc001ff & ~(1 << 4)
        self.assertEqual(lock_start.rise_age(code, 9.2), 8.5)

    def test_a_code_without_an_edge_fails(self):
        for code in (0, 0xffffffff):
            with self.assertRaises(BenchError):
                lock_start.rise_age(code, 9.2)


class Tables(unittest.TestCase):

    def test_operating_point_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "op.txt"
            path.write_text("ckv = 0.000000e+00\nxdco.n1 = 1.250000e+00\nvip#branch = -4.5e-03\n")
            values = loop_deck.read_voltages(path)
        self.assertEqual(values, {"ckv": 0.0, "xdco.n1": 1.25, "vip#branch": -4.5e-3})

    def test_garbled_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "op.txt"
            path.write_text("ckv = 0.0\nxdco.n1 1.25\n")
            with self.assertRaises(BenchError):
                loop_deck.read_voltages(path)
            with self.assertRaises(BenchError):
                loop_deck.read_voltages(Path(folder) / "missing.txt")

    def test_table_and_interpolation(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "all.txt"
            path.write_text(" time  ckv  xdco.n1  time  vip#branch\n"
                            " 0.0e+00  0.0  1.0  0.0e+00  -1e-3\n"
                            " 1.0e-09  1.8  0.0  1.0e-09  -3e-3\n")
            times, columns = loop_deck.read_table(path)
        self.assertEqual(sorted(columns), ["ckv", "vip#branch", "xdco.n1"])
        values = loop_deck.values_at(times, columns, 0.25e-9)
        self.assertAlmostEqual(values["ckv"], 0.45)
        self.assertAlmostEqual(values["xdco.n1"], 0.75)
        self.assertAlmostEqual(values["vip#branch"], -1.5e-3)
        with self.assertRaises(BenchError):
            loop_deck.values_at(times, columns, 2e-9)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "all.txt"
            path.write_text(" time  ckv\n 0.0  0.0\n 1e-9\n")
            with self.assertRaises(BenchError):
                loop_deck.read_table(path)

    def test_initial_conditions_leave_currents_and_device_nodes_out(self):
        lines = loop_deck.initial_conditions({"ckv": 0.0, "xdco.n1": 1.25, "m.xdco.xr1n.msky130#dbody": 0.1,
                                              "vip#branch": -1e-3, "xlogic_buf_park.a_27_47#": 1.8, "time": 0.0},
                                             per_line=1)
        self.assertEqual(lines, [".ic v(ckv)=0", ".ic v(xdco.n1)=1.25", ".ic v(xlogic_buf_park.a_27_47#)=1.8"])


class JoinedState(unittest.TestCase):

    class Corner:
        vdd = 1.8

    def test_dco_side_wins_and_supplies_carry_both_currents(self):
        dco = {"time": 1e-7, "ckv": 0.1, "vdd": 1.797, "xdco.n1": 1.2, "vip#branch": -3e-3, "vlogic#branch": -1e-3}
        front = {"ckv": 0.0, "fref": 0.0, "vdd": 1.799, "vip#branch": -2e-3, "vlogic#branch": -0.5e-3}
        state, currents = lock_start.joined_state(self.Corner(), dco, front)
        self.assertEqual(state["ckv"], 0.1)
        self.assertEqual(state["fref"], 0.0)
        self.assertNotIn("time", state)
        self.assertNotIn("vip#branch", state)
        self.assertAlmostEqual(currents["vip"], 5e-3)
        self.assertAlmostEqual(currents["vlogic"], 1.5e-3)
        self.assertAlmostEqual(state["vdd"], 1.8 - 5e-3)
        self.assertAlmostEqual(state["vdd_logic"], 1.8 - 1.5e-3)

    def test_a_missing_supply_current_fails(self):
        with self.assertRaises(BenchError):
            lock_start.joined_state(self.Corner(), {"ckv": 0.1}, {"fref": 0.0, "vip#branch": -1e-3})


if __name__ == "__main__":
    unittest.main()
