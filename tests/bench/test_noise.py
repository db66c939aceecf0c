import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"


def drifting_edges(period, count, kicks, drift=0.0):
    """Edge times of an oscillator with a slowly changing period, delayed by each (time, delay) kick."""
    edges, time = [], 0.0
    for index in range(count):
        time += period * (1 + drift * index)
        delay = sum(shift for kick, shift in kicks if kick < time)
        edges.append(time + delay)
    return edges


class Files(unittest.TestCase):
    def test_columns(self):
        columns = noise.read_columns(CASES / "wave.txt")
        self.assertEqual(columns["v(b)"], [1.8, 0.9, 0.0, 0.9])
        rising = noise.crossings(columns["time"], columns["v(a)"], 0.45)
        self.assertEqual(len(rising), 1)
        self.assertAlmostEqual(rising[0], 0.5e-10, delta=1e-16)
        self.assertEqual(noise.crossings(columns["time"], columns["v(a)"], 0.45, rising=False), [])
        falling = noise.crossings(columns["time"], columns["v(b)"], 0.45, rising=False)
        self.assertEqual(len(falling), 1)
        self.assertAlmostEqual(falling[0], 1.5e-10, delta=1e-16)

    def test_garbled_columns(self):
        with self.assertRaises(BenchError):
            noise.read_columns(CASES / "wave_garbled.txt")

    def test_missing_files(self):
        with self.assertRaises(BenchError):
            noise.read_columns(CASES / "absent.txt")
        with self.assertRaises(BenchError):
            noise.read_spectrum(CASES / "absent.txt")

    def test_missing_vector(self):
        with self.assertRaises(BenchError):
            noise.column(noise.read_columns(CASES / "wave.txt"), "v(c)")

    def test_spectrum(self):
        frequencies, densities = noise.read_spectrum(CASES / "spectrum.txt")
        self.assertEqual(len(frequencies), 7)
        self.assertAlmostEqual(densities[3], 6.33036848e-11)

    def test_garbled_spectra(self):
        for name in ("spectrum_garbled.txt", "spectrum_falling.txt", "wave.txt"):
            with self.assertRaises(BenchError, msg=name):
                noise.read_spectrum(CASES / name)


class Netlist(unittest.TestCase):
    def test_ring(self):
        ports, body = noise.subcircuit(CASES / "ring.spice", "dco")
        self.assertEqual(ports, ["park", "ibias", "ckv", "vdd", "vss"])
        by_node, supply = noise.ring_devices(body)
        self.assertEqual(supply, "vr")
        self.assertEqual(sorted(device[0] for device in by_node["n1"]), ["xr3n", "xr3p"])
        self.assertIn("nf=8", [device for device in by_node["n2"] if device[0] == "xr1p"][0][6])

    def test_broken_ring(self):
        for name in ("ring_broken.spice", "ring_split_supply.spice"):
            _, body = noise.subcircuit(CASES / name, "dco")
            with self.assertRaises(BenchError, msg=name):
                noise.ring_devices(body)

    def test_missing_subcircuit(self):
        with self.assertRaises(BenchError):
            noise.subcircuit(CASES / "ring.spice", "bias")

    def test_unknown_port(self):
        self.assertIn("xdco park ibias ckv vdd 0 dco", noise.dco_instance(["park", "ibias", "ckv", "vdd", "vss"]))
        with self.assertRaises(BenchError):
            noise.dco_instance(["park", "trim", "vss"])


