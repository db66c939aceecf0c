import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import pd
import tdc
from common import BenchError

CASES = ROOT / "tests" / "cases" / "pd"

# synthetic converter in tap units: a ckv period of 24 taps, high for the first 10
PERIOD = 24.0
HIGH = 10.0
FCW = 10
# the counter's lsb reaches the parity flop 5 taps after a rise
PARITY_DELAY = 5.0


def ckv_level(time):
    return int(math.fmod(time, PERIOD) < HIGH)


def synthetic_sweep(count, slip=0.05, start=40.3):
    """Samples of an ideal converter, counter and parity flop over a slow phase ramp, and the true phases."""
    samples, truth = [], []
    for k in range(count):
        time = start + k * (FCW + slip) * PERIOD
        phase = math.fmod(time, PERIOD)
        at_fref = int(time // PERIOD)
        registered = at_fref if phase < HIGH else at_fref + 1
        seen = at_fref if phase >= PARITY_DELAY else at_fref - 1
        code = [ckv_level(time - tap) for tap in range(32)]
        samples.append({"code": code, "count": registered % 16, "parity": seen & 1})
        truth.append(time / PERIOD)
    return samples, truth


class Crossings(unittest.TestCase):
    def test_rising_and_falling(self):
        time = [k * 1e-12 for k in range(101)]
        values = [math.sin(2 * math.pi * t / 50e-12) for t in time]
        rises = pd.crossings(time, values, 0.0)
        falls = pd.crossings(time, values, 0.0, falling=True)
        self.assertEqual(len(rises), 1)
        self.assertAlmostEqual(rises[0], 50e-12, delta=0.2e-12)
        self.assertAlmostEqual(falls[0], 25e-12, delta=0.2e-12)

    def test_value_at(self):
        self.assertAlmostEqual(pd.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], 1.5), 4.0)
        with self.assertRaises(BenchError):
            pd.value_at([0.0, 1.0], [0.0, 1.0], 3.0)


class Table(unittest.TestCase):
    def test_good_table(self):
        table = pd.read_table(CASES / "table_good.txt")
        self.assertEqual(table["v(ckv)"], [0.0, 1.8, 0.0])

    def test_garbled_row_fails(self):
        with self.assertRaises(BenchError):
            pd.read_table(CASES / "table_garbled.txt")

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            pd.read_table(CASES / "no_such_table.txt")

    def test_empty_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "empty.txt"
            path.write_text("time v(ckv)\n")
            with self.assertRaises(BenchError):
                pd.read_table(path)


class Code(unittest.TestCase):
    def test_edges(self):
        code = [1, 1, 1, 1, 0, 0, 0, 0, 1, 1] + [1] * 22
        self.assertEqual(pd.edges_in_code(code), ([3.5], [7.5]))

    def test_half_periods_in_both_orders(self):
        samples, _ = synthetic_sweep(24)
        high, low = pd.half_periods([sample["code"] for sample in samples])
        self.assertAlmostEqual(high, HIGH, delta=0.5)
        self.assertAlmostEqual(low, PERIOD - HIGH, delta=0.5)

    def test_half_periods_are_means(self):
        # whole runs of 7, 8 and 8 taps high and 6, 6 and 9 low: medians would read 8 and 6
        codes = [[0] * 2 + [1] * high + [0] * (30 - high) for high in (7, 8, 8)]
        codes += [[1] * 3 + [0] * low + [1] * (29 - low) for low in (6, 6, 9)]
        high, low = pd.half_periods(codes)
        self.assertAlmostEqual(high, 23 / 3)
        self.assertAlmostEqual(low, 7.0)

    def test_half_periods_need_both(self):
        with self.assertRaises(BenchError):
            pd.half_periods([[1] * 5 + [0] * 27])

    def test_rise_age_from_the_fall(self):
        # ckv fell 2.5 taps ago, so it rose a high half period before that
        code = [0, 0, 0] + [1] * 10 + [0] * 19
        self.assertEqual(pd.rise_age(code, 10.0, 14.0), 12.5)
        with self.assertRaises(BenchError):
            pd.rise_age([0] * 32, 10.0, 14.0)


