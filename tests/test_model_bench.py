import math
import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import agreement_bench  # noqa: E402
import model_bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "cdac_weights")
NODES = ["top", "vcm"] + model_bench.PLATES


def sample_lines(values):
    return "\n".join(f"sample {index} {node} = {value}" for index, row in enumerate(values)
                     for node, value in zip(NODES, row)) + "\n"


class Figures(unittest.TestCase):
    def test_known_figures(self):
        text = "noise\noffset_mv = -0.5234\nx = 3\nnoise_uv_rms = 116.7\n"
        self.assertEqual(model_bench.read_figures(text, ["offset_mv", "noise_uv_rms"], "t"),
                         {"offset_mv": -0.5234, "noise_uv_rms": 116.7})

    def test_missing_garbled_repeated_or_nan_fails(self):
        for text in ("offset_mv = 1\n", "offset_mv = 1\nnoise_uv_rms = abc\n",
                     "offset_mv = 1\nnoise_uv_rms = nan\n", "offset_mv = 1\noffset_mv = 2\nnoise_uv_rms = 3\n"):
            with self.assertRaises(model_bench.BenchError):
                model_bench.read_figures(text, ["offset_mv", "noise_uv_rms"], "t")

    def test_samples_in_order_and_missing_node_fails(self):
        rows = [[0.5 + index] + [index] * 12 for index in range(2)]
        samples = model_bench.read_samples(sample_lines(rows), 2, "t")
        self.assertEqual(samples[1]["top"], 1.5)
        self.assertEqual(samples[0]["b9"], 0.0)
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_samples(sample_lines(rows), 3, "t")
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_samples(sample_lines(rows).replace("sample 1 bt = 1\n", ""), 2, "t")


class SampledInput(unittest.TestCase):
    ARRAY = {"plate_ff": {plate: (1.0 if plate == "bt" else 2.0 ** int(plate[1:])) for plate in model_bench.PLATES},
             "sum_ff": 1024.0, "parasitic_ff": 1024.0}

    def test_plates_at_the_input_and_top_at_vcm(self):
        sample = {"top": 0.5, "vcm": 0.5, **{plate: 0.3 for plate in model_bench.PLATES}}
        self.assertAlmostEqual(model_bench.sampled_inputs([sample], self.ARRAY)[0], 0.3)

    def test_top_plate_rise_reads_low_over_the_plates_share(self):
        # a 10 mV rise of the top plate with the plates making up half of it is 20 mV of input
        sample = {"top": 0.51, "vcm": 0.5, **{plate: 0.3 for plate in model_bench.PLATES}}
        self.assertAlmostEqual(model_bench.sampled_inputs([sample], self.ARRAY)[0], 0.28)

    def test_plates_weighted_by_capacitance(self):
        sample = {"top": 0.5, "vcm": 0.5, **{plate: 0.0 for plate in model_bench.PLATES}}
        sample["b9"] = 1.0
        self.assertAlmostEqual(model_bench.sampled_inputs([sample], self.ARRAY)[0], 0.5)


def pedestal_of(level):
    return -8.0 + 0.5 * level - 0.2 * level ** 2


def lag_of(level):
    return 9.5 + 0.7 * level - 0.5 * level ** 2