class Sensitivity(unittest.TestCase):
    period = 1e-9
    kicks = [(20.3e-9, "n1", 1e-15), (44.8e-9, "vr", 2e-15)]
    settle = {"n1": 6e-9, "vr": 8e-9}

    def steps(self, delays, drift=2e-5, count=70, offset=0.0):
        reference = drifting_edges(self.period, count, [], drift)
        kicked = [time + offset for time in drifting_edges(self.period, count, delays, drift)]
        return noise.kick_steps(reference, kicked, self.kicks, self.settle, 8e-9, 68e-9)

    def test_delay_is_negative_sensitivity(self):
        steps = self.steps([(20.3e-9, 2e-12), (44.8e-9, -1e-12)])
        self.assertAlmostEqual(steps[0][0], 2e-12, delta=1e-16)
        self.assertAlmostEqual(steps[1][0], -1e-12, delta=1e-16)
        samples = noise.sensitivities(steps, self.kicks)
        shift_rad = 2 * math.pi * 1e-12 / self.period
        self.assertEqual([sample[0] for sample in samples], ["n1", "vr"])
        self.assertAlmostEqual(samples[0][2] / (-2 * shift_rad / 1e-15), 1.0, delta=1e-3)
        self.assertAlmostEqual(samples[1][2] / (shift_rad / 2e-15), 1.0, delta=1e-3)

    def test_phase_of_kick(self):
        steps = self.steps([(20.3e-9, 1e-12)], drift=0.0)
        self.assertAlmostEqual(steps[0][1], 0.3, delta=1e-4)
        self.assertAlmostEqual(steps[1][1], 0.799, delta=1e-4)
        self.assertAlmostEqual(steps[0][2], self.period, delta=1e-16)

    def test_copies_out_of_phase(self):
        # the copies start at different phases; the phase of a kick follows the kicked copy
        steps = self.steps([(20.3e-9, 1e-12)], drift=0.0, offset=0.35e-9)
        self.assertAlmostEqual(steps[0][0], 1e-12, delta=1e-16)
        self.assertAlmostEqual(steps[0][1], 0.95, delta=1e-3)

    def test_reference_leads_by_most_of_a_cycle(self):
        # the reference edge just before the second kick pairs with a kicked edge after it
        delays = [(20.3e-9, 1e-12), (44.8e-9, -3e-12)]
        reference = drifting_edges(self.period, 70, [])
        kicked = [time + 0.9e-9 + sum(shift for kick, shift in delays if kick < time + 0.9e-9)
                  for time in reference]
        steps = noise.kick_steps(reference, kicked, self.kicks, self.settle, 8e-9, 68e-9)
        self.assertAlmostEqual(steps[0][0], 1e-12, delta=1e-16)
        self.assertAlmostEqual(steps[1][0], -3e-12, delta=1e-16)
        self.assertLess(max(step[3] for step in steps), 1e-18)
        self.assertAlmostEqual(steps[0][1], 0.4, delta=1e-4)
        self.assertAlmostEqual(steps[1][1], 0.899, delta=1e-4)

    def test_drift_is_not_a_shift(self):
        steps = self.steps([], drift=1e-4)
        self.assertLess(max(abs(step[0]) for step in steps), 1e-18)

    def test_differential_drift_is_not_a_shift(self):
        reference = drifting_edges(self.period, 70, [])
        kicked = [time * (1 + 1e-5) for time in reference]
        steps = noise.kick_steps(reference, kicked, self.kicks, self.settle, 8e-9, 68e-9)
        self.assertLess(max(abs(step[0]) for step in steps), 1e-17)

    def test_slow_settling_shows(self):
        reference = drifting_edges(self.period, 70, [])
        kicked = [time + (1e-12 * (1 - math.exp(-(time - 20.3e-9) / 4e-9)) if time > 20.3e-9 else 0.0)
                  for time in reference]
        steps = noise.kick_steps(reference, kicked, self.kicks, self.settle, 8e-9, 68e-9)
        self.assertGreater(steps[0][3], 0.05 * steps[0][0])
        settled = noise.kick_steps(reference, drifting_edges(self.period, 70, [(20.3e-9, 1e-12)]),
                                   self.kicks, self.settle, 8e-9, 68e-9)
        self.assertLess(settled[0][3], 1e-18)

    def test_too_few_edges(self):
        reference = drifting_edges(self.period, 40, [])
        with self.assertRaises(BenchError):
            noise.kick_steps(reference, reference, self.kicks, self.settle, 8e-9, 68e-9)

    def test_slipped_edges(self):
        reference = drifting_edges(self.period, 70, [])
        kicked = [time + (0.3e-9 if time > 30e-9 else 0.0) for time in reference]
        with self.assertRaises(BenchError):
            noise.match_edges(reference, kicked)
        with self.assertRaises(BenchError):
            noise.match_edges(reference, [])

    def test_kick_plan(self):
        kicks, stop = noise.place_kicks(noise.kick_items(), self.period)
        counts = {node: sum(1 for kick in kicks if kick[1] == node) for node in noise.RING + (noise.SUPPLY,)}
        self.assertEqual(counts, {"n1": 14, "n2": 7, "n3": 7, "vr": 4})
        self.assertTrue(20 <= len(kicks) <= 50)
        for (time, node, _), (later, _, _) in zip(kicks, kicks[1:]):
            self.assertGreater(later - time, (noise.KICK_SETTLE_NS[node] + noise.KICK_FIT_NS) * 1e-9 - 1e-15)
        phases = sorted((time - noise.KICK_LEAD_NS * 1e-9) / self.period % 1.0
                        for time, node, charge in kicks if node == "n2")
        self.assertAlmostEqual(phases[0], 0.5 / 7, delta=1e-6)
        self.assertAlmostEqual(phases[-1], 6.5 / 7, delta=1e-6)
        self.assertGreater(stop, kicks[-1][0])

        # each doubled kick follows a single one of the same node at the same phase
        for (time, node, charge), (later, target, doubled) in zip(kicks, kicks[1:]):
            if doubled == 2 * charge:
                self.assertEqual(node, target)
                cycles = (later - time) / self.period
                self.assertAlmostEqual(cycles, round(cycles), delta=1e-6)
                self.assertLess(cycles, 15)

    def test_kick_plan_offset(self):
        # half a slot later, the kicks of a node fall on whole sevenths of the cycle
        kicks, _ = noise.place_kicks(noise.kick_items(0.5), self.period)
        for time, node, _ in kicks:
            if node == "n2":
                slots = (time - noise.KICK_LEAD_NS * 1e-9) / self.period % 1.0 * 7
                self.assertAlmostEqual(abs(slots - round(slots)), 0.0, delta=1e-6)

    def test_kick_plan_with_period_error(self):
        # a node's kicks still cover the cycle when the period drifts 0.1 % during its deck
        kicks = [kick for deck, _ in noise.kick_layout(self.period) for kick in deck]
        origin = noise.KICK_LEAD_NS * 1e-9
        single = noise.KICK_FC * 1e-15
        for error in (0.999, 1.001):
            for node in noise.RING + (noise.SUPPLY,):
                phases = sorted((time - origin) / (self.period * error) % 1.0
                                for time, target, charge in kicks if target == node and charge == single)
                gaps = [later - earlier for earlier, later in zip(phases, phases[1:])]
                gaps.append(phases[0] + 1 - phases[-1])
                self.assertLess(max(gaps), 2.0 / len(phases), f"{node} at {error}")

    def test_layout_holds_the_plan(self):
        layout = noise.kick_layout(self.period)
        self.assertEqual(len(layout), len(noise.DECK_NODES))
        placed = []
        for (kicks, stop), nodes in zip(layout, noise.DECK_NODES):
            self.assertEqual({node for _, node, _ in kicks}, set(nodes))
            self.assertGreaterEqual(kicks[0][0], noise.KICK_LEAD_NS * 1e-9)
            for (time, node, _), (later, _, _) in zip(kicks, kicks[1:]):
                self.assertGreater(later - time, noise.kick_room_ns(node) * 1e-9 - 1e-15)
            self.assertAlmostEqual(stop, kicks[-1][0] + noise.kick_room_ns(kicks[-1][1]) * 1e-9, delta=1e-15)
            placed += kicks
        self.assertEqual([(node, round(charge * 1e15, 6)) for _, node, charge in placed],
                         [(node, charge) for node, _, charge in noise.kick_items()])

        # each kick keeps its planned phase against its deck's start
        origin = noise.KICK_LEAD_NS * 1e-9
        for (time, _, _), (_, planned, _) in zip(placed, noise.kick_items()):
            self.assertAlmostEqual((time - origin) / self.period % 1.0, planned, delta=1e-6)

        # the single and doubled kicks of the first node share a deck, and the longest deck is under half the plan
        first = [charge for _, node, charge in layout[0][0] if node == noise.RING[0]]
        self.assertEqual(sorted(set(first)), [noise.KICK_FC * 1e-15, 2 * noise.KICK_FC * 1e-15])
        _, whole = noise.place_kicks(noise.kick_items(), self.period)
        self.assertLess(max(stop for _, stop in layout), 0.45 * whole)

    def test_layout_offset_moves_every_kick(self):
        still = noise.kick_layout(self.period)
        moved = noise.kick_layout(self.period, 0.5)
        for (kicks, _), (shifted, _) in zip(still, moved):
            self.assertEqual([node for _, node, _ in kicks], [node for _, node, _ in shifted])
            for (time, node, _), (moved_time, _, _) in zip(kicks, shifted):
                count = noise.SUPPLY_KICKS if node == noise.SUPPLY else noise.KICKS_PER_NODE
                step = (moved_time - time) / self.period % 1.0
                self.assertAlmostEqual(step, 0.5 / count, delta=1e-6, msg=node)


    # a ring node's sensitivity with a plateau from 0.75 to 0.95 and a steep edge before it
    plateau = {"n1": ([0.1, 0.25, 0.4, 0.6, 0.75, 0.95], [1.4, 0.2, -0.3, -0.2, 2.0, 2.1])}

    def test_linearity_known_answer(self):
        doubled = [("n1", 0.76, 2.0, 4e-15), ("n1", 0.94, 2.1, 4e-15)]
        ratios = noise.linearity_ratios(self.plateau, doubled)
        self.assertEqual(len(ratios), 2)
        self.assertAlmostEqual(ratios[0], 2.0, delta=0.01)
        self.assertAlmostEqual(ratios[1], 2.0, delta=0.01)
        half = noise.linearity_ratios(self.plateau, [("n1", 0.76, 1.0, 4e-15)])
        self.assertAlmostEqual(half[0], 1.0, delta=0.01)
        flipped = noise.linearity_ratios(self.plateau, [("n1", 0.94, -2.1, 4e-15)])
        self.assertAlmostEqual(flipped[0], -2.0, delta=0.01)

    def test_linearity_skips_steep_side(self):
        # just before the kick at 0.75 the sensitivity climbs from -0.2, so that doubled kick is not judged
        ratios = noise.linearity_ratios(self.plateau, [("n1", 0.74, 0.5, 4e-15), ("n1", 0.76, 2.0, 4e-15)])
        self.assertEqual(len(ratios), 1)
        self.assertAlmostEqual(ratios[0], 2.0, delta=0.01)
        ratios = noise.linearity_ratios(self.plateau, [("n1", 0.76, 2.0, 4e-15), ("n1", 0.74, 0.5, 4e-15)])
        self.assertEqual(len(ratios), 1)
        with self.assertRaises(BenchError):
            noise.linearity_ratios(self.plateau, [("n1", 0.74, 2.0, 4e-15)])
        with self.assertRaises(BenchError):
            noise.linearity_ratios(self.plateau, [("n1", 0.41, -0.3, 4e-15)])

    def test_linearity_garbled(self):
        with self.assertRaises(BenchError):
            noise.linearity_ratios(self.plateau, [])
        with self.assertRaises(BenchError):
            noise.linearity_ratios({"n1": ([0.2, 0.7], [1.0, 2.0])}, [("n1", 0.7, 2.0, 4e-15)])
        with self.assertRaises(BenchError):
            noise.linearity_ratios(self.plateau, [("n2", 0.76, 2.0, 4e-15)])

    def test_window_period(self):
        times = [index * 1e-12 for index in range(20001)]
        wave = [0.9 + 0.6 * math.sin(2 * math.pi * time / 0.95e-9 + 1.0) for time in times]
        self.assertAlmostEqual(noise.window_period(times, wave, 5e-9, 20e-9), 0.95e-9, delta=1e-14)
        with self.assertRaises(BenchError):
            noise.window_period(times, wave, 21e-9, 30e-9)
        with self.assertRaises(BenchError):
            noise.window_period(times, [0.9] * len(times), 5e-9, 20e-9)
        with self.assertRaises(BenchError):
            noise.window_period(times, wave, 5e-9, 6.5e-9)

    def test_nearest_band(self):
        def frequency(band):
            return 1e9 / (0.70 + 0.042 * band)
        bands = list(range(0, 32, 3)) + [31]
        measured = [frequency(band) for band in bands]
        exact = min(range(32), key=lambda band: abs(frequency(band) - 1e9))
        self.assertEqual(noise.nearest_band(bands, measured), exact)
        self.assertEqual(noise.nearest_band(list(reversed(bands)), list(reversed(measured))), exact)
        self.assertEqual(noise.nearest_band(bands, measured, target=frequency(20)), 20)

    def test_target_code(self):
        self.assertEqual(noise.target_code([96, 128, 160], [0.98e9, 0.99e9, 1.01e9]), 144)
        self.assertEqual(noise.target_code([96, 128, 160], [0.99e9, 1.01e9, 1.03e9]), 112)
        # a dac that falls at its carry still gives a code, in the first segment that spans the target
        self.assertEqual(noise.target_code([96, 128, 160], [1.02e9, 0.98e9, 1.02e9]), 112)
        self.assertEqual(noise.target_code([96, 128, 160], [1.02e9, 1.03e9, 1.04e9]), 32)
        self.assertEqual(noise.target_code([96, 128, 160], [0.96e9, 0.97e9, 0.98e9]), 224)
        self.assertEqual(noise.target_code([96, 128, 160], [1.05e9, 1.03e9, 1.02e9]), 160)

    def test_rms_and_dc(self):
        phases = sorted((index * 0.618034) % 1.0 for index in range(15))
        values = [0.3 + 0.5 * math.cos(2 * math.pi * phase) for phase in phases]
        rms, dc = noise.isf_stats(phases, values)
        self.assertAlmostEqual(rms, math.sqrt(0.09 + 0.125), delta=0.01)
        self.assertAlmostEqual(dc, 0.3, delta=0.01)
        rms, dc = noise.isf_stats(phases, [-value for value in values])
        self.assertAlmostEqual(dc, -0.3, delta=0.01)

    def test_interpolation_wraps(self):
        self.assertAlmostEqual(noise.periodic_interpolate([0.1, 0.9], [1.0, 3.0], 0.0), 2.0)
        self.assertAlmostEqual(noise.periodic_interpolate([0.1, 0.9], [1.0, 3.0], 0.5), 2.0)
        self.assertAlmostEqual(noise.periodic_interpolate([0.1, 0.9], [1.0, 3.0], 0.3), 1.5)

    def test_charge_swing(self):
        times = [index * 1e-11 for index in range(101)]
        currents = [1e-3 if time < 0.5e-9 else -1e-3 for time in times]
        swing, residue = noise.charge_swing(times, currents, 0.0, 1e-9)
        self.assertAlmostEqual(swing, 0.5e-12, delta=0.02e-12)
        self.assertLess(abs(residue), 0.02e-12)

    def test_charge_swing_between_samples(self):
        # a cosine current cut mid-step at both ends still closes over its cycle
        times = [index * 3e-11 for index in range(60)]
        currents = [1e-3 * math.cos(2 * math.pi * time / 1e-9) for time in times]
        swing, residue = noise.charge_swing(times, currents, 0.145e-9, 1.145e-9)
        self.assertAlmostEqual(swing / (2e-3 / (2 * math.pi) * 1e-9), 1.0, delta=0.01)
        self.assertLess(abs(residue), 0.005 * swing)


