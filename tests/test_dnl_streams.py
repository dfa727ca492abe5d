import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import dnl_streams  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class Generator(unittest.TestCase):
    def test_known_states(self):
        # Icarus left the seed at -1455964620 after one $dist_normal draw from 1000, four steps
        self.assertEqual(dnl_streams.lcg_jump(1000, 0), 1000)
        self.assertEqual(dnl_streams.lcg_jump(1000, 1), 69069001)
        self.assertEqual(dnl_streams.lcg_jump(1000, 2), 3113131510 - (1 << 32))
        self.assertEqual(dnl_streams.lcg_jump(1000, 4), -1455964620)

    def test_jumps_add_up_and_the_cycle_closes(self):
        middle = dnl_streams.lcg_jump(-77, 123_456)
        self.assertEqual(dnl_streams.lcg_jump(middle, 654_321), dnl_streams.lcg_jump(-77, 777_777))
        self.assertEqual(dnl_streams.lcg_jump(1000, 1 << 32), 1000)
        self.assertNotEqual(dnl_streams.lcg_jump(1000, 1 << 31), 1000)

    def test_seeds_are_the_stream_starts(self):
        self.assertEqual(len(dnl_streams.SEEDS), 10)
        for index, seed in enumerate(dnl_streams.SEEDS, start=1):
            self.assertEqual(seed, dnl_streams.lcg_jump(dnl_streams.BENCH_SEED, index * dnl_streams.STREAM_STEPS))
        # every stream, the bench's included, fits in the generator's cycle without wrapping
        self.assertLess(11 * dnl_streams.STREAM_STEPS, 1 << 32)
        self.assertNotIn(dnl_streams.BENCH_SEED, dnl_streams.SEEDS)


class Figures(unittest.TestCase):
    def test_spread_in_either_order(self):
        for figures in ([0.30, 0.37, 0.32], [0.37, 0.32, 0.30]):
            lowest, highest, mean = dnl_streams.spread(figures)
            self.assertAlmostEqual(lowest, 0.30)
            self.assertAlmostEqual(highest, 0.37)
            self.assertAlmostEqual(mean, 0.33)

    def test_no_figures_fail(self):
        with self.assertRaises(ValueError):
            dnl_streams.spread([])

    def test_report(self):
        text = dnl_streams.report("tt", 0.284, [(11, 0.31), (-12, 0.35)])
        lines = text.splitlines()
        self.assertIn("bench_dnl_p997_lsb = 0.2840", lines)
        self.assertIn("stream 2 seed -12 dnl_p997_lsb = 0.3500", lines)
        self.assertIn("streams_min_lsb = 0.3100", lines)
        self.assertIn("streams_max_lsb = 0.3500", lines)
        self.assertIn("streams_mean_lsb = 0.3300", lines)


class Runs(unittest.TestCase):
    def run_main(self, folder, out):
        arguments = ["dnl_streams.py", folder, "--corner", "tt", "--out", out]
        with mock.patch.object(sys, "argv", arguments), contextlib.redirect_stderr(io.StringIO()) as errors:
            return dnl_streams.main(), errors.getvalue()

    def test_missing_run_folder_fails(self):
        out = os.path.join(tempfile.mkdtemp(prefix="streams_test_"), "streams.txt")
        status, errors = self.run_main(os.path.join(out, "nowhere"), out)
        self.assertEqual(status, 1)
        self.assertIn("dnl_streams:", errors)
        self.assertFalse(os.path.exists(out))

    def test_garbled_capacitance_log_fails(self):
        folder = tempfile.mkdtemp(prefix="streams_test_")
        shutil.copy(os.path.join(CASES, "cdac_weights", "known.spice"), os.path.join(folder, "cells.spice"))
        with open(os.path.join(folder, "capacitance.log"), "w") as handle:
            handle.write("unit_ff = 11.7\ntotal_ff = abc\n")
        out = os.path.join(folder, "streams.txt")
        status, errors = self.run_main(folder, out)
        self.assertEqual(status, 1)
        self.assertIn("total_ff", errors)
        self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()
