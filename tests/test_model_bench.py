import cmath
import math
import os
import re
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


HELD = [(0.02, -6.2), (0.5, -6.8), (0.98, -6.5)]
# a small-signal lag with a peak of 1.4 ns near 0.6 V, as the lag deck gives at ss
LAGS = [(0.025 * point, 13.8 + 1.4 * math.exp(-((0.025 * point - 0.6) / 0.05) ** 2)) for point in range(41)]
OUTER = 0.5 * math.sin(3 * math.pi / 8)     # the outermost pairs of the sampler deck's sine


def offset_of(level):
    # flat beyond the outermost pairs, whose terms the zero-slope samples at the ends take
    level = min(max(level, 0.5 - OUTER), 0.5 + OUTER)
    return -0.33 - 0.1 * level + 0.05 * level ** 2


def even_of(level):
    level = min(max(level, 0.5 - OUTER), 0.5 + OUTER)
    return 0.3 - 0.2 * (level - 0.4) ** 2


def known_error(level, slope_mv_per_ns, curvature, held=HELD, lags=LAGS):
    lag = model_bench.moving_lag(lags, level, slope_mv_per_ns) + offset_of(level)
    return (model_bench.table_value(held, level, 1) - lag * slope_mv_per_ns + even_of(level) * slope_mv_per_ns ** 2
            + model_bench.curvature_error_mv(lag, curvature))


def sine_errors(held=HELD, lags=LAGS):
    """The sampler deck's sine samples with known terms: held pedestal, moving lag with its
    offset, even term and the curvature's tracking error."""
    references = model_bench.sine_references(1.0, model_bench.SAMPLER_SINE_SAMPLES)
    levels = [level for level, _ in references]
    slopes = [slope for _, slope in references]
    curvatures = [model_bench.sine_curvature(level, 1.0) for level in levels]
    errors = [known_error(level, slope * 1000, curvature, held, lags)
              for level, slope, curvature in zip(levels, slopes, curvatures)]
    return levels, slopes, curvatures, errors


def phasor_lines(lags_ns, top=0.0):
    """The lag deck's phasors for plates that lag the drive by each given lag at the tone."""
    omega = 2 * math.pi * model_bench.SAMPLER_TONE_HZ * 1e-9
    lines = []
    for index, lag in enumerate(lags_ns):
        plate = cmath.exp(-1j * omega * lag)
        nodes = [("top", top * plate), ("vcm", 0j)] + [(name, plate) for name in model_bench.PLATES]
        for node, value in nodes:
            lines.append(f"point {index} {node} {value.real:.12g} {value.imag:.12g}")
    return "\n".join(lines) + "\n"


class SmallSignalLag(unittest.TestCase):
    ARRAY = {"plate_ff": {plate: (1.0 if plate == "bt" else 2.0 ** int(plate[1:])) for plate in model_bench.PLATES},
             "sum_ff": 1024.0, "parasitic_ff": 1024.0}

    def test_known_lag_at_every_level(self):
        lags = [13.8 + 0.01 * index for index in range(model_bench.LAG_POINTS)]
        table = model_bench.lag_table(phasor_lines(lags), self.ARRAY)
        self.assertEqual(len(table), 41)
        self.assertAlmostEqual(table[0][0], 0.0)
        self.assertAlmostEqual(table[-1][0], 1.0)
        for (level, lag), expected in zip(table, lags):
            self.assertAlmostEqual(lag, expected, places=6)

    def test_top_plate_counts_over_the_plates_share(self):
        # a top plate that follows the plates by a tenth reads the held charge 20% smaller, in phase
        lags = [10.0] * model_bench.LAG_POINTS
        table = model_bench.lag_table(phasor_lines(lags, top=0.1), self.ARRAY)
        self.assertAlmostEqual(table[7][1], 10.0, places=6)

    def test_lead_missing_or_garbled_fails(self):
        lags = [10.0] * model_bench.LAG_POINTS
        for text in (phasor_lines([-1.0] + lags[1:]), phasor_lines(lags[:-1]),
                     phasor_lines(lags).replace("point 3 b5 ", "point 3 b5 x"),
                     re.sub(r"point 3 b5 .*", "point 3 b5 nan 0", phasor_lines(lags)),
                     phasor_lines(lags) + "point 3 b5 1 0\n"):
            with self.assertRaises(model_bench.BenchError):
                model_bench.lag_table(text, self.ARRAY)

    def test_moving_input_takes_an_earlier_level(self):
        # on a lag of 10 + 2 * level ns, a rising input at 0.5 V and 1 mV/ns takes the lag that
        # the input had LAG_SHIFT lags earlier, a falling one a later level's
        lags = [(0.0, 10.0), (1.0, 12.0)]
        shift = model_bench.LAG_SHIFT * 11.0 / 1000
        self.assertAlmostEqual(model_bench.moving_lag(lags, 0.5, 1.0), 11.0 - 2 * shift)
        self.assertAlmostEqual(model_bench.moving_lag(lags, 0.5, -1.0), 11.0 + 2 * shift)
        self.assertAlmostEqual(model_bench.moving_lag(lags, 0.5, 0.0), 11.0)


