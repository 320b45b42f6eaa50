# ------------------------------------------------------------------------------
# test_waveform.py    Tests of the bench measures and the raw reader
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import bench, raw, waveform  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9


def sampled(stop, points_per_cycle=40, seed=3):
    """Uneven time steps, as a transient takes them."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, int(stop * F0 * points_per_cycle)) / (F0 * points_per_cycle)
    return numpy.concatenate([[0.0], numpy.cumsum(steps)])


def write_raw(path, vectors):
    names = list(vectors)
    rows = numpy.column_stack([vectors[name] for name in names]).astype("<f8")
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes())


def enveloped(time, envelope, phase=0.0):
    return envelope * numpy.sin(2 * numpy.pi * F0 * time + phase)


class Cycles(unittest.TestCase):

    def test_peak_of_known_sine(self):
        time = sampled(100e-9)
        tank = enveloped(time, 0.5)
        self.assertAlmostEqual(waveform.mean_peak(time, tank, 20e-9, 100e-9), 0.5, delta=0.002)

    def test_peak_is_half_the_peak_to_peak(self):
        time = sampled(50e-9)
        tank = 0.05 + enveloped(time, 0.25)
        self.assertAlmostEqual(waveform.mean_peak(time, tank, 0, 50e-9), 0.25, delta=0.002)

    def test_peak_of_coarse_samples(self):
        # ten uneven points a cycle, where a parabola through the top three
        # samples reads up to 1% low, depending on where they fall
        time = sampled(100e-9, 10)
        starts, _, peaks = waveform.cycle_peaks(time, enveloped(time, 0.5, 0.3))
        inside = starts > 5e-9
        self.assertAlmostEqual(peaks[inside].mean(), 0.5, delta=1e-4)
        self.assertLess(numpy.ptp(peaks[inside]), 2e-4)

    def test_coarse_peak_follows_the_envelope(self):
        time = sampled(100e-9, 12)
        small = waveform.mean_peak(time, enveloped(time, 0.25), 10e-9, 100e-9)
        large = waveform.mean_peak(time, enveloped(time, 0.5), 10e-9, 100e-9)
        self.assertAlmostEqual(large / small, 2.0, delta=0.005)

    def test_frequency(self):
        time = sampled(100e-9)
        self.assertAlmostEqual(waveform.frequency(time, enveloped(time, 0.5), 0, 100e-9) / F0, 1.0, delta=1e-4)

    def test_trapezoidal_frequency(self):
        # an ideal LC tank at 2.44 GHz, 10 ps steps: read 2435.24 MHz
        step = 10e-12
        read = 2 * numpy.arctan(numpy.pi * F0 * step) / (2 * numpy.pi * step)
        self.assertAlmostEqual(read / 1e6, 2435.24, delta=0.02)
        self.assertAlmostEqual(waveform.trapezoidal(read, step) / F0, 1.0, delta=1e-9)
        self.assertGreater(waveform.trapezoidal(read, 2 * step), F0 * 1.005)

    def test_trapezoidal_past_nyquist_fails(self):
        with self.assertRaises(waveform.MeasureError):
            waveform.trapezoidal(30e9, 20e-12)
        with self.assertRaises(waveform.MeasureError):
            waveform.trapezoidal(-F0, 10e-12)

    def test_uniform_step(self):
        time = numpy.concatenate([[0.0, 0.3e-12], numpy.arange(1, 2001) * 10e-12])
        self.assertAlmostEqual(waveform.uniform_step(time, 1e-9, 20e-9), 10e-12, delta=1e-18)
        with self.assertRaises(waveform.MeasureError):
            waveform.uniform_step(time, 0.0, 20e-9)
        with self.assertRaises(waveform.MeasureError):
            waveform.uniform_step(sampled(20e-9), 1e-9, 20e-9)
        with self.assertRaises(waveform.MeasureError):
            waveform.uniform_step(time, 30e-9, 40e-9)

    def test_second_harmonic(self):
        time = sampled(50e-9, 80)
        signal = 1.2 + 0.25 * numpy.sin(2 * numpy.pi * F0 * time) + 0.02 * numpy.cos(4 * numpy.pi * F0 * time)
        self.assertAlmostEqual(waveform.harmonic(time, signal, F0, 2, 10e-9, 50e-9), 0.02, delta=0.0005)
        self.assertAlmostEqual(waveform.harmonic(time, signal, F0, 1, 10e-9, 50e-9), 0.25, delta=0.002)


class Envelope(unittest.TestCase):

    def test_settle_of_exponential_start(self):
        time = sampled(1.5e-6, 30)
        start, tau = 100e-9, 150e-9
        envelope = numpy.where(time > start, 0.5 * (1 - numpy.exp(-(time - start) / tau)), 0.0) + 1e-4
        settle, final = waveform.settle_time(time, enveloped(time, envelope), start, 200e-9)
        self.assertAlmostEqual(final, 0.5, delta=0.002)
        self.assertAlmostEqual(settle, tau * numpy.log(10), delta=3e-9)

    def test_settle_counts_a_late_overshoot(self):
        time = sampled(1.5e-6, 30)
        envelope = numpy.where(time > 100e-9, 0.5, 0.0) + numpy.where((time > 700e-9) & (time < 720e-9), 0.1, 0.0)
        settle, _ = waveform.settle_time(time, enveloped(time, envelope) + 1e-5 * numpy.sin(1e7 * time), 0.0, 200e-9)
        self.assertAlmostEqual(settle, 720e-9, delta=2e-9)

    def test_startup_reports_a_late_drift(self):
        time = sampled(4e-6, 16)
        settled = numpy.where(time > 100e-9, 0.5, 1e-3)
        drifting = settled * (1 + 0.05 * (time - 1e-6) / 1e-6 * (time > 1e-6))
        en = numpy.where(time > 50e-9, 1.2, 0.0)

        def run(envelope):
            tank = enveloped(time, envelope)
            vectors = {"time": time, "tank": tank, "en": en, "lp": 1.2 + tank / 2, "ln": 1.2 - tank / 2}
            vectors.update({name: numpy.full_like(time, 0.1) for name in bench.TAPS})
            return bench.startup(vectors)

        flat, rising, falling = run(settled), run(drifting), run(2 * settled - drifting)
        self.assertLess(abs(flat["final_drift_pct"]), 0.2)
        # windows centred 3.9 and 1.9 us: (1.145 - 1.045) / 1.145
        self.assertAlmostEqual(rising["final_drift_pct"], 100 * 0.1 / 1.145, delta=0.1)
        self.assertAlmostEqual(falling["final_drift_pct"], -100 * 0.1 / 0.855, delta=0.1)

    def test_envelope_outside_at_the_end_fails(self):
        time = sampled(1e-6, 30)
        envelope = numpy.where(time > 100e-9, 0.5, 1e-3) + numpy.where(time > time[-1] - 3e-9, 0.2, 0.0)
        with self.assertRaises(waveform.MeasureError):
            waveform.settle_time(time, enveloped(time, envelope), 0.0, 200e-9)


def step_envelope(time, up, down, base, overshoot_up, overshoot_down, tau=200e-9):
    """Envelope of a second-order response to a +10% step at 'up' and back at 'down'."""

    def response(t, overshoot):
        t = numpy.maximum(t, 0.0)
        damping = -numpy.log(overshoot) / numpy.sqrt(numpy.pi ** 2 + numpy.log(overshoot) ** 2)
        natural = 1 / tau
        ringing = natural * numpy.sqrt(1 - damping ** 2)
        decay = numpy.exp(-damping * natural * t)
        shape = 1 - decay * (numpy.cos(ringing * t) + damping / numpy.sqrt(1 - damping ** 2) * numpy.sin(ringing * t))
        return shape

    step = 0.1 * base
    return base + step * response(time - up, overshoot_up) - step * response(time - down, overshoot_down)


def one_step(time, moment, base, ratio, envelope):
    """Vectors of one step run: vref steps by ratio at moment."""
    vref = numpy.where(time > moment, ratio * 0.25, 0.25)
    return {"time": time, "tank": enveloped(time, envelope), "vref": vref}


def second_order_runs(overshoot_up, overshoot_down, moment=1e-6, stop=4e-6):
    time = sampled(stop, 24)
    rising = step_envelope(time, moment, 1.0, 0.5, overshoot_up, 0.5)
    falling = 0.55 - (step_envelope(time, moment, 1.0, 0.5, overshoot_down, 0.5) - 0.5)
    return one_step(time, moment, 0.5, 1.1, rising), one_step(time, moment, 0.55, 1 / 1.1, falling)


class Step(unittest.TestCase):

    def test_overshoot_up_worse(self):
        figures = bench.steps(*second_order_runs(0.12, 0.04))
        self.assertAlmostEqual(figures["overshoot_up_pct"], 12, delta=0.5)
        self.assertAlmostEqual(figures["overshoot_down_pct"], 4, delta=0.5)
        self.assertAlmostEqual(figures["overshoot_pct"], 12, delta=0.5)

    def test_overshoot_down_worse(self):
        figures = bench.steps(*second_order_runs(0.04, 0.12))
        self.assertAlmostEqual(figures["overshoot_pct"], 12, delta=0.5)

    def test_levels_and_drift(self):
        figures = bench.steps(*second_order_runs(0.05, 0.05))
        self.assertAlmostEqual(figures["amp_before_mv"], 500, delta=1)
        self.assertAlmostEqual(figures["amp_high_mv"], 550, delta=1)
        self.assertLess(figures["drift_up_pct"], 0.5)
        self.assertLess(figures["ripple_pct"], 0.5)

    def test_ripple_of_known_modulation(self):
        rising, falling = second_order_runs(0.05, 0.05)
        time = rising["time"]
        rising["tank"] = rising["tank"] * (1 + 0.01 * numpy.sin(2 * numpy.pi * 20e6 * time))
        self.assertAlmostEqual(bench.steps(rising, falling)["ripple_pct"], 2.0, delta=0.2)

    def test_flat_envelope_fails(self):
        rising, falling = second_order_runs(0.05, 0.05)
        rising["tank"] = enveloped(rising["time"], 0.5)
        with self.assertRaises(waveform.MeasureError):
            bench.steps(rising, falling)

    def test_runs_swapped_fail(self):
        rising, falling = second_order_runs(0.05, 0.05)
        with self.assertRaises(waveform.MeasureError):
            bench.steps(falling, rising)

    def test_missing_vref_fails(self):
        rising, falling = second_order_runs(0.05, 0.05)
        del falling["vref"]
        with self.assertRaises(waveform.MeasureError):
            bench.steps(rising, falling)


def first_order_runs(tau_up, tau_down, moment=1e-6, stop=5e-6):
    time = sampled(stop, 24)
    rise = numpy.where(time > moment, 1 - numpy.exp(-(time - moment) / tau_up), 0.0)
    fall = numpy.where(time > moment, 1 - numpy.exp(-(time - moment) / tau_down), 0.0)
    return (one_step(time, moment, 0.5, 1.1, 0.5 + 0.05 * rise),
            one_step(time, moment, 0.55, 1 / 1.1, 0.55 - 0.05 * fall))


class TimeConstant(unittest.TestCase):

    def test_known_time_constants(self):
        figures = bench.steps(*first_order_runs(0.6e-6, 0.3e-6))
        self.assertAlmostEqual(figures["tau_up_ns"], 600, delta=15)
        self.assertAlmostEqual(figures["tau_down_ns"], 300, delta=15)

    def test_windows_take_the_slower_step_either_way(self):
        self.assertAlmostEqual(bench.steps(*first_order_runs(0.8e-6, 0.4e-6))["windows_tau"], 4e-6 / 0.8e-6, delta=0.15)
        self.assertAlmostEqual(bench.steps(*first_order_runs(0.4e-6, 0.8e-6))["windows_tau"], 4e-6 / 0.8e-6, delta=0.15)

    def test_short_window_shows_as_drift_at_the_end(self):
        settled = bench.steps(*first_order_runs(0.3e-6, 0.3e-6))
        cut = bench.steps(*first_order_runs(0.3e-6, 1.5e-6))
        self.assertLess(settled["drift_end_pct"], 1)
        self.assertGreater(cut["drift_end_pct"], 1.5)

    def test_time_mean_of_uneven_steps(self):
        time = sampled(100e-9)
        ramp = 2.0 * time / 100e-9
        self.assertAlmostEqual(waveform.time_mean(time, ramp, 20e-9, 60e-9), 0.8, delta=1e-6)
        self.assertAlmostEqual(waveform.time_mean(time, -ramp, 20e-9, 60e-9), -0.8, delta=1e-6)

    def test_time_mean_outside_the_run_fails(self):
        time = sampled(100e-9)
        with self.assertRaises(waveform.MeasureError):
            waveform.time_mean(time, time, 50e-9, 150e-9)


class Inputs(unittest.TestCase):

    def test_no_oscillation_fails(self):
        time = sampled(50e-9)
        with self.assertRaises(waveform.MeasureError):
            waveform.mean_peak(time, 1e-3 + 0 * time, 0, 50e-9)

    def test_not_finite_fails(self):
        time = sampled(50e-9)
        tank = enveloped(time, 0.5)
        tank[100] = numpy.nan
        with self.assertRaises(waveform.MeasureError):
            waveform.mean_peak(time, tank, 0, 50e-9)

    def test_window_outside_run_fails(self):
        time = sampled(50e-9)
        with self.assertRaises(waveform.MeasureError):
            waveform.mean_peak(time, enveloped(time, 0.5), 60e-9, 100e-9)


class Files(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_amp_figures_from_file(self):
        time = sampled(200e-9)
        vectors = {"time": time, "tank": enveloped(time, 0.5), "lo": enveloped(time, 0.45, 1.0),
                   "en": numpy.where(time > 10e-9, 1.2, 0.0)}
        write_raw(self.folder / bench.WAVES, vectors)
        figures = bench.amp(bench.load(self.folder))
        self.assertAlmostEqual(figures["amp_mv"], 500, delta=2)
        self.assertAlmostEqual(figures["lo_mv"], 450, delta=2)
        self.assertAlmostEqual(figures["f_mhz"], 2440, delta=0.5)

    def test_truncated_file_fails(self):
        time = sampled(20e-9)
        write_raw(self.folder / bench.WAVES, {"time": time, "tank": enveloped(time, 0.5), "en": time})
        data = (self.folder / bench.WAVES).read_bytes()
        (self.folder / bench.WAVES).write_bytes(data[:-100])
        with self.assertRaises(raw.RawError):
            bench.load(self.folder)

    def test_missing_vector_fails(self):
        time = sampled(20e-9)
        write_raw(self.folder / bench.WAVES, {"time": time, "lo": enveloped(time, 0.5)})
        with self.assertRaises(waveform.MeasureError):
            bench.load(self.folder)

    def test_missing_file_fails(self):
        with self.assertRaises(waveform.MeasureError):
            bench.load(self.folder)

    def test_command_exits_nonzero_without_waves(self):
        done = subprocess.run([sys.executable, "-m", "wigtone.bench", "amp"], capture_output=True, text=True,
                              env=os.environ | {"SIGNOFF_DIR": str(self.folder),
                                                "PYTHONPATH": str(Path(__file__).resolve().parents[1] / "model")})
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("amp_mv", done.stdout)

    @unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
    def test_ngspice_raw_file(self):
        subprocess.run(["ngspice", "-b", str(CASES / "raw_sine.sp")], cwd=self.folder, capture_output=True, check=True)
        vectors = raw.read(self.folder / "wave.raw")
        self.assertEqual(sorted(vectors), ["en", "tank", "time"])
        self.assertAlmostEqual(waveform.mean_peak(vectors["time"], vectors["tank"], 2e-9, 10e-9), 0.3, delta=0.003)
        self.assertAlmostEqual(bench.enable_time(vectors), 1.05e-9, delta=0.02e-9)


if __name__ == "__main__":
    unittest.main()


def staircase(gain=2.0, threshold=0.7, lag=0.0, dip=None):
    """A vg staircase of 0.65 to 1.05 V and back with an amplitude of gain (vg - threshold).

    lag shifts the falling curve's threshold, as hysteresis would, and dip
    lowers one rising step, as a fold would.
    """
    dwell, levels = 50e-9, [0.65 + 0.02 * k for k in range(21)] + [0.65 + 0.02 * k for k in range(19, -1, -1)]
    time = sampled(dwell * len(levels), 16)
    index = numpy.minimum((time // dwell).astype(int), len(levels) - 1)
    vg = numpy.array(levels)[index]
    falling = index > 20
    amplitude = gain * numpy.clip(vg - threshold + numpy.where(falling, lag, 0.0), 0, None)
    if dip is not None:
        amplitude = numpy.where(index == dip, amplitude - 0.1, amplitude)
    tank = enveloped(time, amplitude + 1e-4)
    return {"time": time, "tank": tank, "vg": vg, "en": numpy.ones_like(time)}


class OpenLoop(unittest.TestCase):

    def test_gain_and_bias_of_known_curve(self):
        figures = bench.core(staircase(gain=2.0, threshold=0.7))
        self.assertAlmostEqual(figures["core_gain_vv"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["core_vg500_mv"], 950, delta=3)
        self.assertLess(figures["core_hysteresis_mv"], 3)
        self.assertEqual(figures["core_monotonic"], 1.0)

    def test_hysteresis_either_way(self):
        higher = bench.core(staircase(lag=0.02))
        lower = bench.core(staircase(lag=-0.02))
        self.assertAlmostEqual(higher["core_hysteresis_mv"], 40, delta=3)
        self.assertAlmostEqual(lower["core_hysteresis_mv"], 40, delta=3)

    def test_split_first_level_counts_once(self):
        vectors = staircase(gain=2.0, threshold=0.7)
        glitch = (vectors["time"] > 24e-9) & (vectors["time"] < 26e-9)
        vectors["vg"] = numpy.where(glitch, vectors["vg"] + 0.03, vectors["vg"])
        figures = bench.core(vectors)
        self.assertAlmostEqual(figures["core_gain_vv"], 2.0, delta=0.05)
        self.assertEqual(figures["core_monotonic"], 1.0)

    def test_level_pulled_up_before_the_staircase_is_dropped(self):
        vectors = staircase(gain=2.0, threshold=0.7)
        early = vectors["time"] < 20e-9
        vectors["vg"] = numpy.where(early, vectors["vg"] + 0.033, vectors["vg"])
        figures = bench.core(vectors)
        self.assertAlmostEqual(figures["core_gain_vv"], 2.0, delta=0.05)
        self.assertEqual(figures["core_monotonic"], 1.0)

    def test_hard_start_below_the_band_is_not_hysteresis(self):
        vectors = staircase(gain=2.0, threshold=0.7)
        time, vg = vectors["time"], vectors["vg"]
        rising = time < 21 * 50e-9
        # the rising curve stays at rest until the amplitude would reach 0.3 V
        amplitude = 2.0 * numpy.clip(vg - 0.7, 0, None)
        amplitude = numpy.where(rising & (amplitude < 0.3), 0.0, amplitude)
        vectors["tank"] = enveloped(time, amplitude + 1e-4)
        figures = bench.core(vectors)
        self.assertLess(figures["core_hysteresis_mv"], 3)

    def test_start_from_rest_across_the_target_leaves_the_gain(self):
        vectors = staircase(gain=2.0, threshold=0.7)
        time, vg = vectors["time"], vectors["vg"]
        rising = time < 21 * 50e-9
        # the rising curve stays at rest until the amplitude would reach 0.55 V,
        # so two rising steps straddle 0.5 V from 0 to 0.56 V
        amplitude = 2.0 * numpy.clip(vg - 0.7, 0, None)
        amplitude = numpy.where(rising & (amplitude < 0.55), 0.0, amplitude)
        vectors["tank"] = enveloped(time, amplitude + 1e-4)
        figures = bench.core(vectors)
        self.assertAlmostEqual(figures["core_gain_vv"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["core_vg500_mv"], 950, delta=3)

    def test_gain_of_the_falling_curve_either_way(self):
        steeper = bench.core(staircase(gain=4.0, threshold=0.8))
        flatter = bench.core(staircase(gain=1.25, threshold=0.6))
        self.assertAlmostEqual(steeper["core_gain_vv"], 4.0, delta=0.1)
        self.assertAlmostEqual(flatter["core_gain_vv"], 1.25, delta=0.04)

    def test_step_still_growing_from_rest_is_not_hysteresis(self):
        vectors = staircase(gain=2.0, threshold=0.7)
        time, vg = vectors["time"], vectors["vg"]
        # rising step 13 (0.91 V, 0.42 V settled) grows from 0.1 V through its dwell
        within = time - 13 * 50e-9
        growing = (within >= 0) & (within < 50e-9)
        amplitude = 2.0 * numpy.clip(vg - 0.7, 0, None)
        amplitude = numpy.where(growing, 0.1 + 0.32 * within / 50e-9, amplitude)
        vectors["tank"] = enveloped(time, amplitude + 1e-4)
        figures = bench.core(vectors)
        self.assertLess(figures["core_hysteresis_mv"], 3)
        self.assertEqual(figures["core_growing_steps"], 1.0)

    def test_settled_lag_still_counts_beside_a_growing_step(self):
        vectors = staircase(gain=2.0, threshold=0.7, lag=0.02)
        time = vectors["time"]
        within = time - 13 * 50e-9
        growing = (within >= 0) & (within < 50e-9)
        vectors["tank"] = numpy.where(growing, vectors["tank"] * (0.3 + within / 50e-9), vectors["tank"])
        figures = bench.core(vectors)
        self.assertAlmostEqual(figures["core_hysteresis_mv"], 40, delta=3)

    def test_every_rising_step_growing_fails(self):
        vectors = staircase(gain=2.0, threshold=0.7)
        time = vectors["time"]
        rising = time < 21 * 50e-9
        share = (time % 50e-9) / 50e-9
        vectors["tank"] = numpy.where(rising, vectors["tank"] * (0.3 + share), vectors["tank"])
        with self.assertRaises(waveform.MeasureError):
            bench.core(vectors)

    def test_fold_is_not_monotonic(self):
        self.assertEqual(bench.core(staircase(dip=17))["core_monotonic"], 0.0)

    def test_curve_short_of_target_fails(self):
        with self.assertRaises(waveform.MeasureError):
            bench.core(staircase(gain=0.5))
