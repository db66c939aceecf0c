import math
import re
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import standby
from common import BenchError


class FakeCorner:
    name = "tt"
    vdd = 1.8

    def includes(self, kit_cells=False):
        return ".include header.spice\n.include cells.spice"


def powers(**changes):
    values = {"refrx": 0.040, "bias": 0.030, "dco": 0.035, "tdc": 0.0002, "retimer": 0.021, "vcount": 0.008,
              "outbuf": 0.00002}
    values.update(changes)
    return values


class Total(unittest.TestCase):

    def test_known_sum(self):
        self.assertAlmostEqual(standby.total_mw(powers()), 0.13422, places=9)

    def test_every_block_counts(self):
        for block in standby.BLOCKS:
            doubled = powers(**{block: 2 * powers()[block] + 0.01})
            self.assertGreater(standby.total_mw(doubled), standby.total_mw(powers()))

    def test_missing_block_fails(self):
        values = powers()
        del values["tdc"]
        with self.assertRaises(BenchError):
            standby.total_mw(values)

    def test_unknown_block_fails(self):
        with self.assertRaises(BenchError):
            standby.total_mw(powers(pll=0.1))

    def test_bad_values_fail(self):
        for value in (-0.01, math.nan, math.inf, "0.01"):
            with self.assertRaises(BenchError):
                standby.total_mw(powers(dco=value))


class Deck(unittest.TestCase):

    def setUp(self):
        self.text = standby.deck(FakeCorner(), "standby.dat")

    def instance(self, name):
        found = re.search(rf"^x{name} (.*)$", self.text, re.MULTILINE)
        self.assertIsNotNone(found, name)
        return found.group(1).split()

    def test_standby_levels(self):
        self.assertEqual(self.instance("refrx")[1], "hi")
        self.assertEqual(self.instance("bias")[0], "lo")
        dco = self.instance("dco")
        self.assertEqual(dco[13:15], ["hi", "hi"])
        self.assertEqual(self.instance("tdc")[3], "lo")
        self.assertEqual(self.instance("retimer")[2], "hi")

    def test_kept_codes(self):
        dco = self.instance("dco")
        band = sum(1 << bit for bit, level in enumerate(dco[0:5]) if level == "hi")
        fine = sum(1 << bit for bit, level in enumerate(dco[5:13]) if level == "hi")
        self.assertEqual((band, fine), (16, 128))

    def test_every_block_has_its_own_probed_supply(self):
        for block in standby.BLOCKS:
            self.assertEqual(self.instance(block)[-3:], [f"vdd_{block}", "0", block])
            self.assertRegex(self.text, rf"(?m)^vp_{block} vdd_{block} vdd 0$")
            self.assertIn(f"i(vp_{block})", self.text)

    def test_one_thread(self):
        self.assertIn("set num_threads=1", self.text)


if __name__ == "__main__":
    unittest.main()
