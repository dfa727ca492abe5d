import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import adc_metrics  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "adc_metrics")
UNIT_FF = 11.7
COUNT = 1024
BIN = 501
AMPLITUDE = 511.5
SIGNAL_POWER = AMPLITUDE ** 2 / 2


def array(units=None):
    weights = [2 ** i for i in range(10)] + [1]
    for plate, value in (units or {}).items():
        weights[plate] = value
    return [UNIT_FF * weight for weight in weights]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def sine(amplitude=AMPLITUDE, bin_index=BIN):
    n = np.arange(COUNT)
    return 511.5 + amplitude * np.sin(2 * np.pi * bin_index * n / COUNT)


def draw_line(index, caps):
    return f"draw {index} " + " ".join(f"{value:g}" for value in caps)


def tone_line(index, bin_index, codes):
    return f"tone {index} {bin_index} " + " ".join(str(code) for code in codes)


TONE = [512, 984, 873, 316, 0, 316, 873, 984, 512, 39, 150, 707, 1023, 707, 150, 39]


class IdealArray(unittest.TestCase):
    def test_levels_are_k_over_1024(self):
        levels = adc_metrics.transition_levels(array(), vref=1.2)
        self.assertEqual(len(levels), 1023)
        expected = 1.2 * np.arange(1, 1024) / 1024
        self.assertLess(np.max(np.abs(levels - expected)), 1e-12)

    def test_zero_dnl_and_inl(self):
        levels = adc_metrics.transition_levels(array())
        self.assertEqual(len(adc_metrics.dnl(levels)), 1022)
        self.assertEqual(len(adc_metrics.inl(levels)), 1023)
        self.assertLess(np.max(np.abs(adc_metrics.dnl(levels))), 1e-9)
        self.assertLess(np.max(np.abs(adc_metrics.inl(levels))), 1e-9)
        self.assertLess(abs(adc_metrics.worst_dnl(levels)[0]), 1e-9)


class ArrayErrors(unittest.TestCase):
    def test_unit_moved_from_b9_to_b8(self):
        levels = adc_metrics.transition_levels(array({9: 511, 8: 257}))
        expected_dnl = np.zeros(1022)
        expected_dnl[255 - 1] = 257 - 255 - 1
        expected_dnl[511 - 1] = 511 - (257 + 255) - 1
        expected_dnl[767 - 1] = (511 + 257) - (511 + 255) - 1
        self.assertLess(np.max(np.abs(adc_metrics.dnl(levels) - expected_dnl)), 1e-9)

        expected_inl = np.zeros(1023)
        expected_inl[256 - 1:512 - 1] = 1
        expected_inl[512 - 1:768 - 1] = -1
        self.assertLess(np.max(np.abs(adc_metrics.inl(levels) - expected_inl)), 1e-9)

        value, code = adc_metrics.worst_dnl(levels)
        self.assertAlmostEqual(value, -2.0, places=9)
        self.assertEqual(code, 511)

    def test_unit_left_out_of_b9_is_a_missing_code(self):
        levels = adc_metrics.transition_levels(array({9: 511}))
        value, code = adc_metrics.worst_dnl(levels)
        self.assertAlmostEqual(value, -1.0, places=9)
        self.assertEqual(code, 511)
        lsb_units = (1022 - 1) / 1022
        self.assertAlmostEqual(adc_metrics.dnl(levels)[0], 1 / lsb_units - 1, places=9)

    def test_unit_added_to_b9_is_a_wide_code(self):
        levels = adc_metrics.transition_levels(array({9: 513}))
        value, code = adc_metrics.worst_dnl(levels)
        lsb_units = (1024 - 1) / 1022
        self.assertAlmostEqual(value, 2 / lsb_units - 1, places=9)
        self.assertGreater(value, 0.99)
        self.assertEqual(code, 511)

    def test_heavy_lsb_widens_even_codes(self):
        dnl = adc_metrics.dnl(adc_metrics.transition_levels(array({0: 1.5})))
        expected = np.array([0.5 if code % 2 == 0 else -0.5 for code in range(1, 1023)])
        self.assertLess(np.max(np.abs(dnl - expected)), 1e-9)
        self.assertAlmostEqual(dnl[0], -0.5, places=9)
        self.assertAlmostEqual(dnl[1], 0.5, places=9)

    def test_bad_capacitances_fail(self):
        for caps in (array()[:10], array() + [UNIT_FF], array({3: 0}), array({3: -8}), array({3: float("nan")})):
            with self.assertRaises(ValueError):
                adc_metrics.transition_levels(caps)

    def test_bad_levels_fail(self):
        levels = adc_metrics.transition_levels(array())
        for bad in (levels[:-1], levels[::-1], np.where(np.arange(1023) == 7, np.nan, levels)):
            with self.assertRaises(ValueError):
                adc_metrics.dnl(bad)
            with self.assertRaises(ValueError):
                adc_metrics.inl(bad)


