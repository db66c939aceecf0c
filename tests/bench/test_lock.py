import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import lock

ROOT = Path(__file__).resolve().parents[2]

WINDOW = 0.05
FCW = 10
KDCO = 0.65e6
EDGE_CODE = 0x0000ffff


def track(phes, fines=None, steps=None, codes=None):
    fines = fines or [128] * len(phes)
    steps = steps or [FCW] * (len(phes) - 1)
    codes = codes or [EDGE_CODE] * len(phes)
    counts = [3]
    for step in steps:
        counts.append((counts[-1] + step) % 16)
    return [{"phe": phe, "fine": fine, "count": count, "code": code, "time": 2.5e-9 + index * 1e-8}
            for index, (phe, fine, count, code) in enumerate(zip(phes, fines, counts, codes))]


# a trace row lists the codes registered from its own sample
class CyclesVerdict(unittest.TestCase):

    @staticmethod
    def clean_phes():
        return [0.01, 0.21, 0.12, 0.06, 0.03, 0.01, 0.0, -0.01, 0.0, 0.0]

    @staticmethod
    def clean_fines():
        return [128, 175, 160, 150, 144, 140, 138, 137, 137, 137]

    def clean(self):
        return track(self.clean_phes(), self.clean_fines())

    def test_clean_response_is_lock(self):
        self.assertEqual(lock.cycles_verdict(self.clean(), 1, WINDOW, KDCO, 1.000e-9, 0.990e-9), [])

    def test_recorded_misread_sequence_is_not_lock(self):
        # PHE and counts of a misread run that the first verdict passed
        phes = [-0.028, 0.172, 0.05, -0.25, 0.75, -0.80]
        fines = [128, 160, 136, 100, 200, 60]
        faults = lock.cycles_verdict(track(phes, fines), 1, WINDOW, KDCO, 1.000e-9, 0.990e-9)
        self.assertTrue(any("jumps" in fault for fault in faults), faults)
        self.assertTrue(any("last sample" in fault for fault in faults), faults)

    def test_start_outside_window_is_not_lock(self):
        rows = self.clean()
        rows[0]["phe"] = 0.222
        faults = lock.cycles_verdict(rows, 1, WINDOW, KDCO, 1.000e-9, 0.990e-9)
        self.assertTrue(any("first sample" in fault for fault in faults), faults)

    def test_correction_of_wrong_sign_is_not_lock(self):
        rows = self.clean()
        rows[1]["fine"] = 100
        faults = lock.cycles_verdict(rows, 1, WINDOW, KDCO, 1.000e-9, 0.990e-9)
        self.assertTrue(any("against PHE" in fault for fault in faults), faults)

    def test_period_moving_the_wrong_way_is_not_lock(self):
        faults = lock.cycles_verdict(self.clean(), 1, WINDOW, KDCO, 0.990e-9, 1.000e-9)
        self.assertTrue(any("ckv period" in fault for fault in faults), faults)

    def test_negative_step_wants_a_slower_dco(self):
        rows = track([0.0, -0.2, -0.1, -0.04, 0.0], [128, 90, 110, 120, 126])
        self.assertEqual(lock.cycles_verdict(rows, 1, WINDOW, KDCO, 1.000e-9, 1.010e-9), [])
        self.assertNotEqual(lock.cycles_verdict(rows, 1, WINDOW, KDCO, 1.010e-9, 1.000e-9), [])

    def test_step_not_seen_is_not_lock(self):
        rows = self.clean()
        rows[1]["phe"] = 0.02
        faults = lock.cycles_verdict(rows, 1, WINDOW, KDCO, 1.000e-9, 0.990e-9)
        self.assertTrue(any("does not show the step" in fault for fault in faults), faults)

    def test_count_stepping_by_fcw_plus_one_is_not_a_fault(self):
        # fref crossing a ckv rise or fall between samples, read right, so PHE stays continuous
        rows = track(self.clean_phes(), self.clean_fines(), steps=[10, 11, 10, 9, 10, 10, 10, 10, 10])
        self.assertEqual(lock.cycles_verdict(rows, 1, WINDOW, KDCO, 1.000e-9, 0.990e-9), [])

    def test_a_count_misread_shows_as_a_jump(self):
        rows = self.clean()
        rows[4]["phe"] += 1.0
        faults = lock.cycles_verdict(rows, 1, WINDOW, KDCO, 1.000e-9, 0.990e-9)
        self.assertTrue(any("PHE jumps" in fault for fault in faults), faults)

    def test_too_short_a_track_fails(self):
        self.assertNotEqual(lock.cycles_verdict(track([0.0]), 1, WINDOW, KDCO, 1e-9, 1e-9), [])


class SettlingVerdict(unittest.TestCase):

    def test_settled_track_is_lock(self):
        phes = [0.3, 0.2, 0.1] + [0.01] * 10
        self.assertEqual(lock.settling_verdict(track(phes), WINDOW), [])

    def test_codes_with_no_edge_are_not_lock(self):
        phes = [0.3, 0.2, 0.1] + [0.0] * 10
        codes = [EDGE_CODE] * 3 + [0] * 5 + [0xffffffff] * 5
        faults = lock.settling_verdict(track(phes, codes=codes), WINDOW)
        self.assertEqual(sum("no edge" in fault for fault in faults), 10, faults)

    def test_last_sample_outside_window_is_not_lock(self):
        phes = [0.3, 0.2, 0.1] + [0.01] * 9 + [0.06]
        self.assertNotEqual(lock.settling_verdict(track(phes), WINDOW), [])

    def test_too_few_samples_fail(self):
        self.assertNotEqual(lock.settling_verdict(track([0.0] * 5), WINDOW), [])