class Conversion(unittest.TestCase):
    grid = [10 ** (3 + index / 10) for index in range(61)]

    def test_white_floor(self):
        psd = [4e-23 + 1e-17 / frequency ** 0.9 for frequency in self.grid]
        self.assertAlmostEqual(noise.white_floor(self.grid, psd) / 4e-23, 1.0, places=6)
        self.assertAlmostEqual(noise.white_floor(self.grid, [4e-23] * len(self.grid)) / 4e-23, 1.0)

    def test_corner(self):
        excess = [2e-16 / frequency for frequency in self.grid]
        self.assertAlmostEqual(noise.corner_frequency(self.grid, excess, 1e-22) / 2e6, 1.0, places=6)
        with self.assertRaises(BenchError):
            noise.corner_frequency(self.grid, excess, 1e-30)
        with self.assertRaises(BenchError):
            noise.corner_frequency(self.grid, excess, 1.0)

    def test_white_ring_noise(self):
        # a gamma of 1 on 100 fC of swing and 1e-22 A^2/Hz: -98.97 dBc/Hz at 1 MHz
        gains = [1e13] * 8
        spectra = [[1e-22] * len(self.grid) for _ in gains]
        white, flicker = noise.ring_noise([(gains, spectra)], self.grid)
        self.assertAlmostEqual(noise.dbc_per_hz(noise.phase_psd(white, 1e6)), -98.97, delta=0.05)
        self.assertEqual(max(flicker), 0.0)

    def test_flicker_corner_follows_dc(self):
        # flicker upconverts through the dc of the sensitivity alone: corner = h0^2 F / (mean(h^2) W)
        phases = [index / 24 for index in range(24)]
        for offset in (0.2, -0.2):
            gains = [1e13 * (offset + math.cos(2 * math.pi * phase)) for phase in phases]
            spectra = [[1e-22 + 1e-15 / frequency for frequency in self.grid] for _ in phases]
            white, flicker = noise.ring_noise([(gains, spectra)], self.grid)
            corner = noise.corner_frequency(self.grid, flicker, white)
            self.assertAlmostEqual(corner, 0.04 * 1e7 / 0.54, delta=0.02 * corner)

    def test_flicker_cancels_without_dc(self):
        phases = [index / 24 for index in range(24)]
        gains = [1e13 * math.cos(2 * math.pi * phase) for phase in phases]
        spectra = [[1e-22 + 1e-15 / frequency for frequency in self.grid] for _ in phases]
        white, flicker = noise.ring_noise([(gains, spectra)], self.grid)
        self.assertLess(max(flicker), 1e-6 * white)

    def test_sampling_mismatch(self):
        with self.assertRaises(BenchError):
            noise.ring_noise([([1.0, 2.0], [[1e-22] * len(self.grid)])], self.grid)

    def test_current_noise(self):
        # 0.607 MHz/uA and 0.25 nA/rtHz: 152 Hz/rtHz of frequency noise, -79.37 dBc/Hz at 1 MHz
        self.assertAlmostEqual(noise.current_noise_dbc(6.07e11, (0.25e-9) ** 2, 1e6), -79.37, delta=0.02)
        self.assertAlmostEqual(noise.current_noise_dbc(6.07e11, (0.25e-9) ** 2, 1e5), -59.37, delta=0.02)
        with self.assertRaises(BenchError):
            noise.dbc_per_hz(0.0)

    def test_integrate(self):
        total = noise.integrate(self.grid, [2e-18] * len(self.grid), 1e4, 1e8)
        self.assertAlmostEqual(total / (2e-18 * (1e8 - 1e4)), 1.0, places=9)
        with self.assertRaises(BenchError):
            noise.integrate(self.grid, [1.0] * len(self.grid), 1e2, 1e8)