class Worst(unittest.TestCase):
    def test_largest_magnitude_in_either_order(self):
        self.assertEqual(adc_metrics.largest_magnitude([0.3, -0.7]), -0.7)
        self.assertEqual(adc_metrics.largest_magnitude([-0.7, 0.3]), -0.7)
        self.assertEqual(adc_metrics.largest_magnitude([0.7, -0.3]), 0.7)
        self.assertEqual(adc_metrics.largest_magnitude([-0.3, 0.7]), 0.7)

    def test_tie_does_not_depend_on_order(self):
        self.assertEqual(adc_metrics.largest_magnitude([0.5, -0.5]), -0.5)
        self.assertEqual(adc_metrics.largest_magnitude([-0.5, 0.5]), -0.5)

    def test_lowest_in_either_order(self):
        self.assertEqual(adc_metrics.lowest([57.1, 56.2]), 56.2)
        self.assertEqual(adc_metrics.lowest([56.2, 57.1]), 56.2)
        self.assertEqual(adc_metrics.lowest([0.3, -0.7]), -0.7)
        self.assertEqual(adc_metrics.lowest([-0.7, 0.3]), -0.7)

    def test_empty_or_nan_fails(self):
        for helper in (adc_metrics.largest_magnitude, adc_metrics.lowest):
            with self.assertRaises(ValueError):
                helper([])
            with self.assertRaises(ValueError):
                helper([0.1, float("nan")])


class Percentile(unittest.TestCase):
    def test_nearest_rank_of_1000(self):
        values = np.random.default_rng(7).permutation(1000)
        self.assertEqual(adc_metrics.percentile(values, 99.7), 996)
        self.assertEqual(adc_metrics.percentile(np.arange(1000), 99.7), 996)
        self.assertEqual(adc_metrics.percentile(np.arange(1000)[::-1], 99.7), 996)
        self.assertEqual(adc_metrics.percentile(values, 100), 999)
        self.assertEqual(adc_metrics.percentile(values, 50), 499)

    def test_small_list(self):
        self.assertEqual(adc_metrics.percentile([0.4, 0.1, 0.3], 50), 0.3)
        self.assertEqual(adc_metrics.percentile([0.1, 0.3, 0.4], 99.7), 0.4)

    def test_bad_input_fails(self):
        for values, p in (([], 99.7), ([0.1, float("nan")], 99.7), ([0.1], 0), ([0.1], 101)):
            with self.assertRaises(ValueError):
                adc_metrics.percentile(values, p)


