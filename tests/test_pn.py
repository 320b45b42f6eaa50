# ------------------------------------------------------------------------------
# test_pn.py    Tests of the phase-noise bench's code and band choice
# ------------------------------------------------------------------------------

import contextlib
import io
import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import pn, tune, waveform  # noqa: E402

MHZ = 1e6


def table(frequencies, coefficients, vtunes=pn.SWEEP):
    return {vtune: {"frequency": frequency * MHZ, "coefficient": coefficient * MHZ}
            for vtune, frequency, coefficient in zip(vtunes, frequencies, coefficients)}


# ------------------------------------------------------------------------------
# Bank code
# ------------------------------------------------------------------------------

class SelectCode(unittest.TestCase):

    def test_widest_margin_in_either_order(self):
        narrow, wide = (2395 * MHZ, 2490 * MHZ), (2380 * MHZ, 2510 * MHZ)
        for ranges in ({3: narrow, 4: wide}, {4: wide, 3: narrow}):
            code, margin = pn.select_code(ranges)
            self.assertEqual(code, 4)
            self.assertAlmostEqual(margin / MHZ, 20.0, places=6)

    def test_code_short_of_the_band_keeps_its_negative_margin(self):
        code, margin = pn.select_code({6: (2410 * MHZ, 2470 * MHZ)})
        self.assertEqual(code, 6)
        self.assertAlmostEqual(margin / MHZ, -13.5, places=6)

    def test_falling_or_missing_range_fails(self):
        for ranges in ({2: (2500 * MHZ, 2400 * MHZ)}, {2: (2400 * MHZ, numpy.nan)}, {}):
            with self.assertRaises(waveform.MeasureError):
                pn.select_code(ranges)


class BankCode(unittest.TestCase):

    def setUp(self):
        self.near_regulation = tune.near_regulation

    def tearDown(self):
        tune.near_regulation = self.near_regulation

    def test_picks_the_code_with_the_widest_margin(self):
        # each code 45 MHz below the last, 150 MHz over the vtune span
        def near_regulation(corner, code, vtune, vg):
            return (2560 - 45 * code + 150 * (vtune - 0.1)) * MHZ, 0.5
        tune.near_regulation = near_regulation
        code, margin = pn.bank_code(None, 0.6)
        self.assertEqual(code, 4)
        self.assertAlmostEqual(margin / MHZ, 20.0, places=6)

    def test_code_whose_frequency_falls_fails(self):
        tune.near_regulation = lambda corner, code, vtune, vg: ((2500 - 100 * vtune) * MHZ, 0.5)
        with self.assertRaises(waveform.MeasureError):
            pn.bank_code(None, 0.6)


# ------------------------------------------------------------------------------
# AM-to-FM pairs
# ------------------------------------------------------------------------------

class PairFigures(unittest.TestCase):

    def test_rising_pair(self):
        found = pn.pair_figures((2440 * MHZ, 0.47), (2446 * MHZ, 0.53), 0.5)
        self.assertAlmostEqual(found["coefficient"] / MHZ, 100.0, places=6)
        self.assertAlmostEqual(found["plant"], 0.06 / (2 * pn.AMFM_STEP), places=9)
        self.assertAlmostEqual(found["amplitude"], 0.5, places=12)
        self.assertAlmostEqual(found["frequency"] / MHZ, 2443.0, places=6)

    def test_falling_pair_keeps_its_sign(self):
        found = pn.pair_figures((2446 * MHZ, 0.47), (2440 * MHZ, 0.53), 0.5)
        self.assertAlmostEqual(found["coefficient"] / MHZ, -100.0, places=6)

    def test_frequency_is_carried_to_the_target(self):
        # 100 MHz/V from a mean amplitude of 500 mV to 520 mV adds 2 MHz
        found = pn.pair_figures((2440 * MHZ, 0.47), (2446 * MHZ, 0.53), 0.52)
        self.assertAlmostEqual(found["frequency"] / MHZ, 2445.0, places=6)
        found = pn.pair_figures((2446 * MHZ, 0.47), (2440 * MHZ, 0.53), 0.52)
        self.assertAlmostEqual(found["frequency"] / MHZ, 2441.0, places=6)

    def test_amplitude_that_does_not_rise_fails(self):
        for down, up in (((2440 * MHZ, 0.53), (2446 * MHZ, 0.47)), ((2440 * MHZ, 0.5), (2446 * MHZ, 0.5))):
            with self.assertRaises(waveform.MeasureError):
                pn.pair_figures(down, up, 0.5)

    def test_garbled_run_fails(self):
        for down in ((numpy.nan, 0.47), (2440 * MHZ, 0.0), (-2440 * MHZ, 0.47)):
            with self.assertRaises(waveform.MeasureError):
                pn.pair_figures(down, (2446 * MHZ, 0.53), 0.5)