class Count(unittest.TestCase):
    def test_parity_picks(self):
        self.assertEqual(pd.count_at_fref(7, 1, 12.0, 1, 8.0), 7)
        self.assertEqual(pd.count_at_fref(7, 0, 12.0, 1, 8.0), 6)
        self.assertEqual(pd.count_at_fref(0, 1, 12.0, 0, 8.0), 15)

    def test_tap0_near_a_rise(self):
        self.assertEqual(pd.count_at_fref(6, 1, 3.0, 1, 8.0), 6)
        self.assertEqual(pd.count_at_fref(6, 0, 3.0, 0, 8.0), 5)


class Decode(unittest.TestCase):
    def test_clean_sweep_has_no_misread(self):
        samples, truth = synthetic_sweep(26)
        phe, period_taps = pd.decode(samples, FCW, PARITY_DELAY + 2)
        self.assertAlmostEqual(period_taps, PERIOD, delta=0.5)
        self.assertEqual(pd.misreads(phe, truth, FCW), [])
        self.assertLess(pd.worst_step(phe, truth, FCW, period_taps), 2.0)

    def test_parity_inside_its_own_window_misreads(self):
        samples, truth = synthetic_sweep(26)
        phe, _ = pd.decode(samples, FCW, 0.0)
        self.assertGreater(len(pd.misreads(phe, truth, FCW)), 0)

    def test_one_wrong_parity_is_found(self):
        samples, truth = synthetic_sweep(26)
        index = next(k for k, sample in enumerate(samples) if pd.rise_age(sample["code"], HIGH, PERIOD - HIGH) > 9)
        samples[index]["parity"] ^= 1
        phe, period_taps = pd.decode(samples, FCW, PARITY_DELAY + 2)
        self.assertEqual(pd.misreads(phe, truth, FCW), [index])
        self.assertGreater(pd.worst_step(phe, truth, FCW, period_taps), PERIOD / 2)

    def test_sign_of_the_phase(self):
        # a PHE that follows the true phase with the wrong sign is off its line almost everywhere
        samples, truth = synthetic_sweep(26)
        phe, _ = pd.decode(samples, FCW, PARITY_DELAY + 2)
        flipped = [2 * k * FCW - value for k, value in enumerate(phe)]
        self.assertGreater(len(pd.misreads(flipped, truth, FCW)), 5)


class Windows(unittest.TestCase):
    def test_gap_after_the_rise(self):
        # parity at 200 ps, retimer and tap 0 between 400 and 500 ps of a 1000 ps period, 50 ps steps
        gap = pd.window_gaps(200e-12, (400e-12, 500e-12), 1000e-12, 50e-12)
        self.assertAlmostEqual(gap, 3.0)

    def test_gap_before_the_next_rise(self):
        gap = pd.window_gaps(100e-12, (850e-12, 980e-12), 1000e-12, 50e-12)
        self.assertAlmostEqual(gap, (1100e-12 - 25e-12 - 1005e-12) / 50e-12)

    def test_step_scales(self):
        wide = pd.window_gaps(200e-12, (400e-12, 500e-12), 1000e-12, 25e-12)
        narrow = pd.window_gaps(200e-12, (400e-12, 500e-12), 1000e-12, 50e-12)
        self.assertGreater(wide, 2 * narrow)