class Tone(unittest.TestCase):
    def test_ideal_quantiser_matches_its_own_error(self):
        exact = sine()
        codes = np.round(exact)
        error_power = np.var(codes - exact)
        self.assertAlmostEqual(adc_metrics.sndr_db(codes, BIN), 10 * math.log10(SIGNAL_POWER / error_power), delta=0.05)

    def test_ideal_quantiser_is_near_textbook(self):
        # One coherent record of 1024 samples does not fill the quantisation error uniformly
        # (this one has 0.077 LSB^2 against 1/12), so the textbook figure is held only to 0.5 dB.
        sndr = adc_metrics.sndr_db(np.round(sine()), BIN)
        self.assertAlmostEqual(sndr, 6.02 * 10 + 1.76, delta=0.5)
        self.assertAlmostEqual(adc_metrics.enob(sndr), 10.0, delta=0.1)

    def test_gaussian_noise(self):
        noise = np.random.default_rng(11).normal(0.0, 2.0, COUNT)
        codes = np.round(sine() + noise)
        noise_power = np.mean(noise ** 2)
        sndr = adc_metrics.sndr_db(codes, BIN)
        self.assertAlmostEqual(sndr, 10 * math.log10(SIGNAL_POWER / (1 / 12 + noise_power)), delta=0.2)
        self.assertGreater(abs(sndr - 10 * math.log10(SIGNAL_POWER / (1 / 12 + 2 * noise_power))), 2.5)

        louder = np.round(sine() + math.sqrt(2) * noise)
        self.assertAlmostEqual(sndr - adc_metrics.sndr_db(louder, BIN), 10 * math.log10(2), delta=0.2)

    def test_wrong_bin_reads_no_signal(self):
        codes = np.round(sine())
        self.assertLess(adc_metrics.sndr_db(codes, BIN - 1), -50)
        self.assertLess(adc_metrics.sndr_db(codes, BIN + 2), -50)

    def test_spectrum_in_dbfs(self):
        bins, power = adc_metrics.spectrum(np.round(sine()))
        self.assertEqual(len(bins), COUNT // 2)
        self.assertEqual(bins[BIN - 1], BIN)
        self.assertAlmostEqual(power[BIN - 1], 0.0, delta=0.01)
        bins, power = adc_metrics.spectrum(np.round(sine(AMPLITUDE / 2)))
        self.assertAlmostEqual(power[BIN - 1], -6.02, delta=0.01)
        self.assertLess(np.max(np.delete(power, BIN - 1)), -70)

    def test_bad_record_fails(self):
        codes = np.round(sine())
        for record, bin_index in ((codes[:1000], 301), (codes, 0), (codes, 512), (np.full(COUNT, 512.0), BIN)):
            with self.assertRaises(ValueError):
                adc_metrics.sndr_db(record, bin_index)


class DrawsFile(unittest.TestCase):
    def test_good_file(self):
        draws = adc_metrics.read_draws(read_case("draws_good.txt"))
        self.assertEqual(len(draws), 3)
        for draw, units in zip(draws, ({}, {9: 511}, {9: 513})):
            self.assertEqual(len(draw), 11)
            self.assertLess(max(abs(a - b) for a, b in zip(draw, array(units))), 1e-9)
        codes = [adc_metrics.worst_dnl(adc_metrics.transition_levels(draw))[1] for draw in draws[1:]]
        self.assertEqual(codes, [511, 511])

    def test_bad_files_fail(self):
        for name, line in (("draws_missing_field.txt", "line 2"), ("draws_not_number.txt", "line 2"),
                           ("draws_index_gap.txt", "line 2"), ("empty.txt", "no 'draw' lines")):
            with self.assertRaisesRegex(ValueError, line, msg=name):
                adc_metrics.read_draws(read_case(name))

    def test_bad_lines_fail(self):
        good = draw_line(0, array())
        for bad in (good + " 11.7", good.replace("draw 0", "draw 1"), good.replace("draw 0", "draw 0.0"),
                    good.replace("draw", "tone"), good.replace("23.4", "nan"), good.replace("23.4", "-23.4"),
                    good.replace("23.4", "0"), good.replace("23.4", "2_3.4"), "draw", "# comment only\n\n"):
            with self.assertRaises(ValueError, msg=bad[:40]):
                adc_metrics.read_draws(bad + "\n")

    def test_repeated_index_fails(self):
        with self.assertRaisesRegex(ValueError, "line 2"):
            adc_metrics.read_draws(draw_line(0, array()) + "\n" + draw_line(0, array()) + "\n")


class TonesFile(unittest.TestCase):
    def test_good_file(self):
        tones = adc_metrics.read_tones(read_case("tones_good.txt"))
        self.assertEqual(len(tones), 2)
        self.assertEqual(tones[0], (3, TONE))
        self.assertEqual(tones[1][0], 5)
        self.assertEqual(tones[1][1][:4], [512, 881, 229, 358])
        self.assertGreater(adc_metrics.sndr_db(tones[0][1], 3), 20)

    def test_bad_files_fail(self):
        for name, line in (("tones_code_1024.txt", "line 2"), ("tones_two_lengths.txt", "line 2"),
                           ("empty.txt", "no 'tone' lines")):
            with self.assertRaisesRegex(ValueError, line, msg=name):
                adc_metrics.read_tones(read_case(name))

    def test_bad_lines_fail(self):
        for bad in (tone_line(0, 3, TONE[:12]), tone_line(0, 4, TONE), tone_line(0, 8, TONE), tone_line(0, 0, TONE),
                    tone_line(0, 3, TONE).replace(" 707 ", " 707.0 ", 1), tone_line(0, 3, TONE).replace(" 316 ", " -1 ", 1),
                    tone_line(0, 3, TONE).replace(" 873 ", " 87x ", 1), tone_line(1, 3, TONE), "tone 0", "tone 0 3",
                    tone_line(0, 3, TONE).replace("tone", "draw")):
            with self.assertRaises(ValueError, msg=bad[:40]):
                adc_metrics.read_tones(bad + "\n")


if __name__ == "__main__":
    unittest.main()