class Aimed(unittest.TestCase):

    def test_moves_vg_towards_the_target(self):
        self.assertAlmostEqual(pn.aimed(0.6, 0.45, 2.5, 0.5), 0.62, places=12)
        self.assertAlmostEqual(pn.aimed(0.6, 0.55, 2.5, 0.5), 0.58, places=12)

    def test_slope_that_is_not_positive_fails(self):
        for plant in (0.0, -2.5, numpy.nan):
            with self.assertRaises(waveform.MeasureError):
                pn.aimed(0.6, 0.45, plant, 0.5)


class StartVg(unittest.TestCase):

    def test_between_two_points(self):
        self.assertAlmostEqual(pn.start_vg({0.5: 0.64, 0.7: 0.62}, 0.6), 0.63, places=12)
        self.assertAlmostEqual(pn.start_vg({0.7: 0.62, 0.5: 0.64}, 0.6), 0.63, places=12)

    def test_beyond_the_last_point_in_either_direction(self):
        found = {0.1: 0.654, 0.3: 0.653, 0.5: 0.647}
        self.assertAlmostEqual(pn.start_vg(found, 0.7), 0.641, places=12)
        self.assertAlmostEqual(pn.start_vg({0.1: 0.60, 0.3: 0.62}, 0.7), 0.66, places=12)

    def test_single_point_and_nothing(self):
        self.assertEqual(pn.start_vg({0.1: 0.654}, 0.3), 0.654)
        with self.assertRaises(waveform.MeasureError):
            pn.start_vg({}, 0.3)


class FakePairs:
    """Pairs of a linear plant, A = gain (vg - threshold), with the frequency
    and coefficient of each vtune given as functions, in MHz and MHz/V."""

    def __init__(self, frequency, coefficient, gain=2.5, threshold=lambda vtune: 0.4):
        self.frequency, self.coefficient = frequency, coefficient
        self.gain, self.threshold = gain, threshold
        self.calls = []

    def __call__(self, corner, code, vtune, vg, target, attempt=0):
        self.calls.append((vtune, vg))
        runs = []
        for sign in (-1, 1):
            amplitude = self.gain * (vg + sign * pn.AMFM_STEP - self.threshold(vtune))
            frequency = self.frequency(vtune) + self.coefficient(vtune) * (amplitude - 0.5)
            runs.append((frequency * MHZ, amplitude))
        return pn.pair_figures(*runs, target)


