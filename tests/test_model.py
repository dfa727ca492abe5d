import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import adc_metrics  # noqa: E402
import macro_figures  # noqa: E402
import model_bench  # noqa: E402

IDEAL = [1002, 21, 769, 254, 513, 510]
# default array of the model: 1024 units of 11.7 fF and 1000 fF more on the top plate
TOP_OVER_PLATES = (1024 * 11.7 + 1000.0) / (1024 * 11.7)
LSB_MV = 1000.0 / 1024


def reference_sndr(noise_mv, samples=1024, tone_bin=501, seed=7):
    """SNDR of an ideal binary search whose every decision adds comparator noise in mV."""
    generator = numpy.random.default_rng(seed)
    codes = []
    for index in range(samples):
        level = 0.5 + 0.5 * math.sin(2 * math.pi * tone_bin * index / samples + 0.3)
        code = 0
        for bit in range(9, -1, -1):
            trial = code | (1 << bit)
            top_mv = (trial / 1024 - level) * 1000 / TOP_OVER_PLATES
            if top_mv + noise_mv * generator.standard_normal() <= 0:
                code = trial
        codes.append(code)
    return adc_metrics.sndr_db(codes, tone_bin)


def reference_dc(pedestal_mv=0.0, drift_mv_per_us=0.0, step_up_mv=1.0):
    """Trim code and DC codes of the default model, a binary search for each, with the top plate
    drifting from the instant it opens. The first trim decision comes 1.5 cycles after the top
    plate opens, and the MSB decision half a cycle after the sampling instant."""
    def step(code):
        return step_up_mv if code >= 32 else 1.0
    trim = 32
    for decision, bit in enumerate(range(5, -1, -1)):
        top_mv = pedestal_mv + drift_mv_per_us * (93.75 + 62.5 * decision) / 1000
        if not top_mv > -0.5 + (trim - 32) * step(trim):
            trim &= ~(1 << bit)
        if bit:
            trim |= 1 << (bit - 1)
    threshold_mv = (trim - 32) * step(trim)
    codes = []
    for ideal in IDEAL:
        level = (ideal + 0.5) / 1024
        code = 0
        for decision, bit in enumerate(range(9, -1, -1)):
            trial = code | (1 << bit)
            top_mv = ((trial / 1024 - level) * 1000 / TOP_OVER_PLATES
                      + drift_mv_per_us * (31.25 + 62.5 * decision) / 1000)
            if not top_mv > threshold_mv:
                code = trial
        codes.append(code)
    return trim, codes


def flat_held(pedestal_mv):
    return ["+held_points=2", "+held_level0=0.2", f"+held_pedestal0_mv={pedestal_mv}",
            "+held_level1=0.8", f"+held_pedestal1_mv={pedestal_mv}"]


def flat_lag(lag_ns, even_ns2_per_mv=0.0, offset_ns=0.0):
    return ["+lag_points=2", "+lag_level0=0.2", f"+lag0_ns={lag_ns}", "+lag_level1=0.8", f"+lag1_ns={lag_ns}",
            "+sine_points=2", "+sine_level0=0.2", f"+offset0_ns={offset_ns}", f"+even0_ns2_per_mv={even_ns2_per_mv}",
            "+sine_level1=0.8", f"+offset1_ns={offset_ns}", f"+even1_ns2_per_mv={even_ns2_per_mv}"]


def tone_terms(text):
    """Mean code, amplitude in codes and phase of the tone's bin of a one-draw tone record."""
    (tone_bin, codes), = adc_metrics.read_tones(text)
    spectrum = numpy.fft.rfft(numpy.array(codes, dtype=float))
    return (sum(codes) / len(codes), 2 * float(abs(spectrum[tone_bin])) / len(codes),
            float(numpy.angle(spectrum[tone_bin])))