class Jitter(unittest.TestCase):
    def test_trip_sweep_takes_the_fine_grid_around_the_coarse_crossing(self):
        lines = noise.trip_sweep("vheld2", "v(fref2)", "0.945000", 0.378, 1.512, "trip_z.dat")
        self.assertEqual(lines[0], "dc vheld2 0.378000 1.512000 0.01")
        self.assertEqual(lines[1], "meas dc vheld2_coarse when v(fref2)=0.945000 fall=1")
        self.assertEqual(lines[-2], "dc vheld2 $&vheld2_first $&vheld2_last 0.002")
        self.assertEqual(lines[-1], "wrdata trip_z.dat v(fref2)")

        # the window's first point lies on the 2 mV grid from the sweep's start, at least 16 mV below the coarse
        # crossing, and its last at least 16 mV above it
        first = lines[2].split(" = ", 1)[1].replace("vheld2_coarse", "0.8641").replace("floor", "math.floor")
        last = lines[3].split(" = ", 1)[1].replace("vheld2_first", f"({first})")
        first, last = eval(first), eval(last)
        self.assertAlmostEqual(first, 0.848, delta=1e-9)
        self.assertAlmostEqual((first - 0.378) / 0.002, round((first - 0.378) / 0.002), delta=1e-6)
        self.assertLessEqual(first, 0.8641 - 0.016)
        self.assertGreaterEqual(last, 0.8641 + 0.016)
        self.assertLess(last - first, 0.04)

    def test_edge_jitter(self):
        # 1 mV over 10 V/ns and 2 mV over 5 V/ns: 100 fs and 400 fs in quadrature
        self.assertAlmostEqual(noise.edge_jitter([1e-3, 2e-3], [10e9, -5e9]), math.sqrt(0.01 + 0.16) * 1e-12)
        with self.assertRaises(BenchError):
            noise.edge_jitter([1e-3], [])
        with self.assertRaises(BenchError):
            noise.edge_jitter([1e-3], [0.0])

    def test_worst_edge(self):
        self.assertEqual(noise.worst_edge({"rise": 3e-13, "fall": 2e-13}), 3e-13)
        self.assertEqual(noise.worst_edge({"rise": 2e-13, "fall": 3e-13}), 3e-13)
        with self.assertRaises(BenchError):
            noise.worst_edge({})

    def test_slope(self):
        times = [index * 1e-12 for index in range(1001)]
        ramp = [min(max((time - 0.4e-9) * 4e9, 0.0), 1.8) for time in times]
        self.assertAlmostEqual(noise.slope_at(times, ramp, 0.9, True, 1e-9) / 4e9, 1.0, places=3)
        falling = [1.8 - value for value in ramp]
        self.assertAlmostEqual(noise.slope_at(times, falling, 0.9, False, 1e-9) / -4e9, 1.0, places=3)
        with self.assertRaises(BenchError):
            noise.slope_at(times, ramp, 0.9, False, 1e-9)
        centre = noise.crossings(times, ramp, 0.9)[0]
        self.assertAlmostEqual(noise.slope_at(times, ramp, 0.9, True, centre) / 4e9, 1.0, places=3)
        with self.assertRaises(BenchError):
            noise.slope_at(times, ramp, 0.9, True, centre - 1e-12)


