# ------------------------------------------------------------------------------
# test_phase_noise.py    Tests of the ISF extraction and phase-noise combination
# ------------------------------------------------------------------------------

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import isf, phase_noise, pn, spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KT = 1.380649e-23 * 300.15
TWO_PI = 2 * numpy.pi
THETA = numpy.arange(isf.PHASES) * TWO_PI / isf.PHASES


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------

class White(unittest.TestCase):

    def test_sinusoidal_isf_on_a_resistor(self):
        # G = sin(theta) / (C V0) with 4kT/R gives kT / (R C^2 V0^2 (2 pi df)^2)
        resistance, capacitance, amplitude = 300.0, 2e-12, 0.5
        gamma = numpy.sin(THETA) / (capacitance * amplitude)
        found = phase_noise.white(gamma ** 2 * 4 * KT / resistance, 1e6)
        expected = KT / (resistance * capacitance ** 2 * amplitude ** 2 * (TWO_PI * 1e6) ** 2)
        self.assertAlmostEqual(found / expected, 1.0, places=9)

    def test_falls_with_the_square_of_the_offset(self):
        weighted = numpy.full(isf.PHASES, 3.0)
        self.assertAlmostEqual(phase_noise.white(weighted, 1e5) / phase_noise.white(weighted, 1e6), 100.0)

    def test_bad_inputs_fail(self):
        for weighted in ([], [1.0, -1.0], [1.0, numpy.nan], [[1.0], [2.0]]):
            with self.assertRaises(phase_noise.NoiseError):
                phase_noise.white(weighted, 1e6)


class Flicker(unittest.TestCase):

    def test_constant_isf(self):
        found = phase_noise.flicker(numpy.full(4, 2e11), numpy.full(4, 1e-22), 1e6)
        self.assertAlmostEqual(found / ((2e11) ** 2 * 1e-22 / (2 * (TWO_PI * 1e6) ** 2)), 1.0, places=9)

    def test_dc_value_keeps_the_sign(self):
        # (1 x 2 - 1 x 1) / 2, where the magnitudes alone would give 1.5
        self.assertAlmostEqual(phase_noise.effective_dc([1.0, -1.0], [4.0, 1.0]), 0.5)
        self.assertAlmostEqual(phase_noise.effective_dc([-1.0, 1.0], [4.0, 1.0]), -0.5)

    def test_sinusoidal_isf_on_stationary_noise_gives_nothing(self):
        self.assertAlmostEqual(phase_noise.flicker(numpy.sin(THETA), numpy.ones(isf.PHASES), 1e6), 0.0)

    def test_mismatched_or_negative_inputs_fail(self):
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.effective_dc([1.0, 2.0], [1.0])
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.effective_dc([1.0, 2.0], [1.0, -1.0])


class Modulation(unittest.TestCase):

    def test_fm_level(self):
        # 1 MHz/V on 100 nV/rtHz at 1 MHz: (0.1 Hz)^2 / (2 (1 MHz)^2)
        self.assertAlmostEqual(phase_noise.modulation(1e6, 1e-14, 1e6) / 5e-15, 1.0, places=9)

    def test_sign_of_the_coefficient_does_not_matter(self):
        self.assertEqual(phase_noise.modulation(-3e7, 1e-16, 1e6), phase_noise.modulation(3e7, 1e-16, 1e6))

    def test_negative_psd_fails(self):
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.modulation(1e6, -1e-16, 1e6)


