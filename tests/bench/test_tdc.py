import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import tdc  # noqa: E402


class Corner:
    vdd = 1.8
    netlist = ROOT / "ip" / "tdc.spice"

    @staticmethod
    def includes(kit_cells=False):
        return ""


class CrossingDeck(unittest.TestCase):
    def test_every_latch_starts_in_one_state(self):
        pairs = re.findall(r"v\((\S+?)\)=0 v\((\S+?)\)=\{vdd\}", tdc.latch_nodesets())
        self.assertEqual(len(pairs), tdc.TAPS + 6)
        self.assertIn(("q0", "x1.nq0"), pairs)
        self.assertIn(("q31", "x1.nq31"), pairs)
        self.assertIn(("parity", "x1.nparity"), pairs)
        nodes = [node for pair in pairs for node in pair]
        self.assertEqual(len(nodes), len(set(nodes)))

    def test_latch_nodes_exist_in_the_converter(self):
        text = (ROOT / "ip" / "tdc.spice").read_text()
        for _, high in re.findall(r"v\((\S+?)\)=0 v\((\S+?)\)=\{vdd\}", tdc.latch_nodesets()):
            self.assertRegex(text, rf"\s{re.escape(high.split('.', 1)[1])}\s", high)

    def test_only_the_sampled_run_is_rebuilt_and_preset(self):
        sampled = tdc.chain_deck(Corner, "tdc_crossing", True).splitlines()
        chain = tdc.chain_deck(Corner, "tdc_step", False).splitlines()
        self.assertEqual(sampled[sampled.index(".control") + 1], "reset")
        self.assertTrue(sampled[sampled.index(".control") + 2].startswith("tran "))
        self.assertIn(tdc.latch_nodesets(), sampled)
        self.assertNotIn("reset", chain)
        self.assertNotIn(tdc.latch_nodesets(), chain)


if __name__ == "__main__":
    unittest.main()