class ParityMargin(unittest.TestCase):
    def test_settled_parity(self):
        margin = pd.parity_margin(1e-9, 5e-9, 11e-9, 1.2e-9, 1.78, 1.8)
        self.assertAlmostEqual(margin, 3.8e-9, delta=1e-15)
        self.assertAlmostEqual(pd.parity_margin(1e-9, 5e-9, 11e-9, 4.5e-9, 0.02, 1.8), 0.5e-9, delta=1e-15)

    def test_late_decision_is_unsettled(self):
        self.assertIsNone(pd.parity_margin(1e-9, 5e-9, 11e-9, 6e-9, 1.8, 1.8))
        self.assertIsNone(pd.parity_margin(1e-9, 5e-9, None, 6e-9, 1.8, 1.8))

    def test_output_between_levels_is_unsettled(self):
        self.assertIsNone(pd.parity_margin(1e-9, 5e-9, 11e-9, 4.9e-9, 0.9, 1.8))
        self.assertIsNone(pd.parity_margin(1e-9, 5e-9, 11e-9, 1.2e-9, 1.5, 1.8))

    def test_no_decision_fails(self):
        with self.assertRaises(BenchError):
            pd.parity_margin(1e-9, 5e-9, 11e-9, None, 1.8, 1.8)
        with self.assertRaises(BenchError):
            pd.parity_margin(1e-9, 5e-9, 11e-9, 12e-9, 1.8, 1.8)

    def test_swapped_edges_fail(self):
        with self.assertRaises(BenchError):
            pd.parity_margin(5e-9, 1e-9, 11e-9, 5.2e-9, 1.8, 1.8)
        with self.assertRaises(BenchError):
            pd.parity_margin(1e-9, 5e-9, 11e-9, 0.8e-9, 1.8, 1.8)


class SegmentRates(unittest.TestCase):
    SEGMENTS = [{"period": 0.91e-9, "fcw": 11}, {"period": 1.0e-9, "fcw": 10}]

    @staticmethod
    def line(index, period, fcw):
        rate = 1e-6 / (period * (fcw + 1 / 16))
        return f"segment {index} period {pd.MEASURE_PERIODS * period:.6e} rate {rate:.6g}"

    def test_rates_from_the_log(self):
        log = "\n".join(["noise", self.line(0, 0.9e-9, 11), "per1 = 6e-09", self.line(1, 1.02e-9, 10)])
        rates = pd.segment_rates(log, self.SEGMENTS)
        self.assertAlmostEqual(rates[0], 1 / (0.9e-9 * (11 + 1 / 16)), delta=1e3)
        self.assertAlmostEqual(rates[1], 1 / (1.02e-9 * (10 + 1 / 16)), delta=1e3)

    def test_stale_rate_fails(self):
        # a failed measurement leaves the previous segment's rate beside the new period
        stale = self.line(0, 0.9e-9, 11).split(" rate ")[1]
        log = "\n".join([self.line(0, 0.9e-9, 11), f"segment 1 period {pd.MEASURE_PERIODS * 1.02e-9:.6e} rate {stale}"])
        with self.assertRaises(BenchError):
            pd.segment_rates(log, self.SEGMENTS)

    def test_period_far_from_the_plan_fails(self):
        log = "\n".join([self.line(0, 0.9e-9, 11), self.line(1, 2.0e-9, 10)])
        with self.assertRaises(BenchError):
            pd.segment_rates(log, self.SEGMENTS)

    def test_missing_or_garbled_lines_fail(self):
        with self.assertRaises(BenchError):
            pd.segment_rates(self.line(0, 0.9e-9, 11), self.SEGMENTS)
        with self.assertRaises(BenchError):
            pd.segment_rates("\n".join([self.line(0, 0.9e-9, 11), "segment 1 period $&per1 rate 98.7"]),
                             self.SEGMENTS)


class Samples(unittest.TestCase):
    def test_sample_file(self):
        samples, _ = synthetic_sweep(3)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "samples.txt"
            pd.write_samples(path, samples)
            lines = path.read_text().split("\n")
        value, parity, count = lines[0].split()
        self.assertEqual(int(value, 16) & 1, samples[0]["code"][0])
        self.assertEqual((int(value, 16) >> 31) & 1, samples[0]["code"][31])
        self.assertEqual(int(parity), samples[0]["parity"])
        self.assertEqual(int(count), samples[0]["count"])

    def test_logic_misreads_from_alignment(self):
        samples, truth = synthetic_sweep(26)
        phe, _ = pd.decode(samples, FCW, PARITY_DELAY + 2)
        logic = [None, None] + phe[2:]
        self.assertEqual(pd.logic_misreads(logic, truth, FCW), [])
        logic[10] = None
        logic[12] += 1.0
        self.assertEqual(pd.logic_misreads(logic, truth, FCW), [10, 12])
        with self.assertRaises(BenchError):
            pd.logic_misreads([None] * 26, truth, FCW)