class SampledErrorTable(unittest.TestCase):
    def test_known_terms_at_every_level(self):
        levels, slopes, curvatures, errors = sine_errors()
        table = model_bench.error_table(levels, slopes, curvatures, errors, HELD, LAGS)
        self.assertEqual(len(table), 9)
        self.assertEqual([row[0] for row in table], sorted(row[0] for row in table))
        for level, offset, even in table[1:-1]:
            self.assertAlmostEqual(offset, offset_of(level), places=6)
            self.assertAlmostEqual(even, even_of(level), places=6)
        # the lone samples at the ends take the terms of their neighbours
        self.assertEqual(table[0][1:], table[1][1:])
        self.assertEqual(table[-1][1:], table[-2][1:])
        residual = model_bench.end_residual_mv(levels, slopes, curvatures, errors, HELD, LAGS, table)
        self.assertAlmostEqual(residual, 0.0, places=6)

    def test_terms_give_back_the_samples(self):
        # the model's reading of the table at the deck's own samples is the deck's error
        levels, slopes, curvatures, errors = sine_errors()
        table = model_bench.error_table(levels, slopes, curvatures, errors, HELD, LAGS)
        for level, slope, curvature, error in zip(levels, slopes, curvatures, errors):
            slope *= 1000
            lag = model_bench.moving_lag(LAGS, level, slope) + model_bench.table_value(table, level, 1)
            model = (model_bench.table_value(HELD, level, 1) - lag * slope
                     + model_bench.table_value(table, level, 2) * slope ** 2
                     + model_bench.curvature_error_mv(lag, curvature))
            self.assertAlmostEqual(model, error, places=5)

    def test_lag_and_even_term_have_their_signs(self):
        # an input read 2 ns late on a rising edge of 1 mV/ns is 2 mV low, and 0.5 mV on both
        # slopes beyond the held -1 mV is an even term of 0.5 ns^2/mV; with 1.5 ns of small-signal
        # lag the offset is the other 0.5 ns
        held = [(0.0, -1.0), (1.0, -1.0)]
        for lags, offset in (([(0.0, 0.0), (1.0, 0.0)], 2.0), ([(0.0, 1.5), (1.0, 1.5)], 0.5)):
            table = model_bench.error_table([0.3, 0.3], [0.001, -0.001], [0.0, 0.0], [-2.5, 1.5], held, lags)
            self.assertEqual(len(table), 1)
            self.assertAlmostEqual(table[0][1], offset)
            self.assertAlmostEqual(table[0][2], 0.5)
        table = model_bench.error_table([0.3, 0.3], [0.001, -0.001], [0.0, 0.0], [-3.5, 0.5], held,
                                        [(0.0, 0.0), (1.0, 0.0)])
        self.assertAlmostEqual(table[0][2], -0.5)

    def test_pedestal_comes_from_the_held_input(self):
        # the same sine against a held pedestal 1 mV higher gives an even term 1 mV lower at each slope
        levels, slopes, curvatures, errors = sine_errors()
        higher = [(level, pedestal + 1.0) for level, pedestal in HELD]
        table = model_bench.error_table(levels, slopes, curvatures, errors, higher, LAGS)
        for (level, offset, even), slope in zip(table[1:-1], [0.5891, 1.0885, 1.4222, 1.5394, 1.4222, 1.0885, 0.5891]):
            self.assertAlmostEqual(offset, offset_of(level), places=4)
            self.assertAlmostEqual(even, even_of(level) - 1.0 / slope ** 2, places=3)
        residual = model_bench.end_residual_mv(levels, slopes, curvatures, errors, higher, LAGS, table)
        self.assertAlmostEqual(residual, -1.0, places=6)

    def test_small_signal_lag_finds_the_peak(self):
        # between the sine's levels the lag deck's peak near 0.6 V is what the pairs alone miss
        levels, slopes, curvatures, errors = sine_errors()
        flat = [(0.0, 0.0), (1.0, 0.0)]
        pairs_only = model_bench.error_table(levels, slopes, curvatures, errors, HELD, flat)
        with_lags = model_bench.error_table(levels, slopes, curvatures, errors, HELD, LAGS)
        true_lag = model_bench.moving_lag(LAGS, 0.6, 1.0) + offset_of(0.6)
        self.assertAlmostEqual(model_bench.moving_lag(LAGS, 0.6, 1.0) + model_bench.table_value(with_lags, 0.6, 1),
                               true_lag, delta=0.01)
        self.assertGreater(true_lag - model_bench.table_value(pairs_only, 0.6, 1), 0.8)

    def test_curvature_is_taken_out(self):
        # the sine's curvature bends the ends by the lag squared times v'', about 0.86 mV at 13.5 ns
        self.assertAlmostEqual(model_bench.curvature_error_mv(13.5, model_bench.sine_curvature(1.0, 1.0)),
                               -0.5 * (13.5 * 2 * math.pi * 490e3 * 1e-9) ** 2 * 1000, places=9)
        self.assertAlmostEqual(model_bench.curvature_error_mv(13.5, model_bench.sine_curvature(0.0, 1.0)), 0.864,
                               places=3)
        levels, slopes, curvatures, errors = sine_errors()
        table = model_bench.error_table(levels, slopes, curvatures, errors, HELD, LAGS)
        flat = model_bench.error_table(levels, slopes, [0.0] * len(levels), errors, HELD, LAGS)
        self.assertGreater(abs(flat[1][2] - table[1][2]), 0.5)

    def test_swapped_slopes_fail(self):
        levels, slopes, curvatures, errors = sine_errors()
        with self.assertRaises(model_bench.BenchError):
            model_bench.error_table(levels, [-slope for slope in slopes], curvatures, errors, HELD, LAGS)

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
        self.assertLess(model_bench.sine_curvature(0.9, 1.0), 0.0)

    def test_unpaired_or_missing_samples_fail(self):
        held = [(0.0, 0.0), (1.0, 0.0)]
        lags = [(0.0, 10.0), (1.0, 10.0)]
        for levels, slopes, errors in (([0.3], [0.001], [1.0]), ([0.3, 0.3], [0.001, 0.002], [1.0, 2.0]),
                                       ([0.0, 1.0], [0.0, 0.0], [1.0, 2.0]), ([0.3, 0.3], [0.001], [1.0, 2.0]),
                                       ([], [], [])):
            with self.assertRaises(model_bench.BenchError):
                model_bench.error_table(levels, slopes, [0.0] * len(levels), errors, held, lags)
        for no_held, no_lags in (([], lags), (held, [])):
            with self.assertRaises(model_bench.BenchError):
                model_bench.error_table([0.3, 0.3], [0.001, -0.001], [0.0, 0.0], [-12.0, 12.0], no_held, no_lags)
        levels, slopes, curvatures, errors = sine_errors()
        with self.assertRaises(model_bench.BenchError):
            model_bench.error_table(levels[:-1], slopes[:-1], curvatures[:-1], errors[:-1], HELD, LAGS)
        table = model_bench.error_table([0.3, 0.3], [0.001, -0.001], [0.0, 0.0], [-12.0, 12.0], held, lags)
        with self.assertRaises(model_bench.BenchError):
            model_bench.end_residual_mv([0.3, 0.3], [0.001, -0.001], [0.0, 0.0], [-12.0, 12.0], held, lags, table)