class ResponseError(unittest.TestCase):

    def test_equal_responses_with_different_offsets_agree(self):
        transistor = [0.01, 0.21, 0.11, 0.05]
        model = [-0.02, 0.18, 0.08, 0.02]
        self.assertAlmostEqual(lock.response_error(transistor, model, 1, 0.2), 0.0, delta=1e-9)

    def test_largest_difference_as_a_share_of_the_step(self):
        transistor = [0.0, 0.20, 0.10, 0.04]
        model = [0.0, 0.20, 0.14, 0.05]
        self.assertAlmostEqual(lock.response_error(transistor, model, 1, 0.2), 20.0, delta=1e-9)
        self.assertAlmostEqual(lock.response_error(model, transistor, 1, 0.2), 20.0, delta=1e-9)

    def test_short_model_run_fails(self):
        with self.assertRaises(lock.BenchError):
            lock.response_error([0.0, 0.2, 0.1], [0.0, 0.2], 1, 0.2)


class ModelCycles(unittest.TestCase):

    def test_cycles_and_cpu_are_read(self):
        text = "# cycle phe_ui fine count excess_ui tdc_q\ncycle 0 0.00000 120 8 -1.0 3fe0003f\n" \
               "cycle 1 0.01514 129 2 -1.25 3fe0003f\ncpu_seconds 0.005\n"
        self.assertEqual(lock.model_cycles(text), ([0.0, 0.01514], [-1.0, -1.25], 0.005))

    def test_output_without_cycles_fails(self):
        with self.assertRaises(lock.BenchError):
            lock.model_cycles("cpu_seconds 0.005\n")

    def test_garbled_cycle_fails(self):
        with self.assertRaises(lock.BenchError):
            lock.model_cycles("cycle 0 0.00000 120 8\ncpu_seconds 0.005\n")


class ExcessPhase(unittest.TestCase):

    rises = [k * 1.0e-9 for k in range(40)]

    def test_phase_between_rises(self):
        self.assertAlmostEqual(lock.ckv_phase(self.rises, 3.25e-9), 3.25, delta=1e-9)

    def test_time_outside_the_rises_fails(self):
        with self.assertRaises(lock.BenchError):
            lock.ckv_phase(self.rises, 45e-9)

    def test_dco_on_frequency_has_no_excess(self):
        edges = [0.3e-9, 10.3e-9, 20.3e-9]
        for value in lock.excess_phases(self.rises, edges):
            self.assertAlmostEqual(value, 0.3, delta=1e-9)

    def test_fast_dco_gains_phase(self):
        # a dco 1% fast gains 0.1 UI a reference period
        rises = [k * 0.99e-9 for k in range(40)]
        edges = [0.5e-9, 10.5e-9, 20.5e-9]
        excess = lock.excess_phases(rises, edges)
        self.assertAlmostEqual(excess[1] - excess[0], 0.101, delta=1e-3)
        self.assertAlmostEqual(excess[2] - excess[1], 0.101, delta=1e-3)


class ConverterOffset(unittest.TestCase):

    def test_following_delays_take_the_next_edge_within_the_limit(self):
        self.assertEqual(lock.following_delays([0.0, 10.0], [3.0, 12.0, 30.0], 5.0), [3.0, 2.0])
        self.assertEqual(lock.following_delays([0.0, 10.0], [3.0, 30.0], 5.0), [3.0])

    def test_backwards_delays_are_negative(self):
        self.assertEqual(lock.following_delays([5.0, 14.0], [3.0, 12.0], 5.0, backwards=True), [-2.0, -2.0])

    def test_pairs_keep_the_nearest_edge(self):
        self.assertEqual(lock.pairs_within([1.0, 5.0], [1.2, 4.7, 9.0], 0.5), [(1.0, 1.2), (5.0, 4.7)])
        self.assertEqual(lock.pairs_within([1.0], [3.0], 0.5), [])

    def test_median(self):
        self.assertEqual(lock.median([3.0, 1.0, 2.0]), 2.0)
        self.assertEqual(lock.median([4.0, 1.0, 2.0, 3.0]), 2.5)


if __name__ == "__main__":
    unittest.main()


class SlavedStart(unittest.TestCase):
    """The model's phase pinned at the start, from a ckv phase just short of a rise, so the pin crosses the rise.

    The registers are those the lock bench wrote at ff_cold; the held sample must read the start phase."""

    PRESETS = {"Fcw": 10, "OverrideBand": 11, "PresetFine": 133, "PresetIntegral": 1104, "OverrideDcoGain": 16120,
               "OverrideTdcNorm": 2189, "OverrideHighHalf": 224, "OverrideLowHalf": 255, "PhaseOffset": 1024,
               "OpenLead": 3, "StartSkip": 0}

    def run_model(self, start_phe):
        writes = [argument for name, value in self.PRESETS.items() for argument in ("--set", f"{name}:{value}")]
        params = ROOT / "tests" / "cases" / "model" / "lock_ff_cold.params"
        text = lock.loop.run_model(["lock", params, "--fcw", 10, "--cycles", 4, *writes, "--set", "Mode:3",
                                    "--start-phe", start_phe, "--hold-cycles", 1])
        rows = [line.split() for line in text.splitlines() if line.startswith("cycle")]
        return [float(row[2]) for row in rows], [float(row[5]) for row in rows]

    def test_held_sample_reads_the_start(self):
        phe, excess = self.run_model(0.0049)
        self.assertLess(abs(phe[1] - 0.0049), 0.034)
        # a pin undone by the crossed rise shows as a quarter-UI jump when the hold ends
        self.assertLess(abs(excess[1] - excess[0]), 0.05)