class SampledErrorTable(unittest.TestCase):
    def table(self):
        references = model_bench.sine_references(1.0, 16)
        levels = [level for level, _ in references]
        slopes = [slope for _, slope in references]
        errors = [pedestal_of(level) - lag_of(level) * slope * 1000 for level, slope in references]
        return model_bench.error_table(levels, slopes, errors)

    def test_known_terms_at_every_level(self):
        table = self.table()
        self.assertEqual(len(table), 9)
        self.assertEqual([row[0] for row in table], sorted(row[0] for row in table))
        for level, pedestal, lag in table:
            self.assertAlmostEqual(pedestal, pedestal_of(level), places=9)
            if 0.0 < level < 1.0:
                self.assertAlmostEqual(lag, lag_of(level), places=9)
        # the lone samples at the ends take the lag of their neighbours
        self.assertAlmostEqual(table[0][2], table[1][2])
        self.assertAlmostEqual(table[-1][2], table[-2][2])

    def test_lag_has_the_sign_of_a_delay(self):
        # an input read 2 ns late on a rising edge of 1 mV/ns is 2 mV low
        table = model_bench.error_table([0.3, 0.3], [0.001, -0.001], [-2.0, 2.0])
        self.assertEqual(table, [(0.3, 0.0, 2.0)])

    def test_reading_between_levels(self):
        table = [(0.0, 1.0, 10.0), (0.5, 2.0, 12.0), (1.0, 0.0, 11.0)]
        self.assertAlmostEqual(model_bench.table_value(table, 0.25, 1), 1.5)
        self.assertAlmostEqual(model_bench.table_value(table, 0.75, 2), 11.5)
        self.assertAlmostEqual(model_bench.table_value(table, -0.1, 1), 1.0)
        self.assertAlmostEqual(model_bench.table_value(table, 1.2, 2), 11.0)

    def test_sine_references(self):
        references = model_bench.sine_references(1.0, 16)
        self.assertAlmostEqual(references[0][0], 0.5)
        self.assertAlmostEqual(references[4][0], 1.0)
        self.assertAlmostEqual(references[12][0], 0.0)
        self.assertAlmostEqual(references[0][1], 0.5 * 2 * math.pi * 490e3 * 1e-9)
        self.assertAlmostEqual(references[8][1], -references[0][1])

    def test_unpaired_or_missing_samples_fail(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.error_table([0.3], [0.001], [1.0])
        with self.assertRaises(model_bench.BenchError):
            model_bench.error_table([0.3, 0.3], [0.001, 0.002], [1.0, 2.0])
        with self.assertRaises(model_bench.BenchError):
            model_bench.error_table([0.0, 1.0], [0.0, 0.0], [1.0, 2.0])
        with self.assertRaises(model_bench.BenchError):
            model_bench.error_table([0.3, 0.3], [0.001], [1.0, 2.0])


class Array(unittest.TestCase):
    def test_units_and_size(self):
        with open(os.path.join(CASES, "known.spice")) as handle:
            units, size = model_bench.array_units(handle.read())
        self.assertEqual((units["b2"], units["b1"], units["b0"], units["bt"], units["b9"]), (4, 2, 1, 1, 0))
        self.assertAlmostEqual(size[0], 2.74)
        self.assertAlmostEqual(size[1], 2.74)

    def test_units_of_two_sizes_fail(self):
        with open(os.path.join(CASES, "known.spice")) as handle:
            text = handle.read().replace("X4 top b0 cap_cmim l=2.74u w=2.74u", "X4 top b0 cap_cmim l=2.74u w=3u")
        with self.assertRaises(model_bench.BenchError):
            model_bench.array_units(text)


class Agreement(unittest.TestCase):
    IDEAL = [1002, 21, 769, 254, 513, 510]

    def test_largest_difference_in_either_order(self):
        transistors = list(zip(self.IDEAL, self.IDEAL))
        model = list(zip(self.IDEAL, [1003, 21, 769, 252, 513, 510]))
        self.assertEqual(agreement_bench.largest_difference(transistors, model), 2)
        self.assertEqual(agreement_bench.largest_difference(model, transistors), 2)
        self.assertEqual(agreement_bench.largest_difference(transistors, transistors), 0)

    def test_different_inputs_fail(self):
        transistors = list(zip(self.IDEAL, self.IDEAL))
        with self.assertRaises(ValueError):
            agreement_bench.largest_difference(transistors, transistors[:5])
        with self.assertRaises(ValueError):
            agreement_bench.largest_difference(transistors, list(zip(self.IDEAL[::-1], self.IDEAL)))


if __name__ == "__main__":
    unittest.main()