class SettledState(unittest.TestCase):
    def test_last_point(self):
        state = pd.read_raw_end(CASES / "settled_raw.txt")
        self.assertEqual(state["v(ckv)"], 0.2)
        self.assertEqual(state["v(phase)"], 17.25)
        self.assertEqual(state["llogic#branch"], 5.0e-08)
        self.assertEqual(state["time"], 1.0e-07)

    def test_partial_garbled_or_missing_raw_fails(self):
        for name in ("settled_partial_raw.txt", "settled_garbled_raw.txt", "no_such.raw", "table_good.txt"):
            with self.assertRaises(BenchError, msg=name):
                pd.read_raw_end(CASES / name)

    @staticmethod
    def state():
        state = {f"v({net})": 1.0 + k / 100 for k, net in enumerate(pd.CARRIED)}
        state.update({"v(xdco.n1)": 1.5, "v(xtdc.a0)": 0.3, "v(m.xdco.xm1.msky130_fd_pr__nfet_01v8#body)": 0.1,
                      "v(phase)": 17.25, "i(lip)": 1.3e-3, "llogic#branch": 5e-8, "i(bref)": 1e-6})
        return state

    def test_initial_conditions(self):
        lines, currents = pd.initial_state(self.state(), 1.8)
        self.assertTrue(all(line.startswith(".ic ") for line in lines))
        words = set(" ".join(lines).split())
        for word in ("v(xdco.n1)=1.5", "v(phase)=0.25", "v(code_high)=1.8", "v(code_low)=0", "v(ckv)=1.04"):
            self.assertIn(word, words)
        self.assertNotIn("v(xtdc.a0)=0.3", words)
        self.assertFalse(any("#body" in word for word in words))
        self.assertEqual(currents["lip"], 1.3e-3)
        self.assertEqual(currents["llogic"], 5e-8)

    def test_incomplete_state_fails(self):
        for name in ("v(vdd)", "v(xdco.n1)", "v(phase)", "i(lip)", "llogic#branch"):
            state = self.state()
            del state[name]
            with self.assertRaises(BenchError, msg=name):
                pd.initial_state(state, 1.8)


class StaticCodes(unittest.TestCase):
    class Corner:
        netlist = CASES / "dco_bypass.spice"

    def test_bits_and_levels(self):
        nets = pd.static_codes(self.Corner(), 5, 130)
        self.assertEqual([nets[f"band{bit}"] for bit in range(5)],
                         ["code_high", "code_low", "code_high", "code_low", "code_low"])
        self.assertEqual([nets[f"fine{bit}"] for bit in range(8)],
                         ["code_low", "code_high"] + ["code_low"] * 5 + ["code_high"])
        self.assertEqual(nets["bypass"], "code_high")
        self.assertEqual(nets["park"], "code_low")
        self.assertEqual(pd.static_codes(self.Corner(), 5, 130, park="park")["park"], "park")


class CorrectedRate(unittest.TestCase):
    SEGMENT = {"fcw": 11, "long_periods": 90}
    PERIOD = 0.91e-9

    def line(self, period, rate):
        return f"correction period {90 * period:.6e} rate {rate / 1e6:.9g}"

    def test_first_half_slow_speeds_the_second(self):
        # the first half ran at the planned slip, on a period read 0.1% short
        rate = 1 / (self.PERIOD * 0.999 * (11 + 1 / 16))
        slipped = (1 / rate - 11 * self.PERIOD) / self.PERIOD
        second = 1 / (self.PERIOD * (11 + 2 / 16 - slipped))
        found = pd.corrected_rate(self.line(self.PERIOD, second), self.SEGMENT, rate)
        self.assertAlmostEqual(found, second, delta=1.0)
        self.assertLess(found, rate)
        # no error: the same rate again
        exact = 1 / (self.PERIOD * (11 + 1 / 16))
        self.assertAlmostEqual(pd.corrected_rate(self.line(self.PERIOD, exact), self.SEGMENT, exact), exact, delta=1.0)

    def test_wrong_sign_fails(self):
        rate = 1 / (self.PERIOD * 0.999 * (11 + 1 / 16))
        slipped = (1 / rate - 11 * self.PERIOD) / self.PERIOD
        wrong = 1 / (self.PERIOD * (11 + slipped))
        with self.assertRaises(BenchError):
            pd.corrected_rate(self.line(self.PERIOD, wrong), self.SEGMENT, rate)

    def test_moved_period_missing_or_garbled_line_fails(self):
        rate = 1 / (self.PERIOD * (11 + 1 / 16))
        for log in (self.line(1.02 * self.PERIOD, rate), "", "correction period $&per1 rate 98.7",
                    self.line(self.PERIOD, rate) + "\n" + self.line(self.PERIOD, rate)):
            with self.assertRaises(BenchError, msg=log):
                pd.corrected_rate(log, self.SEGMENT, rate)


