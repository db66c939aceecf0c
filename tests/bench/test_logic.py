import io
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import logic
from common import BenchError


def quiet(function, *arguments):
    with redirect_stdout(io.StringIO()):
        return function(*arguments)


class SummaryTest(unittest.TestCase):
    def test_last_summary_line_wins(self):
        lines = ["PASS a: x", "3 passed, 1 failed", "FAIL b: y", "4 passed, 2 failed"]
        self.assertEqual(logic.summary(lines, "bench"), (4, 2))

    def test_missing_summary_fails(self):
        with self.assertRaises(BenchError):
            logic.summary(["PASS a: x"], "bench")

    def test_garbled_summary_fails(self):
        with self.assertRaises(BenchError):
            logic.summary(["3 passed, one failed"], "bench")

    def test_no_checks_fails(self):
        with self.assertRaises(BenchError):
            logic.summary(["0 passed, 0 failed"], "bench")


class ResetCountsTest(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(quiet(logic.reset_counts, ["17 passed, 0 failed"]), (0, 0))

    def test_unknown_and_other_failures_apart(self):
        lines = ["FAIL unknown output in reset: band xxxxx", "FAIL address 3 reads 0000, expected 0080",
                 "FAIL unknown output after reset: fine 1x000000", "10 passed, 3 failed"]
        self.assertEqual(quiet(logic.reset_counts, lines), (2, 1))

    def test_other_before_unknown(self):
        lines = ["FAIL address 3 reads 0000, expected 0080", "FAIL unknown output in reset: band xxxxx",
                 "10 passed, 2 failed"]
        self.assertEqual(quiet(logic.reset_counts, lines), (1, 1))

    def test_count_mismatch_fails(self):
        with self.assertRaises(BenchError):
            quiet(logic.reset_counts, ["FAIL unknown output in reset: band xxxxx", "10 passed, 2 failed"])


if __name__ == "__main__":
    unittest.main()
