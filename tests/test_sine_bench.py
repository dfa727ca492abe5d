import math
import os
import sys
import unittest

import numpy

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import adc_metrics  # noqa: E402
import sine_bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "sine_bench")
SAMPLES = numpy.arange(sine_bench.JUDGED)


def case(name):
    return os.path.join(CASES, name)


def tone(amplitude, tone_bin, phase=0.0, count=sine_bench.JUDGED):
    return amplitude * numpy.sin(2.0 * math.pi * tone_bin * numpy.arange(count) / count + phase)


class IdealQuantiser(unittest.TestCase):
    def test_transitions_at_whole_lsbs(self):
        lsb = 1.0 / 1024
        self.assertEqual(sine_bench.ideal_codes([0.0, 511.999 * lsb, 512.001 * lsb, 1.0, -0.1, 1.1], 1.0),
                         [0, 511, 512, 1023, 0, 1023])
        self.assertEqual(sine_bench.ideal_codes([512.5 * lsb * 1.2], 1.2), [512])

    def test_long_full_scale_tone_gives_the_textbook_sndr(self):
        # 6.02 * 10 + 1.76 dB; 1024 samples hold the quantisation error's power within 0.25 dB
        levels = 0.5 + 0.5 * numpy.sin(2.0 * math.pi * 501 * numpy.arange(1024) / 1024 + 0.3)
        sndr = adc_metrics.sndr_db(sine_bench.ideal_codes(levels, 1.0), 501)
        self.assertAlmostEqual(sndr, 61.97, delta=0.25)

    def test_record_sndr_equals_a_least_squares_fit(self):
        # the bin's power and everything else, against a sine fitted in the time domain
        instants = sine_bench.FIRST_EDGE_NS + sine_bench.CLOCK_NS * (37 + 16 * SAMPLES)
        for phase in (0.0, 0.25, 0.5, 0.75):
            codes = numpy.array(sine_bench.ideal_codes(sine_bench.tone_level(instants, 1.0, phase), 1.0), dtype=float)
            angle = 2.0 * math.pi * sine_bench.TONE_BIN * SAMPLES / sine_bench.JUDGED
            basis = numpy.column_stack([numpy.ones(SAMPLES.size), numpy.sin(angle), numpy.cos(angle)])
            fit, *_ = numpy.linalg.lstsq(basis, codes, rcond=None)
            residual = codes - basis @ fit
            expected = 10 * math.log10((fit[1] ** 2 + fit[2] ** 2) / 2 / numpy.mean(residual ** 2))
            figures = sine_bench.comparison(codes, codes, codes)
            self.assertAlmostEqual(figures["sndr_ideal_db"], expected, places=6)
            self.assertAlmostEqual(sine_bench.error_power_lsb2(codes), numpy.mean(residual ** 2), places=9)
            self.assertGreater(figures["sndr_ideal_db"], 60.0)


class Phases(unittest.TestCase):
    def test_four_phases_interleave_on_any_first_edge(self):
        for first_edge in range(16):
            instants = sine_bench.FIRST_EDGE_NS + sine_bench.CLOCK_NS * (first_edge + 16 * SAMPLES)
            angles = []
            for phase in (0.0, 0.25, 0.5, 0.75):
                argument = (2 * math.pi * sine_bench.TONE_HZ * (instants - sine_bench.FIRST_EDGE_NS) * 1e-9
                            + sine_bench.tone_phase_rad(phase))
                angles += list(numpy.mod(argument, 2 * math.pi))
            steps = numpy.diff(numpy.sort(angles))
            numpy.testing.assert_allclose(steps, 2 * math.pi / 128, atol=1e-9)

    def test_four_phases_hold_four_sets_of_levels(self):
        # a record and the mirror image of another would convert the same levels
        for first_edge in range(16):
            instants = sine_bench.FIRST_EDGE_NS + sine_bench.CLOCK_NS * (first_edge + 16 * SAMPLES)
            sets = [numpy.sort(sine_bench.tone_level(instants, 1.0, phase)) for phase in (0.0, 0.25, 0.5, 0.75)]
            for first in range(4):
                for second in range(first + 1, 4):
                    self.assertGreater(numpy.max(numpy.abs(sets[first] - sets[second])), 1e-3)

    def test_phase_outside_the_spacing_fails(self):
        for phase in (-0.25, 1.0, math.nan):
            with self.assertRaises(sine_bench.BenchError):
                sine_bench.tone_phase_rad(phase)

    def test_deck_and_model_take_the_same_tone(self):
        deck = sine_bench.deck_parameters(0.5)
        model = sine_bench.model_arguments(0.5, 1300.25)
        self.assertIn(f"tone_phase={sine_bench.tone_phase_rad(0.5):.12f}", deck)
        self.assertIn(f"+tone_phase_rad={sine_bench.tone_phase_rad(0.5):.12f}", model)
        self.assertIn("tone_hz=468750.000000", deck)
        self.assertIn("+tone_hz=468750.000000", model)
        self.assertIn("+ready_delay_ns=1100.0000", model)
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.model_arguments(0.5, 150.0)

    def test_shifted_tone_gives_the_transistors_levels(self):
        # the model samples 2.1 ns before the transistors; its tone must start 2.1 ns earlier
        args = sine_bench.model_arguments(0.5, 1300.25, -2.1)
        self.assertIn("+tone_start_ns=29.1500", args)
        self.assertIn("+tone_start_ns=31.2500", sine_bench.model_arguments(0.5, 1300.25))
        start_ns = float([arg for arg in args if arg.startswith("+tone_start_ns=")][0].split("=")[1])
        transistor_ns = numpy.array([1231.25, 2231.27, 3231.26])
        model_ns = transistor_ns - 2.1
        phase_rad = sine_bench.tone_phase_rad(0.5)
        model_levels = 0.5 + 0.5 * numpy.sin(2.0 * math.pi * sine_bench.TONE_HZ * (model_ns - start_ns) * 1e-9 + phase_rad)
        numpy.testing.assert_allclose(model_levels, sine_bench.tone_level(transistor_ns, 1.0, 0.5), atol=1e-12)
        for shift_ns in (6.0, math.nan):
            with self.assertRaises(sine_bench.BenchError):
                sine_bench.model_arguments(0.5, 1300.25, shift_ns)


