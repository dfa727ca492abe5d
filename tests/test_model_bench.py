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


class HeldAndFirst(unittest.TestCase):
    ARRAY = SampledInput.ARRAY

    def held_lines(self, errors_mv):
        rows = [[0.5, 0.5] + [level + error / 1000.0] * 11 for level, error in zip(model_bench.HELD_LEVELS, errors_mv)]
        return sample_lines(rows)

    def test_known_held_errors(self):
        table = model_bench.held_table(self.held_lines([-9.2, -9.3, -9.5]), self.ARRAY)
        self.assertEqual([level for level, _ in table], list(model_bench.HELD_LEVELS))
        for (_, error), expected in zip(table, [-9.2, -9.3, -9.5]):
            self.assertAlmostEqual(error, expected, places=6)

    def test_missing_held_sample_fails(self):
        with self.assertRaises(model_bench.BenchError):
            text = self.held_lines([-9.2, -9.3, -9.5]).replace("sample 2 b9", "sample 2 bx")
            model_bench.held_table(text, self.ARRAY)

    def test_first_extra_is_beyond_the_held_error(self):
        references = model_bench.sine_references(1.0, model_bench.SAMPLER_SINE_SAMPLES)
        values = [0.98 - 0.0091] + [level + (pedestal_of(level) - lag_of(level) * slope * 1000) / 1000
                                    for level, slope in references]
        # the top plate falls from 8.64 to 8.50 mV between the reads, 0.4 mV/us
        log = "trim_pedestal_mv = 8.5015\ntrim_first_mv = 8.64\n" + sample_lines(
            [[0.5, 0.5] + [value] * 11 for value in values])
        held = [(0.02, -9.0), (0.5, -9.2), (0.98, -9.4)]
        terms = model_bench.sampler(log, self.ARRAY, 1.0, held)
        self.assertAlmostEqual(terms["first_error_mv"], -9.1, places=6)
        self.assertAlmostEqual(terms["first_extra_mv"], 0.3, places=6)
        self.assertAlmostEqual(terms["drift_mv_per_us"], -0.4, places=9)
        self.assertAlmostEqual(terms["trim_pedestal_mv"], 8.64 + 0.4 * 0.09375, places=9)
        with self.assertRaises(model_bench.BenchError):
            model_bench.sampler(log.replace("trim_first_mv", "trim_last_mv"), self.ARRAY, 1.0, held)
        self.assertIs(terms["held_table"], held)
        for level, pedestal, lag in terms["error_table"]:
            self.assertAlmostEqual(pedestal, pedestal_of(level), places=6)


def kick_log(at_32, at_40):
    return f"floating_offset_mv = {at_32}\nfloating_offset_40_mv = {at_40}\n"


class Kick(unittest.TestCase):
    def test_shift_against_the_bench_and_the_upper_step(self):
        terms = model_bench.kick(kick_log(-0.711, 7.489), -0.523)
        self.assertAlmostEqual(terms["kick_mv"], -0.188)
        self.assertAlmostEqual(terms["trim_step_up_mv"], 1.025)
        terms = model_bench.kick(kick_log(2.5, 7.9), 3.0)
        self.assertAlmostEqual(terms["kick_mv"], -0.5)
        self.assertAlmostEqual(terms["trim_step_up_mv"], 0.675)

    def test_searches_at_their_window_edges_fail(self):
        edge = model_bench.KICK_WINDOW_MV * (1 - 1 / 2 ** model_bench.KICK_STEPS)
        for value in (edge, -edge):
            with self.assertRaises(model_bench.BenchError):
                model_bench.kick(kick_log(value, value + 8.0), 0.0)
        low, high = model_bench.KICK_UPPER_WINDOW_MV
        half_step = (high - low) / 2 ** (model_bench.KICK_STEPS + 1)
        for rise in (low + half_step, high - half_step):
            with self.assertRaises(model_bench.BenchError):
                model_bench.kick(kick_log(1.0, 1.0 + rise), 0.0)
        terms = model_bench.kick(kick_log(edge - 0.05, edge - 0.05 + low + 0.05), 0.0)
        self.assertAlmostEqual(terms["kick_mv"], edge - 0.05)

    def test_missing_or_garbled_fails(self):
        for text in ("", "floating_offset_mv = 1\n", kick_log("nan", 8.0), kick_log(1.0, "x")):
            with self.assertRaises(model_bench.BenchError):
                model_bench.kick(text, 0.0)

    def test_top_plate_width(self):
        # a top plate of one unit is the unit, and a corner's density scales the capacitance, not the size
        for scale in (1.0, 1.1):
            unit_ff = scale * (1.5 * 2.74 ** 2 + 0.16 * 2.74)
            big_ff = scale * (1.5 * 94.3 ** 2 + 0.16 * 94.3)
            for total_ff, width in ((unit_ff, 2.74), (big_ff, 94.3)):
                array = {"unit_size_um": (2.74, 2.74), "unit_ff": unit_ff, "sum_ff": total_ff / 2,
                         "parasitic_ff": total_ff / 2}
                self.assertAlmostEqual(model_bench.top_plate_width_um(array), width, places=6)
        with self.assertRaises(model_bench.BenchError):
            model_bench.top_plate_width_um({"unit_size_um": (2.74, 2.74), "unit_ff": 11.7, "sum_ff": 0.0,
                                            "parasitic_ff": 0.0})


