# ------------------------------------------------------------------------------
# test_startup.py    Tests of the startup peak, dip and oxide figures
# ------------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import bench, waveform  # noqa: E402

F0 = 2.44e9
VDD = 1.2


def sampled(stop, points_per_cycle=16, seed=5):
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, int(stop * F0 * points_per_cycle)) / (F0 * points_per_cycle)
    return numpy.concatenate([[0.0], numpy.cumsum(steps)])


def startup_run(corners, positive=0.5, stop=3e-6, lowest=0.1):
    """A startup run whose envelope goes straight between (time, V) corners
    and holds the last one; lp carries the share 'positive' of the swing. The
    varactor taps sit 0.24 V apart from lowest up."""
    time = sampled(stop)
    moments, levels = zip(*corners)
    envelope = numpy.interp(time, moments, levels)
    tank = envelope * numpy.sin(2 * numpy.pi * F0 * time)
    run = {"time": time, "tank": tank, "en": numpy.where(time > 50e-9, VDD, 0.0),
           "lp": VDD + positive * tank, "ln": VDD - (1 - positive) * tank}
    for index, name in enumerate(bench.TAPS):
        run[name] = numpy.full_like(time, lowest + 0.24 * index)
    return run


# 600 mV peak at 120 ns, down to 300 mV at 200 ns, settled at 500 mV
OVERSHOOT = [(0, 1e-4), (100e-9, 1e-3), (120e-9, 0.6), (200e-9, 0.3), (400e-9, 0.5)]


# ------------------------------------------------------------------------------
# Figures of known envelopes
# ------------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_overshoot_and_dip(self):
        figures = bench.startup(startup_run(OVERSHOOT))
        self.assertAlmostEqual(figures["final_mv"], 500, delta=2)
        self.assertAlmostEqual(figures["peak_mv"], 600, delta=3)
        self.assertAlmostEqual(figures["dip_pct"], 60, delta=0.7)
        # 1.2 V + 300 mV, against a gate at 0.1 V
        self.assertAlmostEqual(figures["oxide_v"], 1.4, delta=0.003)

    def test_collapse_after_the_prebias(self):
        corners = [(0, 1e-4), (100e-9, 1e-3), (120e-9, 0.45), (140e-9, 0.13), (600e-9, 0.5)]
        figures = bench.startup(startup_run(corners))
        self.assertAlmostEqual(figures["dip_pct"], 26, delta=0.7)
        self.assertAlmostEqual(figures["peak_mv"], 500, delta=3)

    def test_monotonic_start_has_no_dip(self):
        corners = [(0, 1e-4), (100e-9, 1e-3), (150e-9, 0.4), (400e-9, 0.5)]
        figures = bench.startup(startup_run(corners))
        self.assertAlmostEqual(figures["dip_pct"], 100, delta=0.7)
        self.assertAlmostEqual(figures["peak_mv"], 500, delta=3)

    def test_oxide_takes_the_higher_node_either_way(self):
        higher = bench.startup(startup_run(OVERSHOOT, positive=0.6))
        lower = bench.startup(startup_run(OVERSHOOT, positive=0.4))
        # the higher node swings by 0.6 of 600 mV
        self.assertAlmostEqual(higher["oxide_v"], 1.2 + 0.36 - 0.1, delta=0.003)
        self.assertAlmostEqual(lower["oxide_v"], higher["oxide_v"], delta=0.003)

    def test_oxide_takes_the_lowest_tap_at_the_moment(self):
        run = startup_run(OVERSHOOT, lowest=0.3)
        # the lowest tap dips to 0.05 V only before the peak, while the tank is small
        run["t3"] = numpy.where(run["time"] < 100e-9, 0.05, run["t3"])
        self.assertAlmostEqual(bench.startup(run)["oxide_v"], 1.2 + 0.3 - 0.3, delta=0.003)

    def test_floor_below_the_taps_counts(self):
        run = startup_run(OVERSHOOT, lowest=0.3)
        self.assertAlmostEqual(bench.startup(run, floor=0.02)["oxide_v"], 1.2 + 0.3 - 0.02, delta=0.003)
        self.assertAlmostEqual(bench.startup(run, floor=0.5)["oxide_v"], 1.2 + 0.3 - 0.3, delta=0.003)

    def test_garbled_floor_fails(self):
        with self.assertRaises(waveform.MeasureError):
            bench.startup(startup_run(OVERSHOOT), floor=float("nan"))

    def test_missing_tap_fails(self):
        run = startup_run(OVERSHOOT)
        del run["t2"]
        with self.assertRaises(waveform.MeasureError):
            bench.startup(run)


    def test_power_over_the_last_200_ns(self):
        run = startup_run(OVERSHOOT)
        run["psup"] = numpy.where(run["time"] > run["time"][-1] - 200e-9, 5e-3, 9e-3)
        self.assertAlmostEqual(bench.startup(run)["power_mw"], 5.0, delta=0.05)
        self.assertNotIn("power_mw", bench.startup(startup_run(OVERSHOOT)))


class Dip(unittest.TestCase):

    def test_lowest_after_the_first_maximum(self):
        self.assertEqual(waveform.first_dip([0.01, 0.2, 0.6, 0.55, 0.3, 0.4, 0.5, 0.5], 0.5), 0.3)

    def test_lowest_of_two_dips_in_either_order(self):
        self.assertEqual(waveform.first_dip([0.2, 0.6, 0.3, 0.5, 0.4, 0.5], 0.5), 0.3)
        self.assertEqual(waveform.first_dip([0.2, 0.6, 0.4, 0.5, 0.3, 0.5], 0.5), 0.3)

    def test_seed_noise_before_the_start_is_no_maximum(self):
        self.assertEqual(waveform.first_dip([1e-6, 3e-6, 1e-6, 0.2, 0.6, 0.45, 0.5], 0.5), 0.45)

    def test_envelope_short_of_a_quarter_fails(self):
        with self.assertRaises(waveform.MeasureError):
            waveform.first_dip([1e-6, 0.1, 0.12, 0.11], 0.5)

    def test_garbled_envelope_fails(self):
        with self.assertRaises(waveform.MeasureError):
            waveform.first_dip([0.2, numpy.nan, 0.5], 0.5)
        with self.assertRaises(waveform.MeasureError):
            waveform.first_dip([0.2, 0.6, 0.5], 0.0)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class Inputs(unittest.TestCase):

    def test_missing_tank_node_fails(self):
        for name in ("lp", "ln"):
            vectors = startup_run(OVERSHOOT)
            del vectors[name]
            with self.assertRaises(waveform.MeasureError):
                bench.startup(vectors)

    def test_garbled_tank_node_fails(self):
        vectors = startup_run(OVERSHOOT)
        vectors["ln"][1000] = numpy.inf
        with self.assertRaises(waveform.MeasureError):
            bench.startup(vectors)


if __name__ == "__main__":
    unittest.main()
