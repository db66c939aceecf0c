import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import common

RECOVERED = """Note: Starting dynamic gmin stepping

Error: 2.49735e+164, 2 out of range for ^
    in line b.xrefrx.xrfb.x0.brbody

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
ngspice-45 done
"""


class RunFailures(unittest.TestCase):

    def test_clean_log_has_none(self):
        self.assertEqual(common.run_failures("Note: Starting true gmin stepping\nngspice-45 done\n"), [])

    def test_error_in_a_recovered_gmin_attempt_is_forgiven(self):
        self.assertEqual(common.run_failures(RECOVERED), [])

    def test_error_in_an_unrecovered_attempt_stays(self):
        log = RECOVERED.replace("Note: True gmin stepping completed\n", "Warning: true gmin stepping failed\n")
        self.assertEqual(len(common.run_failures(log)), 1)

    def test_error_in_an_attempt_that_never_ends_stays(self):
        self.assertEqual(len(common.run_failures("Note: Starting dynamic gmin stepping\nError: singular matrix\n")), 1)

    def test_error_outside_any_attempt_stays(self):
        log = RECOVERED + "Error: no such vector v(ckv)\n"
        self.assertEqual(common.run_failures(log), ["Error: no such vector v(ckv)"])

    def test_aborted_and_small_timestep_fail(self):
        self.assertEqual(len(common.run_failures("doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n")), 2)


if __name__ == "__main__":
    unittest.main()