class Settling(unittest.TestCase):

    def test_gate_time_constant(self):
        tau = noise.gate_time_constant(CASES / "gate_settling.txt", "v(ckv)", "v(xdco.vg)", 0.9, 40e-9, 90e-9)
        self.assertAlmostEqual(tau, 100e-9, delta=3e-9)
        later = noise.gate_time_constant(CASES / "gate_settling.txt", "v(ckv)", "v(xdco.vg)", 0.9, 100e-9, 200e-9)
        self.assertAlmostEqual(later, 100e-9, delta=5e-9)

    def test_still_gate_gives_its_bound(self):
        times = [index * 0.1e-9 for index in range(1001)]
        rows = ["time v(ckv) v(xdco.vg)"] + [f"{time:.6e} {0.9 + 0.9 * math.sin(3.1e9 * time + 0.3):.6e} 0.72"
                                              for time in times]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "still.txt"
            path.write_text("\n".join(rows) + "\n")
            bound = noise.gate_time_constant(path, "v(ckv)", "v(xdco.vg)", 0.9, 40e-9, 90e-9)
        self.assertAlmostEqual(bound, 50e-9 / math.log(noise.GATE_STILL_RATIO), delta=1e-12)

    def test_garbled_or_missing_waveform_fails(self):
        with self.assertRaises(BenchError):
            noise.gate_time_constant(CASES / "gate_settling_garbled.txt", "v(ckv)", "v(xdco.vg)", 0.9, 40e-9, 90e-9)
        with self.assertRaises(BenchError):
            noise.gate_time_constant(CASES / "no_such_file.txt", "v(ckv)", "v(xdco.vg)", 0.9, 40e-9, 90e-9)
        with self.assertRaises(BenchError):
            noise.gate_time_constant(CASES / "gate_settling.txt", "v(ckv)", "v(xdco.vr)", 0.9, 40e-9, 90e-9)

    def test_copy_state_renames_every_copy_node(self):
        state = {"xdco.n1": 0.4, "xdco.xs3_2.a": 1.1, "xhigh.a_27_47#": 0.2, "high_src": 1.8, "bypass_in": 0.0,
                 "ibias": 0.7, "vdd": 1.79, "vlogic": 1.8}
        copied = noise.copy_state(state, "_ref")
        self.assertEqual(copied, {"xdco_ref.n1": 0.4, "xdco_ref.xs3_2.a": 1.1, "xhigh_ref.a_27_47#": 0.2,
                                  "high_ref_src": 1.8, "bypass_ref_in": 0.0, "ibias_ref": 0.7, "vdd_ref": 1.79,
                                  "vlogic": 1.8})
        self.assertEqual(noise.copy_state(state, ""), state)

    def test_low_moment(self):
        # a 1 ns clock high from 0.2 to 0.6 ns of each period: the last whole low half is 9.6 to 10.2 ns
        times = [index * 1e-12 for index in range(10501)]
        clock = [1.8 if 0.2 <= (time * 1e9) % 1.0 < 0.6 else 0.0 for time in times]
        self.assertAlmostEqual(noise.low_moment(times, clock, 0.9), 9.9e-9, delta=2e-12)
        with self.assertRaises(BenchError):
            noise.low_moment(times[:300], clock[:300], 0.9)


if __name__ == "__main__":
    unittest.main()