class Figures(unittest.TestCase):
    def test_harmonic_of_known_size(self):
        codes = 511.5 + tone(400.0, 15) + tone(4.0, 3, 0.3)
        self.assertAlmostEqual(adc_metrics.sndr_db(codes, 15), 40.0, places=9)
        self.assertAlmostEqual(sine_bench.error_power_lsb2(codes), 8.0, places=9)
        self.assertAlmostEqual(sine_bench.beyond_quantisation_lsb(codes), math.sqrt(8.0 - 1.0 / 12.0), places=9)

    def test_beyond_quantisation_keeps_its_sign(self):
        above = 511.5 + tone(500.0, 15) + tone(math.sqrt(2 * (1.0 / 12.0 + 0.25)), 7)
        below = 511.5 + tone(500.0, 15) + tone(math.sqrt(2 * (1.0 / 12.0 - 0.04)), 7)
        self.assertAlmostEqual(sine_bench.beyond_quantisation_lsb(above), 0.5, places=9)
        self.assertAlmostEqual(sine_bench.beyond_quantisation_lsb(below), -0.2, places=9)

    def test_lag_behind_the_instants(self):
        instants = sine_bench.FIRST_EDGE_NS + sine_bench.CLOCK_NS * (29 + 16 * SAMPLES)
        levels = sine_bench.tone_level(instants, 1.0, 0.25)
        late = sine_bench.ideal_codes(sine_bench.tone_level(instants - 9.7, 1.0, 0.25), 1.0)
        self.assertAlmostEqual(sine_bench.record_lag_ns(late, levels), 9.7, delta=0.2)
        early = sine_bench.ideal_codes(sine_bench.tone_level(instants + 4.0, 1.0, 0.25), 1.0)
        self.assertAlmostEqual(sine_bench.record_lag_ns(early, levels), -4.0, delta=0.2)
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.record_lag_ns(late[:16], levels)

    def test_swapped_records_are_caught(self):
        worse = 511.5 + tone(400.0, 15) + tone(4.0, 5)
        better = 511.5 + tone(400.0, 15) + tone(2.0, 5)
        figures = sine_bench.comparison(worse, better, better)
        self.assertAlmostEqual(figures["sndr_transistor_db"], 40.0, places=9)
        self.assertAlmostEqual(figures["sndr_model_db"], 46.0206, places=4)
        self.assertAlmostEqual(figures["sndr_model_less_transistor_db"], 6.0206, places=4)
        swapped = sine_bench.comparison(better, worse, better)
        self.assertAlmostEqual(swapped["sndr_model_less_transistor_db"], -6.0206, places=4)
        self.assertAlmostEqual(swapped["sndr_transistor_db"], 46.0206, places=4)

    def test_record_of_other_length_fails(self):
        codes = list(511.5 + tone(400.0, 15) + tone(2.0, 5))
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.comparison(codes + codes, codes, codes)
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.comparison(codes, codes, codes[:31])