class RunIncludes(unittest.TestCase):
    class Corner:
        netlist = CASES / "dco_bypass.spice"
        vdd = 1.8

    SEGMENT = {"target": 1.1e9, "fcw": 11, "settle": 350e-9, "band": 5, "fine": 130, "first_rate": 99.1728, "measure_from": 12e-9,
               "measure_to": 20.9e-9, "end": 207.8e-9, "correct_at": 114.35e-9, "long_periods": 93}

    def test_settings(self):
        text = pd.run_include(self.Corner(), self.SEGMENT)
        self.assertIn(".param first_rate=99.172800 ", text)
        self.assertIn("xdco code_high code_low code_high code_low code_low code_low code_high code_low code_low code_low "
                      "code_low code_low code_high park code_high ibias ckv vdd 0 dco", text)
        self.assertIn("set max_step = 6e-11", text.splitlines())
        self.assertIn("set count_window = 4e-08", text.splitlines())
        self.assertIn("set max_step = 2e-11", pd.run_include(self.Corner(), dict(self.SEGMENT, max_step=20e-12)).splitlines())
        for line in ("set fcw = 11", "set samples = 16", "set periods = 6", "set rises = 7", "set half = 0.9",
                     "set long_periods = 93", "set long_rises = 94", "set correct_at = 1.1435e-07",
                     "set measure_from = 1.2e-08", "set settle_stop = 3.5e-07", "set measure_to = 2.09e-08", "set sweep_stop = 2.078e-07"):
            self.assertIn(line, text.splitlines())

    def test_state(self):
        text = pd.state_include(SettledState.state(), 1.8)
        self.assertIn(".param ip_current=0.0013 logic_current=5e-08", text)
        self.assertIn("v(phase)=0.25", text)

    def test_deck_writes_what_the_bench_reads(self):
        deck = (ROOT / "benches" / "pd.cir").read_text().replace("\n+", " ")
        written = next(line for line in deck.splitlines() if line.startswith("wrdata pd_sweep.txt"))
        saved = next(line for line in deck.splitlines() if line.startswith("save "))
        for name in pd.PROBES:
            self.assertIn(f" {name}", written)
            self.assertIn(f" {name}", saved)