class HeldAndFirst(unittest.TestCase):
    ARRAY = SampledInput.ARRAY

    def held_lines(self, errors_mv):
        rows = [[0.5, 0.5] + [level + error / 1000.0] * 11 for level, error in zip(model_bench.HELD_LEVELS, errors_mv)]
        return sample_lines(rows)

    def test_known_held_errors(self):
        errors = [-9.2 - 0.1 * index for index in range(len(model_bench.HELD_LEVELS))]
        table = model_bench.held_table(self.held_lines(errors), self.ARRAY)
        self.assertEqual([level for level, _ in table], list(model_bench.HELD_LEVELS))
        for (_, error), expected in zip(table, errors):
            self.assertAlmostEqual(error, expected, places=6)

    def test_missing_held_sample_fails(self):
        errors = [-9.2] * len(model_bench.HELD_LEVELS)
        last = len(errors) - 1
        with self.assertRaises(model_bench.BenchError):
            text = self.held_lines(errors).replace(f"sample {last} b9", f"sample {last} bx")
            model_bench.held_table(text, self.ARRAY)

    def test_first_extra_is_beyond_the_held_error(self):
        _, _, _, errors = sine_errors()
        levels = [level for level, _ in model_bench.sine_references(1.0, model_bench.SAMPLER_SINE_SAMPLES)]
        values = [0.98 - 0.0062] + [level + error / 1000 for level, error in zip(levels, errors)]
        # the top plate falls from 8.64 to 8.50 mV between the reads, 0.4 mV/us
        log = "trim_pedestal_mv = 8.5015\ntrim_first_mv = 8.64\n" + sample_lines(
            [[0.5, 0.5] + [value] * 11 for value in values])
        terms = model_bench.sampler(log, self.ARRAY, 1.0, HELD, LAGS)
        self.assertAlmostEqual(terms["first_error_mv"], -6.2, places=6)
        self.assertAlmostEqual(terms["first_extra_mv"], 0.3, places=6)
        self.assertAlmostEqual(terms["drift_mv_per_us"], -0.4, places=9)
        self.assertAlmostEqual(terms["trim_pedestal_mv"], 8.64 + 0.4 * 0.09375, places=9)
        self.assertAlmostEqual(terms["end_residual_mv"], 0.0, places=5)
        with self.assertRaises(model_bench.BenchError):
            model_bench.sampler(log.replace("trim_first_mv", "trim_last_mv"), self.ARRAY, 1.0, HELD, LAGS)
        self.assertIs(terms["held_table"], HELD)
        self.assertIs(terms["lag_table"], LAGS)
        for level, offset, even in terms["error_table"][1:-1]:
            self.assertAlmostEqual(offset, offset_of(level), places=4)
            self.assertAlmostEqual(even, even_of(level), places=4)

    def test_held_inputs_read_the_first_sample_alone(self):
        # the agreement bench's deck stops after the first sample, and the tables stay empty
        log = "trim_pedestal_mv = 8.5015\ntrim_first_mv = 8.64\n" + sample_lines([[0.5, 0.5] + [0.98 - 0.0062] * 11])
        terms = model_bench.sampler(log, self.ARRAY, 1.0, HELD, None)
        self.assertAlmostEqual(terms["first_error_mv"], -6.2, places=6)
        self.assertAlmostEqual(terms["first_extra_mv"], 0.3, places=6)
        self.assertAlmostEqual(terms["drift_mv_per_us"], -0.4, places=9)
        self.assertEqual((terms["error_table"], terms["lag_table"]), ([], []))
        args = [arg for arg in model_bench.plusargs({
            "vref": 1.0, "array": Plusargs.ARRAY, "sampler": terms,
            "comparator": {"threshold_mv": -0.5, "trim_step_mv": 1.0, "trim_step_up_mv": 0.97,
                           "half_step_mv": 0.5, "noise_mv": 0.1, "kick_mv": -0.19}})]
        self.assertIn("+lag_points=0", args)
        self.assertIn("+sine_points=0", args)
        with self.assertRaises(model_bench.BenchError):
            model_bench.sampler(log.replace("sample 0 b9", "sample 0 bx"), self.ARRAY, 1.0, HELD, None)
        with self.assertRaises(KeyError):
            terms["end_residual_mv"]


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
    ARRAY = {"units": {plate: 1 for plate in model_bench.PLATES}, "unit_ff": 11.7, "unit_area_um2": 7.5,
             "plate_ff": {plate: 11.7 for plate in model_bench.PLATES}, "parasitic_ff": 900.0}

    def test_new_terms_reach_the_model(self):
        parameters = {
            "vref": 1.0, "array": self.ARRAY,
            "comparator": {"threshold_mv": -0.5, "trim_step_mv": 1.0, "trim_step_up_mv": 0.97, "half_step_mv": 0.5,
                           "noise_mv": 0.1, "kick_mv": -0.19},
            "sampler": {"trim_pedestal_mv": 8.6, "drift_mv_per_us": 0.14, "first_extra_mv": 0.0, "first_level": 0.98,
                        "error_table": [(0.0, -0.3, 0.2), (1.0, -0.4, 0.26)],
                        "lag_table": [(0.0, 13.8), (0.5, 14.1), (1.0, 13.9)],
                        "held_table": [(0.02, -9.26), (0.5, -9.28), (0.98, -9.29)]},
        }
        args = model_bench.plusargs(parameters)
        for expected in ("+kick_mv=-0.190000", "+trim_step_up_mv=0.970000", "+drift_mv_per_us=0.140000",
                         "+held_points=3", "+held_level0=0.020000",
                         "+held_pedestal0_mv=-9.260000", "+held_level2=0.980000", "+held_pedestal2_mv=-9.290000",
                         "+lag_points=3", "+lag_level1=0.500000", "+lag1_ns=14.100000",
                         f"+lag_shift={model_bench.LAG_SHIFT:.6f}", "+sine_points=2", "+sine_level1=1.000000",
                         "+offset1_ns=-0.400000", "+even1_ns2_per_mv=0.260000"):
            self.assertIn(expected, args)
        self.assertFalse([arg for arg in args if arg.startswith("+pedestal")])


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