class ModelRuns(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="model_test_")
        cls.binary = model_bench.build_model(cls.folder)

    def run_model(self, mode, *args):
        out = os.path.join(self.folder, f"{mode}.txt")
        subprocess.run(["vvp", "-n", self.binary, f"+mode={mode}", f"+out={out}"] + list(args), check=True,
                       capture_output=True, text=True)
        with open(out) as handle:
            return handle.read()

    def test_ideal_model_gives_the_ideal_codes(self):
        pairs = macro_figures.read_codes(self.run_model("dc"))
        self.assertEqual([code for _, code in pairs], IDEAL)

    def test_trimmed_pedestal_moves_every_code_up(self):
        # The trim puts the threshold on the 5 mV that the top plate rises by in the trim search,
        # so a conversion without that rise reads the input 5 mV times Ctot/Csum low.
        shift = math.floor(0.5 + 5.0 * TOP_OVER_PLATES / LSB_MV)
        pairs = macro_figures.read_codes(self.run_model("dc", "+trim_pedestal_mv=5"))
        self.assertEqual([code for _, code in pairs], [code + shift for code in IDEAL])
        self.assertEqual(shift, 6)

    def test_held_pedestal_moves_every_code(self):
        pairs = macro_figures.read_codes(self.run_model("dc", *flat_held(3.0)))
        self.assertEqual([code for _, code in pairs], [code + 3 for code in IDEAL])
        pairs = macro_figures.read_codes(self.run_model("dc", *flat_held(-3.0)))
        self.assertEqual([code for _, code in pairs], [code - 3 for code in IDEAL])

    def test_held_error_read_between_its_levels(self):
        args = ["+held_points=2", "+held_level0=0.0", "+held_pedestal0_mv=-3",
                "+held_level1=1.0", "+held_pedestal1_mv=3"]
        pairs = macro_figures.read_codes(self.run_model("dc", *args))
        for ideal, code in pairs:
            level = (ideal + 0.5) / 1024
            self.assertEqual(code, math.floor(ideal + 0.5 + (-3 + 6 * level) / LSB_MV))

    def test_slope_terms_leave_a_held_input(self):
        pairs = macro_figures.read_codes(self.run_model("dc", *flat_lag(40.0, 5.0), *flat_held(3.0)))
        self.assertEqual([code for _, code in pairs], [code + 3 for code in IDEAL])

    def test_moving_input_takes_the_held_pedestal(self):
        mean, _, _ = tone_terms(self.run_model("tone", "+draws=1"))
        held_mean, _, _ = tone_terms(self.run_model("tone", "+draws=1", *flat_held(3.0)))
        self.assertAlmostEqual(held_mean - mean, 3.0 / LSB_MV, delta=0.1)

    def test_lag_delays_and_bends_the_tone(self):
        # A first-order lag L on the tone is v - L v' + L^2 v'', so 60 ns at 489.3 kHz turns the
        # phase by atan(x / (1 - x^2)) with x = omega L, and scales it by sqrt((1 - x^2)^2 + x^2),
        # 1.7% down where the slope alone would give 1.6% up. The mean stays.
        x = 2 * math.pi * 501 * 1e6 / 1024 * 60e-9
        mean, amplitude, phase = tone_terms(self.run_model("tone", "+draws=1"))
        lag_mean, lag_amplitude, lag_phase = tone_terms(self.run_model("tone", "+draws=1", *flat_lag(60.0)))
        self.assertAlmostEqual(lag_phase - phase, -math.atan2(x, 1 - x ** 2), delta=0.003)
        self.assertAlmostEqual(lag_amplitude / amplitude, math.hypot(1 - x ** 2, x), delta=0.001)
        self.assertAlmostEqual(lag_mean, mean, delta=0.1)

    def test_offset_adds_to_the_lag(self):
        _, _, phase = tone_terms(self.run_model("tone", "+draws=1", *flat_lag(60.0)))
        _, _, split_phase = tone_terms(self.run_model("tone", "+draws=1", *flat_lag(30.0, 0.0, 30.0)))
        self.assertAlmostEqual(split_phase, phase, delta=0.001)

    def test_moving_input_takes_the_lag_of_an_earlier_level(self):
        # On a lag of 20 + 20 * (level - 0.5) ns, the shifted level adds k shift L0 S^2 / 2 to the
        # mean error, 0.73 LSB at a shift of 1.5 on the full-scale 489.3 kHz tone.
        slope_mv_per_ns = 500 * 2 * math.pi * 501 * 1e6 / 1024 * 1e-9
        sloped = ["+lag_points=2", "+lag_level0=0.0", "+lag0_ns=10", "+lag_level1=1.0", "+lag1_ns=30"]
        mean, _, _ = tone_terms(self.run_model("tone", "+draws=1", *sloped, "+lag_shift=0"))
        shifted_mean, _, _ = tone_terms(self.run_model("tone", "+draws=1", *sloped, "+lag_shift=1.5"))
        expected_mv = 20.0 / 1000 * 1.5 * 20.0 * slope_mv_per_ns ** 2 / 2
        self.assertAlmostEqual(shifted_mean - mean, expected_mv / LSB_MV, delta=0.1)
        self.assertAlmostEqual(expected_mv / LSB_MV, 0.73, delta=0.01)

    def test_even_term_lifts_the_tone(self):
        # 2 ns^2/mV on a full-scale tone whose slope is S cos is 2 S^2 / 2 mV on average, 2.42 LSB
        slope_mv_per_ns = 500 * 2 * math.pi * 501 * 1e6 / 1024 * 1e-9
        mean, _, _ = tone_terms(self.run_model("tone", "+draws=1"))
        even_mean, _, _ = tone_terms(self.run_model("tone", "+draws=1", *flat_lag(0.0, 2.0)))
        self.assertAlmostEqual(even_mean - mean, slope_mv_per_ns ** 2 / LSB_MV, delta=0.1)

    def test_garbled_held_and_lag_levels_fail(self):
        for args in (["+held_points=2", "+held_level0=0.8", "+held_pedestal0_mv=1",
                      "+held_level1=0.2", "+held_pedestal1_mv=1"],
                     ["+held_points=2", "+held_level0=0.2", "+held_pedestal0_mv=1", "+held_level1=0.8"],
                     flat_lag(10.0)[:-1], flat_lag(10.0)[:4],
                     [arg.replace("lag_level1=0.8", "lag_level1=0.1") for arg in flat_lag(10.0)],
                     [arg.replace("sine_level1=0.8", "sine_level1=0.1") for arg in flat_lag(10.0)]):
            with self.assertRaises(subprocess.CalledProcessError):
                self.run_model("dc", *args)

    def test_kick_is_trimmed_out(self):
        # The trim search puts the threshold on the top plate, so a kick of -5 mV costs the same
        # trim code as a 5 mV pedestal and leaves the codes ideal, where the pedestal moves them.
        text = self.run_model("dc", "+kick_mv=-5")
        self.assertIn("trim_code = 37\n", text)
        self.assertEqual([code for _, code in macro_figures.read_codes(text)], IDEAL)
        text = self.run_model("dc", "+kick_mv=-5", "+trim_pedestal_mv=5")
        self.assertIn("trim_code = 42\n", text)
        self.assertEqual([code for _, code in macro_figures.read_codes(text)], [code + 6 for code in IDEAL])

    def test_kick_beyond_the_trim_range_moves_the_codes(self):
        # trim code 0 takes the threshold 32 steps down, which leaves a kick of +40 mV 8 mV up
        text = self.run_model("dc", "+kick_mv=40")
        self.assertIn("trim_code = 0\n", text)
        shift = math.floor(0.5 + 8.0 * TOP_OVER_PLATES / LSB_MV)
        self.assertEqual(shift, 9)
        self.assertEqual([code for _, code in macro_figures.read_codes(text)], [code + shift for code in IDEAL])

    def test_steps_above_32_take_their_own_size(self):
        # with steps of 2 mV above code 32 a 5 mV pedestal is met at code 34, 4 mV up
        text = self.run_model("dc", "+trim_pedestal_mv=5", "+trim_step_up_mv=2")
        self.assertIn("trim_code = 34\n", text)
        self.assertEqual(reference_dc(5.0, 0.0, 2.0), (34, [code + 4 for code in IDEAL]))
        self.assertEqual([code for _, code in macro_figures.read_codes(text)], [code + 4 for code in IDEAL])
        # below code 32 the steps are trim_step_mv's
        text = self.run_model("dc", "+trim_pedestal_mv=-5", "+trim_step_up_mv=2")
        self.assertIn("trim_code = 27\n", text)

    def test_top_plate_drifts_from_its_opening(self):
        for drift in (8.0, -8.0, 16.0):
            text = self.run_model("dc", f"+drift_mv_per_us={drift}")
            trim, codes = reference_dc(drift_mv_per_us=drift)
            self.assertIn(f"trim_code = {trim}\n", text, drift)
            self.assertEqual([code for _, code in macro_figures.read_codes(text)], codes, drift)
        # the cases tell a drift from its double and from its opposite
        self.assertNotEqual(reference_dc(drift_mv_per_us=8.0), reference_dc(drift_mv_per_us=16.0))
        self.assertNotEqual(reference_dc(drift_mv_per_us=8.0)[0], reference_dc(drift_mv_per_us=-8.0)[0])
        self.assertEqual(reference_dc(), (32, IDEAL))

    def test_trim_search_finds_the_pedestal(self):
        for pedestal, code in ((5.0, 37), (-5.0, 27), (40.0, 63), (-40.0, 0)):
            text = self.run_model("dc", f"+trim_pedestal_mv={pedestal}")
            self.assertIn(f"trim_code = {code}\n", text, pedestal)

    def test_unit_spread_follows_the_kit(self):
        draws = adc_metrics.read_draws(self.run_model("draws", "+draws=1000"))
        self.assertEqual(len(draws), 1000)
        sigma = 11.7 * 0.01 / math.sqrt(7.5076)
        for plate, units in ((0, 1), (9, 512)):
            values = [draw[plate] for draw in draws]
            mean = sum(values) / len(values)
            spread = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
            self.assertAlmostEqual(mean, units * 11.7, delta=4 * sigma * math.sqrt(units))
            self.assertAlmostEqual(spread / (sigma * math.sqrt(units)), 1.0, delta=0.12)

    def test_seed_picks_the_stream(self):
        default = self.run_model("draws", "+draws=3")
        self.assertEqual(self.run_model("draws", "+draws=3", "+mismatch_seed=1000"), default)
        other = adc_metrics.read_draws(self.run_model("draws", "+draws=3", "+mismatch_seed=1422149691"))
        self.assertNotEqual(other, adc_metrics.read_draws(default))
        self.assertAlmostEqual(other[0][9], 512 * 11.7, delta=5.0)

    def test_left_out_unit_reaches_the_draws(self):
        draws = adc_metrics.read_draws(self.run_model("draws", "+draws=3", "+units_b9=511"))
        self.assertAlmostEqual(draws[0][9], 511 * 11.7, delta=5.0)

    def test_tone_with_known_noise(self):
        tones = adc_metrics.read_tones(self.run_model("tone", "+draws=1"))
        self.assertGreater(adc_metrics.sndr_db(tones[0][1], tones[0][0]), 61.0)
        tones = adc_metrics.read_tones(self.run_model("tone", "+draws=1", "+noise_mv=2"))
        self.assertAlmostEqual(adc_metrics.sndr_db(tones[0][1], tones[0][0]), reference_sndr(2.0), delta=0.5)
        self.assertLess(reference_sndr(2.0 * math.sqrt(2)), reference_sndr(2.0) - 2.0)

    def test_unknown_mode_fails(self):
        with self.assertRaises(subprocess.CalledProcessError):
            self.run_model("nomode")


if __name__ == "__main__":
    unittest.main()