class Sweep(unittest.TestCase):

    def setUp(self):
        self.amfm_pair = pn.amfm_pair

    def tearDown(self):
        pn.amfm_pair = self.amfm_pair

    def test_point_near_the_target_is_kept(self):
        pn.amfm_pair = fake = FakePairs(lambda vtune: 2440.0, lambda vtune: 100.0)
        found = pn.amfm_point(None, 4, 0.6, 0.6, 0.5)
        self.assertEqual(len(fake.calls), 1)
        self.assertAlmostEqual(found["amplitude"], 0.5, places=12)
        self.assertAlmostEqual(found["vg"], 0.6, places=12)

    def test_miss_is_repeated_on_the_measured_slope(self):
        pn.amfm_pair = fake = FakePairs(lambda vtune: 2440.0, lambda vtune: 100.0)
        found = pn.amfm_point(None, 4, 0.6, 0.66, 0.5)
        self.assertEqual(len(fake.calls), 2)
        self.assertAlmostEqual(fake.calls[-1][1], 0.6, places=9)
        self.assertAlmostEqual(found["amplitude"], 0.5, places=9)
        found = pn.amfm_point(None, 4, 0.6, 0.54, 0.5)
        self.assertAlmostEqual(fake.calls[-1][1], 0.6, places=9)

    def test_amplitude_that_never_reaches_the_target_fails(self):
        # the amplitude follows vg only across each pair, not from pair to pair
        pn.amfm_pair = fake = FakePairs(lambda vtune: 2440.0, lambda vtune: 100.0)
        fake.threshold = lambda vtune: fake.calls[-1][1] - 0.24
        with self.assertRaises(waveform.MeasureError):
            pn.amfm_point(None, 4, 0.6, 0.6, 0.5)
        self.assertEqual(len(fake.calls), pn.AMFM_TRIES)

    def test_sweep_refines_around_the_largest_coefficient_in_the_band(self):
        # band from 0.5 V to 0.9175 V; the coefficient peaks at 0.78 V and
        # is larger in magnitude, but negative, at 0.1 V below the band
        pn.amfm_pair = fake = FakePairs(lambda vtune: 2300 + 200 * vtune,
                                        lambda vtune: 130 - 1000 * (vtune - 0.78) ** 2,
                                        threshold=lambda vtune: 0.35 + 0.1 * vtune)
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            points = pn.amfm_sweep(None, 4, 0.6, 0.5)
        self.assertEqual(list(points), list(pn.SWEEP) + [0.6, 0.8])
        self.assertIn("amfm_vt0800_mhz_per_v = 129.60", printed.getvalue())
        self.assertIn("f_vt0800_mhz = 2460.000", printed.getvalue())
        low, high, vtune, value = pn.worst(points)
        self.assertAlmostEqual(low, 0.5, places=6)
        self.assertAlmostEqual(high, 0.9175, places=6)
        self.assertAlmostEqual(vtune, 0.8, places=9)
        self.assertAlmostEqual(value / MHZ, 129.6, places=6)
        # the first two points start off the target, the rest on the line
        # through their neighbours' aimed vg
        self.assertEqual(len(fake.calls), len(points) + 2)


# ------------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------------

class BandEdges(unittest.TestCase):

    def test_straight_line(self):
        # 2300 MHz + 200 MHz/V
        vtunes = numpy.array(pn.SWEEP)
        low, high = pn.band_edges(vtunes, (2300 + 200 * vtunes) * MHZ)
        self.assertAlmostEqual(low, 0.5, places=9)
        self.assertAlmostEqual(high, 0.9175, places=9)

    def test_interpolates_between_neighbours_only(self):
        vtunes = (0.1, 0.3, 0.5, 0.7, 0.9, 1.1)
        frequencies = numpy.array([2350, 2360, 2380, 2420, 2480, 2490]) * MHZ
        low, high = pn.band_edges(vtunes, frequencies)
        self.assertAlmostEqual(low, 0.6, places=9)
        self.assertAlmostEqual(high, 0.9 + 0.2 * 3.5 / 10, places=9)

    def test_no_crossing_within_the_sweep_fails(self):
        vtunes = numpy.array(pn.SWEEP)
        for frequencies in ((2410 + 100 * vtunes) * MHZ, (2300 + 100 * vtunes) * MHZ):
            with self.assertRaises(waveform.MeasureError):
                pn.band_edges(vtunes, frequencies)

    def test_frequency_that_does_not_rise_fails(self):
        vtunes = (0.1, 0.3, 0.5, 0.7, 0.9, 1.1)
        for frequencies in ([2350, 2380, 2370, 2420, 2480, 2490], [2350, 2380, 2380, 2420, 2480, 2490],
                            [2490, 2480, 2420, 2380, 2360, 2350]):
            with self.assertRaises(waveform.MeasureError):
                pn.band_edges(vtunes, numpy.array(frequencies) * MHZ)

    def test_garbled_curve_fails(self):
        cases = [((0.1, 0.3), (2300 * MHZ, 2400 * MHZ, 2500 * MHZ)), ((0.3, 0.1, 0.5), (2300, 2400, 2500)),
                 ((0.1,), (2400 * MHZ,)), ((0.1, 0.3, 0.5), (2300 * MHZ, numpy.nan, 2500 * MHZ))]
        for vtunes, frequencies in cases:
            with self.assertRaises(waveform.MeasureError):
                pn.band_edges(vtunes, frequencies)


