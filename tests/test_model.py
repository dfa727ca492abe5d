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


def flat_error(pedestal_mv):
    return ["+error_points=2", "+error_level0=0.2", f"+pedestal0_mv={pedestal_mv}", "+lag0_ns=0",
            "+error_level1=0.8", f"+pedestal1_mv={pedestal_mv}", "+lag1_ns=0"]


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

    def test_sampled_pedestal_moves_every_code_down(self):
        pairs = macro_figures.read_codes(self.run_model("dc", *flat_error(3.0)))
        self.assertEqual([code for _, code in pairs], [code + 3 for code in IDEAL])
        pairs = macro_figures.read_codes(self.run_model("dc", *flat_error(-3.0)))
        self.assertEqual([code for _, code in pairs], [code - 3 for code in IDEAL])

    def test_sampled_error_read_between_its_levels(self):
        args = ["+error_points=2", "+error_level0=0.0", "+pedestal0_mv=-3", "+lag0_ns=0",
                "+error_level1=1.0", "+pedestal1_mv=3", "+lag1_ns=0"]
        pairs = macro_figures.read_codes(self.run_model("dc", *args))
        for ideal, code in pairs:
            level = (ideal + 0.5) / 1024
            self.assertEqual(code, math.floor(ideal + 0.5 + (-3 + 6 * level) / LSB_MV))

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