class Pilot(unittest.TestCase):
    SETTINGS = [(0, 255), (0, 128), (31, 0)]

    class Corner:
        netlist = CASES / "dco_bypass.spice"
        vdd = 1.8
        name = "tt"

        @staticmethod
        def includes(kit_cells=False):
            return ".include header.spice"

    def test_readings(self):
        readings, blocks = pd.pilot_readings((CASES / "pilot.log").read_text(), self.SETTINGS)
        self.assertEqual(readings[0, 255], (7.85e-10, 3.04e-10))
        self.assertEqual(readings[31, 0], (2.58e-9, 1.0e-9))
        self.assertEqual(blocks[1], (4.05e-08, 7.9e-10))
        self.assertEqual(len(blocks), 3)

    def test_missing_stray_or_garbled_readings_fail(self):
        log = (CASES / "pilot.log").read_text()
        broken = [log.replace("setting 1 band 0 fine 128 period 8.30000e-10 high 3.20000e-10\n", ""),
                  log.replace("band 31 fine 0", "band 30 fine 0"),
                  log.replace("period 2.58000e-09", "period $&period"),
                  log.replace("high 1.00000e-09", "high 3.00000e-09"),
                  "\n".join(line for line in log.splitlines() if not line.startswith("block")),
                  log + "setting 2 band 31 fine 0 period 2.58000e-09 high 1.00000e-09\n", ""]
        for text in broken:
            with self.assertRaises(BenchError):
                pd.pilot_readings(text, self.SETTINGS)

    @staticmethod
    def blocks(final, amplitude, tau, rises=48, count=8):
        found, at = [], 2e-9
        for _ in range(count):
            middle = at + (rises - 1) / 2 * final
            found.append((at, final + amplitude * math.exp(-middle / tau)))
            at += (rises - 1) * found[-1][1] + 0.3e-9
        return found

    def test_fit_gives_the_time_constant_and_final_period(self):
        for tau in (70e-9, 140e-9):
            for amplitude in (60e-12, -30e-12):
                final, fitted, fitted_tau = pd.settling_fit(self.blocks(800e-12, amplitude, tau), 48)
                self.assertAlmostEqual(fitted_tau / tau, 1.0, delta=0.03)
                self.assertAlmostEqual(final, 800e-12, delta=0.2e-12)
                self.assertAlmostEqual(fitted / amplitude, 1.0, delta=0.05)

    def test_fit_needs_blocks_and_a_drift(self):
        with self.assertRaises(BenchError):
            pd.settling_fit(self.blocks(800e-12, 60e-12, 70e-9, count=3), 48)
        final, amplitude, _ = pd.settling_fit(self.blocks(800e-12, 0.0, 70e-9), 48)
        self.assertEqual((final, amplitude), (800e-12, 0.0))

    def test_settle_length(self):
        self.assertAlmostEqual(pd.settle_length(800e-12, 64e-12, 70e-9, share=1e-4), 70e-9 * math.log(800),
                               delta=1e-12)
        self.assertAlmostEqual(pd.settle_length(800e-12, -64e-12, 70e-9, share=1e-4), 70e-9 * math.log(800),
                               delta=1e-12)
        self.assertEqual(pd.settle_length(800e-12, 0.0, 70e-9, least=140e-9), 140e-9)
        self.assertEqual(pd.settle_length(800e-12, 1e-12, 10e-9, least=140e-9), 140e-9)

    def test_include(self):
        text = pd.pilot_include(self.Corner(), self.SETTINGS)
        lines = text.splitlines()
        self.assertIn("xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 park "
                      "code_high ibias ckv vdd 0 dco", lines)
        for line in ("compose bands values 0 0 31 0", "compose fines values 255 128 0 0", "set settings = 3", "set half = 0.9",
                     "set window_rises = 9", "set min_blocks = 5"):
            self.assertIn(line, lines)
        self.assertIn("set max_step = 1.5e-11", lines)
        self.assertIn("set max_step = 3e-11", pd.pilot_include(self.Corner(), self.SETTINGS, step=3e-11).splitlines())
        with self.assertRaises(BenchError):
            pd.pilot_include(self.Corner(), [])

    def test_deck_prints_what_the_bench_reads(self):
        deck = (ROOT / "benches" / "pd_pilot.cir").read_text()
        self.assertIn("echo block $&block time $&t0 period $&period high $&high", deck)
        self.assertEqual(deck.count("echo setting "), 2)
        for name in ("vdd", "half", "low", "settle_time", "pilot_limit", "max_step", "block_rises", "min_blocks",
                     "max_blocks", "settled_share", "skip_rises", "window_rises", "settings"):
            self.assertIn(f"${name}", deck)
            self.assertIn(f"set {name} = ", pd.pilot_include(self.Corner(), self.SETTINGS))