class InBand(unittest.TestCase):

    def test_edges_are_interpolated(self):
        points, values = pn.in_band((0.1, 0.3, 0.5, 0.7), (10.0, 30.0, -10.0, 50.0), 0.2, 0.6)
        self.assertTrue(numpy.allclose(points, [0.2, 0.3, 0.5, 0.6]))
        self.assertTrue(numpy.allclose(values, [20.0, 30.0, -10.0, 20.0]))

    def test_band_outside_the_sweep_fails(self):
        for low, high in ((0.05, 0.6), (0.2, 0.8), (0.6, 0.2)):
            with self.assertRaises(waveform.MeasureError):
                pn.in_band((0.1, 0.3, 0.5, 0.7), (10.0, 30.0, -10.0, 50.0), low, high)


class Largest(unittest.TestCase):

    def test_either_order_keeps_the_sign(self):
        self.assertEqual(pn.largest((0.3, 0.5), (20e6, -35e6)), (0.5, -35e6))
        self.assertEqual(pn.largest((0.3, 0.5), (-35e6, 20e6)), (0.3, -35e6))
        self.assertEqual(pn.largest((0.3, 0.5), (35e6, -20e6)), (0.3, 35e6))

    def test_nothing_to_choose_from_fails(self):
        with self.assertRaises(waveform.MeasureError):
            pn.largest((), ())


class Worst(unittest.TestCase):

    def test_peak_outside_the_band_is_left_out(self):
        # band from 0.5 V to 0.9175 V; the 300 MHz/V at 0.3 V lies below it
        frequencies = 2300 + 200 * numpy.array(pn.SWEEP)
        low, high, vtune, value = pn.worst(table(frequencies, [10, 300, 40, 120, -60, -5]))
        self.assertAlmostEqual(low, 0.5, places=9)
        self.assertAlmostEqual(high, 0.9175, places=9)
        self.assertAlmostEqual(vtune, 0.7, places=9)
        self.assertAlmostEqual(value / MHZ, 120.0, places=6)

    def test_negative_peak_in_either_order(self):
        frequencies = 2300 + 200 * numpy.array(pn.SWEEP)
        found = pn.worst(table(frequencies, [10, 300, 40, 60, -120, -5]))
        self.assertAlmostEqual(found[2], 0.9, places=9)
        self.assertAlmostEqual(found[3] / MHZ, -120.0, places=6)
        found = pn.worst(table(frequencies, [10, 300, 40, 120, -60, -5]))
        self.assertAlmostEqual(found[3] / MHZ, 120.0, places=6)

    def test_peak_between_edge_and_outer_point_is_read_at_the_edge(self):
        # the coefficient grows past the high edge, so the edge value, 0.9 V +
        # 0.0175 V of a 200 MHz/V climb from -60 MHz/V, is the largest inside
        frequencies = 2300 + 200 * numpy.array(pn.SWEEP)
        _, high, vtune, value = pn.worst(table(frequencies, [10, 30, 40, 50, -60, -80]))
        self.assertAlmostEqual(vtune, high, places=12)
        self.assertAlmostEqual(value / MHZ, -60 - 20 * 0.0175 / 0.2, places=6)

    def test_points_given_out_of_order(self):
        frequencies = 2300 + 200 * numpy.array(pn.SWEEP)
        points = table(frequencies, [10, 300, 40, 120, -60, -5])
        backwards = {vtune: points[vtune] for vtune in sorted(points, reverse=True)}
        self.assertEqual(pn.worst(backwards), pn.worst(points))

    def test_band_beyond_the_sweep_fails(self):
        frequencies = 2420 + 50 * numpy.array(pn.SWEEP)
        with self.assertRaises(waveform.MeasureError):
            pn.worst(table(frequencies, [10, 30, 40, 50, -60, -80]))