class Levels(unittest.TestCase):

    def test_dbc(self):
        self.assertAlmostEqual(phase_noise.dbc(1e-12), -120.0)

    def test_no_level_for_nothing(self):
        for value in (0.0, -1e-12, numpy.nan, numpy.inf):
            with self.assertRaises(phase_noise.NoiseError):
                phase_noise.dbc(value)

    def test_figure_of_merit(self):
        # -119.06 dBc/Hz at 1 MHz from 2.44 GHz on 5.13 mW
        self.assertAlmostEqual(phase_noise.figure_of_merit(-119.06, 2.44e9, 1e6, 5.13e-3), 179.706, places=2)
        self.assertAlmostEqual(phase_noise.figure_of_merit(-119.06, 2.44e9, 1e6, 10.26e-3), 176.696, places=2)
        self.assertAlmostEqual(phase_noise.figure_of_merit(-100.0, 1e9, 1e5, 1e-3), 180.0, places=9)

    def test_figure_of_merit_without_power_fails(self):
        for power in (0.0, -5e-3, numpy.nan):
            with self.assertRaises(phase_noise.NoiseError):
                phase_noise.figure_of_merit(-119.0, 2.44e9, 1e6, power)

    def test_corner_of_power_laws(self):
        offsets = numpy.array([1e5, 1e6])
        cubic = 1e-10 * (offsets / 1e5) ** -3
        square = 1e-11 * (offsets / 1e5) ** -2
        self.assertAlmostEqual(phase_noise.corner(cubic, square, offsets) / 1e6, 1.0, places=9)
        self.assertAlmostEqual(phase_noise.corner(cubic / 20, square, offsets) / 5e4, 1.0, places=9)

    def test_corner_without_flicker_is_zero(self):
        self.assertEqual(phase_noise.corner([0.0, 0.0], [1e-11, 1e-13], [1e5, 1e6]), 0.0)

    def test_corner_of_a_flat_flicker_part_fails(self):
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.corner([1e-12, 1e-14], [1e-11, 1e-13], [1e5, 1e6])


class Squegging(unittest.TestCase):

    def test_bound(self):
        # 2 R C (-dIn/dv) / (R dI1/dA - 1) = 2 x 250 x 2e-12 x 0.02 / (250 x 0.006 - 1)
        found = phase_noise.squegging_bound(250.0, 2e-12, 0.006, -0.02)
        self.assertAlmostEqual(found / 40e-12, 1.0, places=9)

    def test_no_bound_without_growth(self):
        self.assertEqual(phase_noise.squegging_bound(250.0, 2e-12, 0.003, -0.02), numpy.inf)

    def test_tail_that_runs_away_fails(self):
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.squegging_bound(250.0, 2e-12, 0.006, 0.02)


class Groups(unittest.TestCase):

    def setUp(self):
        self.core = pn.core_devices((Path(__file__).resolve().parents[1] / "ip" / "wt_core.sp").read_text())

    def test_core_devices(self):
        self.assertEqual(self.core["xm1"], ("mos", "lp", "tail"))
        self.assertEqual(self.core["xmt"], ("mos", "tail", "vss"))
        self.assertEqual(self.core["xrb2"], ("passive", "vg", "gn"))
        self.assertEqual(self.core["xct"], ("passive", "tail", "vss"))

    def test_groups(self):
        cases = {"n.xdut.xcore.xm2.nsg13_lv_nmos": "pair", "n.xdut.xcore.xmt.nsg13_lv_nmos": "tail",
                 "n.xdut.xcore.xrb1.nr1": "gate", "r.xdut.xcore.xcc1.r1": "gate",
                 "r.xdut.xcore.xct.r1": "tail", "n.xdut.xcore.xmr.nsg13_lv_nmos": "reference",
                 "n.xdut.xbank.xs0.nsg13_lv_nmos": "tank", "r.xcoil.r1": "tank"}
        for device, kind in cases.items():
            self.assertEqual(pn.group(device, self.core), kind, device)

    def test_missing_core_fails(self):
        with self.assertRaises(spice.SimulationError):
            pn.core_devices(".subckt other a b\nr1 a b 1k\n.ends\n")


# ------------------------------------------------------------------------------
# ISF pieces
# ------------------------------------------------------------------------------

class Crossings(unittest.TestCase):

    def test_sine(self):
        time = numpy.arange(0, 10e-9, 7e-12)
        found = isf.crossings(time, numpy.sin(TWO_PI * 1e9 * time - 0.3))
        expected = (numpy.arange(len(found)) + 0.3 / TWO_PI) * 1e-9
        self.assertLess(numpy.max(numpy.abs(found - expected)), 1e-16)

    def test_shift_of_a_delayed_sine(self):
        time = numpy.arange(0, 10e-9, 5e-12)
        reference = isf.crossings(time, numpy.sin(TWO_PI * 1e9 * time - 0.5))
        later = isf.crossings(time, numpy.sin(TWO_PI * 1e9 * (time - 1e-13) - 0.5))
        # a delay is a phase lag
        self.assertTrue(numpy.allclose(isf.shift(reference, later), -TWO_PI * 1e-4, atol=1e-7))

    def test_a_lost_cycle_fails(self):
        with self.assertRaises(isf.InjectionError):
            isf.shift(numpy.arange(10) * 1e-9, numpy.arange(9) * 1e-9)

    def test_plan_and_sample_phases(self):
        time = numpy.arange(0, 100e-9, 2e-12)
        tank = numpy.sin(TWO_PI * 1e9 * time)
        edges = isf.crossings(time, tank)
        times = isf.plan(edges, 10e-9, 5e-9)
        self.assertTrue(numpy.allclose((times * 1e9) % 1, numpy.arange(isf.PHASES) / isf.PHASES, atol=1e-6))
        state = isf.sample(time, {"tank": tank}, edges, 10e-9, 90e-9)
        self.assertTrue(numpy.allclose(state["tank"], numpy.sin(THETA), atol=1e-5))

    def test_plan_past_the_run_fails(self):
        with self.assertRaises(isf.InjectionError):
            isf.plan(numpy.arange(20) * 1e-9, 10e-9, 5e-9)