class Choice(unittest.TestCase):
    PILOT = {(0, 255): 700e-12, (0, 128): 800e-12, (8, 128): 1200e-12, (31, 128): 2400e-12, (31, 0): 2640e-12}

    def test_fine_share_applies_to_every_band(self):
        found = {(band, fine): period for band, fine, period in pd.candidates(self.PILOT)}
        self.assertAlmostEqual(found[4, 128], 1000e-12, delta=1e-15)
        self.assertAlmostEqual(found[4, 255], 1000e-12 * 700 / 800, delta=1e-15)
        self.assertAlmostEqual(found[4, 0], 1000e-12 * 1.1, delta=1e-15)
        self.assertAlmostEqual(found[8, 64], 1200e-12 * 1.05, delta=1e-15)

    def test_choice_near_mid_code(self):
        band, fine, period = pd.choose(self.PILOT, 1e9)
        self.assertEqual((band, fine), (4, 128))
        band, fine, period = pd.choose(self.PILOT, 1 / 1050e-12)
        self.assertLessEqual(abs(period / 1050e-12 - 1), pd.CLOSE)
        self.assertLessEqual(abs(fine - 128), 40)
        with self.assertRaises(BenchError):
            pd.choose(self.PILOT, 3e9)


class SolverCounts(unittest.TestCase):
    def test_counts(self):
        log = "Transient iterations = 1556\n\nTransient timepoints = 779\n\nTransient iterations for the last time point = 0\n"
        self.assertEqual(pd.solver_counts(log), (779, 1556))

    def test_missing_or_garbled_counts_fail(self):
        for log in ("", "Transient iterations = 1556\n", "Transient iterations = x\nTransient timepoints = 779\n",
                    "Transient iterations = 5\nTransient timepoints = 0\n"):
            with self.assertRaises(BenchError, msg=log):
                pd.solver_counts(log)


class SweepStep(unittest.TestCase):
    def test_rejected_steps(self):
        half = "Transient timepoints = 700\nTransient iterations = 6100\nRejected timepoints = 30\n"
        end = "Transient timepoints = 1552\nTransient iterations = 13163\nRejected timepoints = 111\n"
        self.assertEqual(pd.rejected_steps(half + end), 81)
        for bad in (end, half + end + end, half + "Rejected timepoints = many\n", end + half):
            with self.assertRaises(BenchError):
                pd.rejected_steps(bad)

    def test_step_follows_the_cut_steps(self):
        # 40 ns of a 0.91 ns ring: tt and ss_hot cut none at 30 ps, ff_cold 81
        self.assertEqual(pd.sweep_step(0, 40e-9, 0.91e-9), pd.LONG_STEP)
        self.assertEqual(pd.sweep_step(81, 40e-9, 0.91e-9), pd.SHORT_STEP)
        self.assertEqual(pd.sweep_step(8, 40e-9, 0.91e-9), pd.LONG_STEP)
        self.assertEqual(pd.sweep_step(10, 40e-9, 0.91e-9), pd.SHORT_STEP)
        self.assertLess(pd.SHORT_STEP, pd.LONG_STEP)
        for cuts, span, period in ((-1, 40e-9, 1e-9), (0, 0.0, 1e-9), (0, 40e-9, 0.0)):
            with self.assertRaises(BenchError):
                pd.sweep_step(cuts, span, period)


class TdcCodeEdges(unittest.TestCase):
    def test_wrong_tap_leaves_an_empty_bin(self):
        edges = [10.0 * k for k in range(32)]
        moved = tdc.code_edges(edges, [5])
        steps = [b - a for a, b in zip(moved, moved[1:])]
        self.assertEqual(steps[4], 20.0)
        self.assertEqual(steps[5], 0.0)
        self.assertEqual(tdc.code_edges(edges, []), edges)
        self.assertEqual(tdc.code_edges(edges, [31])[31], edges[30])

    def test_wrong_taps_from_the_log(self):
        log = "\n".join(f"level{i}               =  {0.02 if i % 2 else 1.79:e}" for i in range(32))
        self.assertEqual(tdc.wrong_taps(log, 1.8), list(range(1, 32, 2)))
        with self.assertRaises(BenchError):
            tdc.wrong_taps("level0 = 1.8", 1.8)


if __name__ == "__main__":
    unittest.main()