class Refinement(unittest.TestCase):

    def test_both_sides_of_a_grid_point(self):
        self.assertEqual(pn.refinement(pn.SWEEP, 0.7), [0.6, 0.8])

    def test_both_sides_of_an_edge(self):
        self.assertEqual(pn.refinement(pn.SWEEP, 0.9175), [0.818, 1.018])

    def test_span_and_measured_points_are_kept_out(self):
        self.assertEqual(pn.refinement(pn.SWEEP, 0.1), [0.2])
        self.assertEqual(pn.refinement(pn.SWEEP, 1.1), [1.0])
        self.assertEqual(pn.refinement(pn.SWEEP, 0.8), [])


class Kvco(unittest.TestCase):

    def test_steepest_in_either_order(self):
        rising = {0.1: 2300e6, 0.6: 2400e6, 1.1: 2450e6}
        falling = {0.1: 2300e6, 0.6: 2350e6, 1.1: 2450e6}
        self.assertAlmostEqual(pn.kvco(rising)[0] / MHZ, 200.0)
        self.assertAlmostEqual(pn.kvco(falling)[0] / MHZ, 200.0)

    def test_points_out_of_order(self):
        self.assertAlmostEqual(pn.kvco({1.1: 2450e6, 0.1: 2300e6, 0.6: 2400e6})[0] / MHZ, 200.0)

    def test_falling_curve_or_single_point_fails(self):
        for tuned in ({0.1: 2400e6, 0.6: 2390e6, 1.1: 2450e6}, {0.6: 2400e6}):
            with self.assertRaises(waveform.MeasureError):
                pn.kvco(tuned)


if __name__ == "__main__":
    unittest.main()


# ------------------------------------------------------------------------------
# Tail-node currents
# ------------------------------------------------------------------------------

CORE = {"xmt": ("mos", "tail", "vss"), "xmr": ("mos", "nref", "vss"), "xm1": ("mos", "lp", "tail"),
        "xrz1": ("passive", "vc", "nz1")}
PHASES = 16


def slow_table(devices):
    """Slow noise of the given {device: 1/f PSD at the two offsets}, alike at every phase."""
    return [{device: (numpy.zeros(2), numpy.array(psd, dtype=float)) for device, psd in devices.items()}
            for _ in range(PHASES)]


class TailRoutes(unittest.TestCase):

    def setUp(self):
        theta = numpy.arange(PHASES) * 2 * numpy.pi / PHASES
        # a tail ISF with a DC part of 2e10 rad/C
        self.gammas = {"tail": 2e10 + 5e10 * numpy.cos(theta), "lp": numpy.zeros(PHASES)}
        self.white = [{} for _ in range(PHASES)]

    def test_mirror_and_reference_give_the_same_term(self):
        psd = [4e-22, 4e-23]
        mirror = pn.isf_terms(self.white, slow_table({"n.xdut.xcore.xmt.nsg13_lv_nmos": psd}), self.gammas, CORE)
        branch = pn.isf_terms(self.white, slow_table({"n.xdut.xcore.xmr.nsg13_lv_nmos": psd}), self.gammas, CORE)
        numpy.testing.assert_allclose(mirror[1]["tail"], branch[2][1], rtol=1e-12)
        # (2e10 x 2e-11)^2 / (2 (2 pi 1e5)^2) at the first offset
        self.assertAlmostEqual(branch[2][1][0] / (0.16 / (2 * (2 * numpy.pi * 1e5) ** 2)), 1.0, places=9)

    def test_reference_scales_with_its_current(self):
        once = pn.isf_terms(self.white, slow_table({"n.xdut.xcore.xmr.nsg13_lv_nmos": [4e-22, 4e-23]}),
                            self.gammas, CORE)[2][1]
        twice = pn.isf_terms(self.white, slow_table({"n.xdut.xcore.xmr.nsg13_lv_nmos": [16e-22, 16e-23]}),
                             self.gammas, CORE)[2][1]
        numpy.testing.assert_allclose(twice / once, 4.0, rtol=1e-12)

    def test_loop_filter_is_kept_out(self):
        self.assertEqual(pn.group("n.xdut.xcore.xrz1.nr1", CORE), "loop")
        found = pn.isf_terms(self.white, slow_table({"n.xdut.xcore.xrz1.nr1": [4e-22, 4e-23]}), self.gammas, CORE)
        self.assertEqual(float(numpy.sum(found[2][1])), 0.0)

    def test_device_missing_at_a_phase_fails(self):
        slow = slow_table({"n.xdut.xcore.xmr.nsg13_lv_nmos": [4e-22, 4e-23]})
        del slow[3]["n.xdut.xcore.xmr.nsg13_lv_nmos"]
        with self.assertRaises(pn.phase_noise.NoiseError):
            pn.isf_terms(self.white, slow, self.gammas, CORE)