class Array(unittest.TestCase):
    def test_units_and_size(self):
        with open(os.path.join(CASES, "known.spice")) as handle:
            units, size = model_bench.array_units(handle.read())
        self.assertEqual((units["b2"], units["b1"], units["b0"], units["bt"], units["b9"]), (4, 2, 1, 1, 0))
        self.assertAlmostEqual(size[0], 2.74)
        self.assertAlmostEqual(size[1], 2.74)

    def capacitance_log(self, total_ff=1100.0):
        # known.spice holds b2, b1, b0 and bt; the deck prints a plate for every name
        values = {"b0": 12.0, "b1": 24.5, "b2": 48.0, "bt": 11.9}
        lines = [f"c_{plate} = {values.get(plate, 0.0)}" for plate in model_bench.PLATES]
        return "\n".join(["unit_ff = 11.7", f"total_ff = {total_ff}"] + lines) + "\n"

    def test_array_from_the_capacitance_log(self):
        with open(os.path.join(CASES, "known.spice")) as handle:
            array = model_bench.array_parameters(self.capacitance_log(), handle.read())
        self.assertAlmostEqual(array["sum_ff"], 96.4)
        self.assertEqual(array["unit_size_um"], (2.74, 2.74))
        self.assertAlmostEqual(array["parasitic_ff"], 1100.0 - 96.4)
        self.assertAlmostEqual(array["unit_area_um2"], 2.74 * 2.74)
        args = model_bench.array_plusargs(array)
        self.assertIn("+units_b2=4", args)
        self.assertIn("+wiring_b2=1.200000", args)
        self.assertIn("+wiring_b1=1.100000", args)
        self.assertIn("+wiring_bt=0.200000", args)
        self.assertIn("+parasitic_ff=1003.600000", args)

    def test_garbled_capacitance_log_fails(self):
        with open(os.path.join(CASES, "known.spice")) as handle:
            netlist = handle.read()
        with self.assertRaises(model_bench.BenchError):
            model_bench.array_parameters(self.capacitance_log("nan"), netlist)
        with self.assertRaises(model_bench.BenchError):
            model_bench.array_parameters(self.capacitance_log().replace("c_b9 = 0.0\n", ""), netlist)

    def test_units_of_two_sizes_fail(self):
        with open(os.path.join(CASES, "known.spice")) as handle:
            text = handle.read().replace("X4 top b0 cap_cmim l=2.74u w=2.74u", "X4 top b0 cap_cmim l=2.74u w=3u")
        with self.assertRaises(model_bench.BenchError):
            model_bench.array_units(text)


class DnlDraws(unittest.TestCase):
    def draws_text(self, count, msb_ff=512.0):
        plates = [2.0 ** bit for bit in range(9)] + [msb_ff, 1.0]
        return "".join(f"draw {index} " + " ".join(f"{value:.6f}" for value in plates) + "\n" for index in range(count))

    def test_known_worst_dnl(self):
        # an MSB one unit short makes code 512 one LSB narrow, about -1 LSB against the end points
        worst = model_bench.worst_dnl_of_draws(self.draws_text(model_bench.DNL_DRAWS, 511.0), 1.0)
        self.assertEqual(len(worst), model_bench.DNL_DRAWS)
        self.assertAlmostEqual(worst[0], 1.0, delta=0.01)
        ideal = model_bench.worst_dnl_of_draws(self.draws_text(model_bench.DNL_DRAWS), 1.0)
        self.assertAlmostEqual(max(ideal), 0.0, places=9)

    def test_wrong_number_of_draws_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.worst_dnl_of_draws(self.draws_text(model_bench.DNL_DRAWS - 1), 1.0)


class Plusargs(unittest.TestCase):
    def test_new_terms_reach_the_model(self):
        array = {"units": {plate: 1 for plate in model_bench.PLATES}, "unit_ff": 11.7, "unit_area_um2": 7.5,
                 "plate_ff": {plate: 11.7 for plate in model_bench.PLATES}, "parasitic_ff": 900.0}
        parameters = {
            "vref": 1.0, "array": array,
            "comparator": {"threshold_mv": -0.5, "trim_step_mv": 1.0, "trim_step_up_mv": 0.97, "half_step_mv": 0.5,
                           "noise_mv": 0.1, "kick_mv": -0.19},
            "sampler": {"trim_pedestal_mv": 8.6, "drift_mv_per_us": 0.14, "first_extra_mv": 0.0, "first_level": 0.98,
                        "error_table": [(0.0, -8.8, 9.6), (1.0, -9.7, 9.6)],
                        "held_table": [(0.02, -9.26), (0.5, -9.28), (0.98, -9.29)]},
        }
        args = model_bench.plusargs(parameters)
        for expected in ("+kick_mv=-0.190000", "+trim_step_up_mv=0.970000", "+drift_mv_per_us=0.140000",
                         "+held_points=3", "+held_level0=0.020000",
                         "+held_pedestal0_mv=-9.260000", "+held_level2=0.980000", "+held_pedestal2_mv=-9.290000"):
            self.assertIn(expected, args)


class Agreement(unittest.TestCase):
    IDEAL = [1002, 21, 769, 254, 513, 510]

    def test_signed_differences_in_either_order(self):
        transistors = list(zip(self.IDEAL, self.IDEAL))
        model = list(zip(self.IDEAL, [1003, 21, 769, 252, 513, 510]))
        self.assertEqual(agreement_bench.differences(transistors, model), [1, 0, 0, -2, 0, 0])
        self.assertEqual(agreement_bench.differences(model, transistors), [-1, 0, 0, 2, 0, 0])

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