class Settle(unittest.TestCase):

    def test_steps_with_a_slow_part(self):
        steps = 1e-3 * numpy.cos(THETA)
        times = 10e-9 + numpy.arange(isf.PHASES) * 20e-9
        at = numpy.arange(0, times[-1] + 20e-9, 0.41e-9)
        advance = numpy.zeros_like(at)
        for moment, step in zip(times, steps):
            later = at >= moment
            advance[later] += step + 0.5e-3 * numpy.exp(-(at[later] - moment) / 6e-9)
        found, tau, misfit = isf.settle(times, at, advance, 20e-9, 6e-9)
        self.assertLess(numpy.max(numpy.abs(found - steps)), 1e-3 * 0.01)
        self.assertAlmostEqual(tau / 6e-9, 1.0, delta=0.1)

    def test_too_short_a_slot_fails(self):
        times = numpy.arange(isf.PHASES) * 2e-9
        at = numpy.arange(0, 40e-9, 0.4e-9)
        with self.assertRaises(isf.InjectionError):
            isf.settle(times, at, numpy.zeros_like(at), 2e-9, 1.5e-9)


# ------------------------------------------------------------------------------
# Noise tables
# ------------------------------------------------------------------------------

class Tables(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_garbled_file_fails(self):
        path = self.folder / "garbled.raw"
        path.write_bytes(b"Title: x\nPlotname: Noise Spectral Density Curves\nNo. Variables: 2\n")
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.read_noise(path)

    def test_table_without_devices_fails(self):
        with self.assertRaises(phase_noise.NoiseError):
            phase_noise.contributions({"frequency": numpy.ones(1), "onoise_spectrum": numpy.ones(1)})

    def test_generators_split_into_white_and_flicker(self):
        table = {"onoise_n.x1.nmos": numpy.array([5.0]), "onoise_n.x1.nmos_idid": numpy.array([3.0]),
                 "onoise_n.x1.nmos_flicker": numpy.array([4.0]), "onoise_r1": numpy.array([2.0])}
        found = phase_noise.contributions(table)
        self.assertEqual(set(found), {"n.x1.nmos", "r1"})
        self.assertEqual(float(found["n.x1.nmos"][0][0]), 9.0)
        self.assertEqual(float(found["n.x1.nmos"][1][0]), 16.0)
        self.assertEqual(float(found["r1"][0][0]), 4.0)

    @unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
    def test_resistor_thermal_noise(self):
        body = ".temp 27\nvin nin 0 dc 0 ac 1\nrin nin 0 1k noisy=0\nvh a 0 0\nr1 a 0 2k\nhout out 0 vh 1\n"
        spice.run(self.folder, "resistor", "resistor noise", body,
                  "set filetype=binary\nnoise v(out) vin lin 1 1e6 1e6 1\nwrite table.raw")
        found = phase_noise.contributions(phase_noise.read_noise(self.folder / "table.raw"))
        self.assertAlmostEqual(found["r1"][0][0] / (4 * KT / 2e3), 1.0, places=4)

    @unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
    def test_failed_noise_run_fails(self):
        # no source with an AC value, so ngspice aborts the analysis
        with self.assertRaises(spice.SimulationError):
            phase_noise.sampled(self.folder, ".temp 27\nr1 a 0 1k\n", {"a": "a"}, {"a": [0.1, 0.2]},
                                {"a": [1.0, 1.0]}, 1e9, ["a"], (1e6,))


# ------------------------------------------------------------------------------
# Ideal tank, end to end
# ------------------------------------------------------------------------------

@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
class IdealTank(unittest.TestCase):
    """Parallel LCR at 1 GHz with a tanh negative conductance and only the
    resistor's noise, L(df) = kT / (R C^2 V0^2 (2 pi df)^2)."""

    RESISTANCE = 10e3
    CAPACITANCE = 1e-12
    GAIN = 3.0
    KNEE = 0.2

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.parameters = (f".temp 27\n.param rtank={self.RESISTANCE} ctank={self.CAPACITANCE} gain={self.GAIN} "
                           f"knee={self.KNEE}\n.include {CASES / 'ideal_tank.sp'}\nxtank a ideal_tank\n")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def amplitude(self):
        """Describing-function amplitude, so the kick starts the tank close to it."""
        theta = numpy.linspace(0, TWO_PI, 2001)[:-1]
        low, high = 1e-3, 5.0
        for _ in range(60):
            middle = (low + high) / 2
            current = self.GAIN * self.KNEE * numpy.tanh(middle * numpy.sin(theta) / self.KNEE)
            low, high = (middle, high) if 2 * numpy.mean(current * numpy.sin(theta)) > middle else (low, middle)
        return low

    def test_matches_the_closed_form(self):
        inductance = 1 / ((TWO_PI * 1e9) ** 2 * self.CAPACITANCE)
        kick = self.CAPACITANCE * self.amplitude() / 100e-12
        body = (self.parameters + f"l1 a 0 {inductance}\nikick 0 a pulse(0 {kick} 0.1n 1p 1p 100p 1)\n"
                ".options trtol=1000\n")
        found = isf.measure(self.folder, body, "v(a)", {"a": "a"}, {"tank": ("a", "0", 2e-15)},
                            40e-9, 10e-9, 3e-9, 4e-12)
        gamma = found["gamma"]["tank"]
        white, _, _ = phase_noise.sampled(self.folder, self.parameters + "vin nin 0 dc 0 ac 1\nrin nin 0 1k noisy=0\n",
                                          {"a": "a"}, {"a": found["state"]["a"]}, {"a": gamma},
                                          found["frequency"], ["a"], (1e6,))
        model = phase_noise.white([sum(phase.values()) for phase in white], 1e6)
        closed = KT / (self.RESISTANCE * self.CAPACITANCE ** 2 * found["amplitude"] ** 2 * (TWO_PI * 1e6) ** 2)
        self.assertLess(abs(phase_noise.dbc(model) - phase_noise.dbc(closed)), 0.5)
        # the ISF itself is a cosine of unit height, normalised to the tank charge
        normalised = gamma * self.CAPACITANCE * found["amplitude"]
        self.assertLess(numpy.max(numpy.abs(normalised - numpy.cos(THETA))), 0.05)
        self.assertLess(found["linearity"]["tank"], 0.03)

    def test_missing_vector_fails(self):
        body = self.parameters + "l1 a 0 25.33n\nikick 0 a pulse(0 1m 0.1n 1p 1p 100p 1)\n"
        with self.assertRaises((spice.SimulationError, isf.InjectionError)):
            isf.measure(self.folder, body, "v(a)", {"a": "a", "b": "nosuchnode"}, {"tank": ("a", "0", 2e-15)},
                        40e-9, 10e-9, 3e-9, 4e-12)

    def test_broken_deck_fails(self):
        with self.assertRaises(spice.SimulationError):
            isf.measure(self.folder, self.parameters + "x2 a b nosuchcell\n", "v(a)", {"a": "a"},
                        {"tank": ("a", "0", 2e-15)}, 40e-9, 10e-9, 3e-9, 4e-12)


if __name__ == "__main__":
    unittest.main()


class AmplitudeAreas(unittest.TestCase):

    def setUp(self):
        self.starts = numpy.arange(40) * 1e-9
        self.ends = self.starts + 1e-9
        self.base = numpy.full(40, 0.5)

    def test_known_area_of_each_charge(self):
        moved = self.base.copy()
        moved[2:6] += 0.01          # after the first charge at 2 ns, 4 cycles of 1 ns
        moved[22:24] -= 0.02        # after the second at 22 ns
        found = isf.areas([2e-9, 22e-9], 20e-9, (self.starts, self.ends, self.base),
                          (self.starts, self.ends, moved))
        numpy.testing.assert_allclose(found, [4e-11, -4e-11], rtol=1e-9)

    def test_cycle_count_that_differs_fails(self):
        with self.assertRaises(isf.InjectionError):
            isf.areas([2e-9], 20e-9, (self.starts, self.ends, self.base),
                      (self.starts[:-1], self.ends[:-1], self.base[:-1]))