class Records(unittest.TestCase):
    def test_good_record(self):
        record = sine_bench.read_record_file(case("good.txt"), sine_bench.TRANSISTOR_FIGURES)
        self.assertEqual(record["figures"], {"bias_ready_ns": 1100.38, "ready_ns": 1719.6, "trim_code": 41})
        self.assertEqual(len(record["codes"]), 33)
        self.assertEqual(record["codes"][:2], [236, 866])
        self.assertAlmostEqual(record["instants_ns"][0], 1969.5625)
        self.assertAlmostEqual(record["instants_ns"][32], 33969.5625)

    def test_model_record_needs_no_bias_ready(self):
        record = sine_bench.read_record_file(case("no_bias_ready.txt"), sine_bench.MODEL_FIGURES)
        self.assertEqual(record["figures"]["trim_code"], 41)

    def test_missing_or_garbled_record_fails(self):
        for name in ("empty.txt", "missing_conversion.txt", "short_run.txt", "code_1024.txt", "garbled_code.txt",
                     "failed_instant.txt", "stale_instant.txt", "repeated_conversion.txt", "failed_bias_ready.txt",
                     "no_bias_ready.txt", "no_such_file.txt"):
            with self.subTest(name=name):
                with self.assertRaises(sine_bench.BenchError):
                    sine_bench.read_record_file(case(name), sine_bench.TRANSISTOR_FIGURES)

    def test_stray_line_fails(self):
        with open(case("good.txt")) as handle:
            text = handle.read()
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.read_record(text + "Error: measure t_valid failed\n", sine_bench.TRANSISTOR_FIGURES, "t")

    def test_stop_is_located(self):
        log = "Warning: vmax\ndoAnalyses: TRAN:  Timestep too small; time = 2.65138e-05, timestep = 3.75e-22\n"
        self.assertAlmostEqual(sine_bench.stop_time_ns(log), 26513.8)
        self.assertIsNone(sine_bench.stop_time_ns("No. of Data Rows : 568\n"))

    def test_stopped_run_counts_only_its_own_codes(self):
        # after the stop the deck's measures repeat stale values
        with open(case("stopped.txt")) as handle:
            text = handle.read()
        where = sine_bench.where_stopped(26513.8, text)
        self.assertIn("26.5138 us, after 24 codes", where)
        self.assertIn("480.4 ns after conversion 25 sampled (cycle 11, clk low)", where)
        self.assertIn("after 23 codes, 19.6 ns before", sine_bench.where_stopped(25013.8, text))
        self.assertIn("before the first code", sine_bench.where_stopped(1500.0, text))


class Instants(unittest.TestCase):
    def test_largest_difference_in_both_orders(self):
        transistor, model = [1000.5, 2000.5, 3001.0], [1000.0, 2000.0, 3004.0]
        self.assertAlmostEqual(sine_bench.largest_instant_difference(transistor, model), 3.0)
        self.assertAlmostEqual(sine_bench.largest_instant_difference(model, transistor), -3.0)

    def test_different_counts_fail(self):
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.largest_instant_difference([1000.0, 2000.0], [1000.0])
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.largest_instant_difference([], [])

    def test_input_shift_is_the_mean_difference_with_its_sign(self):
        transistor, model = [1002.10, 2002.12, 3002.11], [1000.0, 2000.0, 3000.0]
        self.assertAlmostEqual(sine_bench.input_shift_ns(transistor, model), -2.11)
        self.assertAlmostEqual(sine_bench.input_shift_ns(model, transistor), 2.11)
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.input_shift_ns([1002.1, 2002.1, 3005.1], model)
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.input_shift_ns([], [])

    def test_code_differences_keep_their_sign(self):
        self.assertEqual(sine_bench.model_less_transistor([510, 20, 700], [511, 20, 699]), [1, 0, -1])
        self.assertEqual(sine_bench.model_less_transistor([511, 20, 699], [510, 20, 700]), [-1, 0, 1])
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.model_less_transistor([510, 20], [510])

    def test_model_takes_bias_ready_on_the_same_edge(self):
        # edges at 31.25 + 62.5 k; 1000 ns is taken at 1031.25 ns
        self.assertAlmostEqual(sine_bench.model_bias_ready_ns(1000.0), 1015.625)
        self.assertAlmostEqual(sine_bench.model_bias_ready_ns(1030.0), 1015.625)
        self.assertAlmostEqual(sine_bench.model_bias_ready_ns(1032.0), 1078.125)
        with self.assertRaises(sine_bench.BenchError):
            sine_bench.model_bias_ready_ns(math.nan)


if __name__ == "__main__":
    unittest.main()