class PhaseParts(unittest.TestCase):

    def test_amplitude_part_is_taken_off(self):
        gammas = {name: numpy.full(PHASES, 3e10) for name in ("lp", "ln", "tail", "gp", "gn")}
        areas = {"tank": numpy.full(PHASES, 1e-3), "tail": numpy.zeros(PHASES), "gate": numpy.zeros(PHASES)}
        # 2 pi x 1e6 Hz/V x 1e-3 V s/C
        found = pn.phase_parts(gammas, areas, 1e6)
        numpy.testing.assert_allclose(found["lp"], 3e10 - 2 * numpy.pi * 1e3)
        numpy.testing.assert_allclose(found["tail"], 3e10)

    def test_sign_of_the_coefficient(self):
        gammas = {name: numpy.zeros(PHASES) for name in ("lp", "ln", "tail", "gp", "gn")}
        areas = {"tank": numpy.zeros(PHASES), "tail": numpy.full(PHASES, 1e-3), "gate": numpy.zeros(PHASES)}
        self.assertGreater(pn.phase_parts(gammas, areas, -1e6)["tail"][0], 0)
        self.assertLess(pn.phase_parts(gammas, areas, 1e6)["tail"][0], 0)


# ------------------------------------------------------------------------------
# Varactor bias network and curve
# ------------------------------------------------------------------------------

class TapSensitivities(unittest.TestCase):

    def test_known_slope(self):
        # C = 1 / (w^2 L) = 2.2 pF at 2.4 GHz and 2 nH; -1 pF/V a side moves C by -0.5 pF/V
        frequency, inductance = 2.4e9, 2e-9
        differential = 1 / ((2 * numpy.pi * frequency) ** 2 * inductance)
        found = pn.tap_sensitivities([-1e-12, 0.0], frequency, inductance)
        self.assertAlmostEqual(found[0] / (frequency / (2 * differential) * 0.5e-12), 1.0, places=9)
        self.assertEqual(found[1], 0.0)

    def test_garbled_input_fails(self):
        with self.assertRaises(pn.phase_noise.NoiseError):
            pn.tap_sensitivities([float("nan")], 2.4e9, 2e-9)
        with self.assertRaises(pn.phase_noise.NoiseError):
            pn.tap_sensitivities([-1e-12], 2.4e9, 0.0)


class PowerLaw(unittest.TestCase):

    def test_one_over_f_cubed(self):
        self.assertAlmostEqual(pn.power_law([1e-9, 1e-12], (1e5, 1e6), 1e7) / 1e-15, 1.0, places=9)
        self.assertAlmostEqual(pn.power_law([1e-9, 1e-12], (1e5, 1e6), 1e4) / 1e-6, 1.0, places=9)

    def test_negative_part_fails(self):
        with self.assertRaises(pn.phase_noise.NoiseError):
            pn.power_law([-1e-9, 1e-12], (1e5, 1e6), 1e7)


class RfLoss(unittest.TestCase):

    def test_scales_with_temperature_and_isf(self):
        gammas = {"lp": numpy.full(PHASES, 1e10), "ln": numpy.full(PHASES, 1e10)}
        cold = pn.rf_tank_term(gammas, -73.15, 1e6)
        warm = pn.rf_tank_term(gammas, 126.85, 1e6)
        self.assertAlmostEqual(warm / cold, 2.0, places=9)
        # two nodes of 4kT G each, weighted by 1e20 (rad/C)^2
        current = 4 * pn.BOLTZMANN * 200.0 * pn.RF_LOSS
        self.assertAlmostEqual(cold / (2 * 1e20 * current / (2 * (2 * numpy.pi * 1e6) ** 2)), 1.0, places=9)
