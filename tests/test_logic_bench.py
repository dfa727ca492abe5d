import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic_bench")


def logic_text(failures=None, total=None, checks=100):
    failures = failures or {}
    lines = ["FAIL ramp_codes at 10.000 ns: code 5 for 0.004000 V, expected 4"]
    for name in logic_bench.LOGIC_GROUPS:
        lines.append(f"group {name}: {checks} checks, {failures.get(name, 0)} failed")
    lines.append(f"failed checks: {sum(failures.values()) if total is None else total}")
    lines.append("verif/logic_tb.sv:500: $finish called at 4600312500 (1ps)")
    return "\n".join(lines) + "\n"


def reset_text(unknown=None, total=None, bits=32):
    unknown = unknown or {}
    lines = []
    for name in ("pd_inputs_unknown", "bias_low_clock_running", "release_cycle_1", "pd_again"):
        lines.append(f"point {name}: {unknown.get(name, 0)} unknown of {bits} bits")
    lines.append(f"unknown output bits: {sum(unknown.values()) if total is None else total}")
    return "\n".join(lines) + "\n"


def reset_level_text(raised=None, total=None, bits=32):
    raised = raised or {}
    lines = []
    for name in ("pd_inputs_unknown", "bias_low_clock_running", "pd_again"):
        lines.append(f"point {name}: 0 unknown of {bits} bits")
        lines.append(f"reset point {name}: {raised.get(name, 0)} not 0 of {bits} bits")
    lines.append("point release_cycle_1: 0 unknown of 32 bits")
    lines.append("unknown output bits: 0")
    lines.append(f"output bits not 0 in reset: {sum(raised.values()) if total is None else total}")
    return "\n".join(lines) + "\n"


class LogicSummary(unittest.TestCase):
    def test_clean_run_is_zero(self):
        self.assertEqual(logic_bench.read_logic_summary(logic_text()), 0)

    def test_one_group_failing(self):
        self.assertEqual(logic_bench.read_logic_summary(logic_text({"valid_pulse": 3})), 3)

    def test_failures_of_several_groups_add_up(self):
        text = logic_text({"ramp_codes": 58, "pd_reset": 21, "cycle_budget": 1})
        self.assertEqual(logic_bench.read_logic_summary(text), 80)

    def test_total_that_drops_a_group_fails(self):
        text = logic_text({"ramp_codes": 7, "trim_search": 2}, total=7)
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary(text)

    def test_missing_total_fails(self):
        text = logic_text().replace("failed checks: 0\n", "")
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary(text)

    def test_missing_group_fails(self):
        text = logic_text().replace("group bias_reset: 100 checks, 0 failed\n", "")
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary(text)

    def test_garbled_count_fails(self):
        text = logic_text().replace("group pd_reset: 100 checks, 0 failed", "group pd_reset: 100 checks, x failed")
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary(text)

    def test_garbled_total_fails(self):
        text = logic_text().replace("failed checks: 0", "failed checks: none")
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary(text)

    def test_group_without_checks_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary(logic_text(checks=0))

    def test_more_failures_than_checks_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary(logic_text({"ramp_codes": 101}))

    def test_repeated_group_fails(self):
        text = "group ramp_codes: 100 checks, 4 failed\n" + logic_text()
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary(text)

    def test_group_after_total_fails(self):
        text = logic_text() + "group ramp_codes: 100 checks, 0 failed\n"
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary(text)

    def test_empty_output_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary("")


class ResetSummary(unittest.TestCase):
    def test_clean_run_is_zero(self):
        self.assertEqual(logic_bench.read_reset_summary(reset_text()), 0)

    def test_unknown_bits_of_several_points_add_up(self):
        text = reset_text({"pd_inputs_unknown": 10, "release_cycle_1": 6})
        self.assertEqual(logic_bench.read_reset_summary(text), 16)

    def test_total_that_drops_a_point_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.read_reset_summary(reset_text({"pd_again": 2, "release_cycle_1": 1}, total=1))

    def test_missing_total_fails(self):
        text = reset_text().replace("unknown output bits: 0\n", "")
        with self.assertRaises(BenchError):
            logic_bench.read_reset_summary(text)

    def test_no_points_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.read_reset_summary("unknown output bits: 0\n")

    def test_short_output_vector_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.read_reset_summary(reset_text(bits=31))

    def test_garbled_point_fails(self):
        text = reset_text().replace("point pd_again: 0 unknown", "point pd_again: ? unknown")
        with self.assertRaises(BenchError):
            logic_bench.read_reset_summary(text)


class ResetLevels(unittest.TestCase):
    def test_clean_run_is_zero(self):
        self.assertEqual(logic_bench.read_reset_levels(reset_level_text()), 0)

    def test_raised_bits_of_several_points_add_up(self):
        text = reset_level_text({"pd_again": 1, "bias_low_clock_running": 7})
        self.assertEqual(logic_bench.read_reset_levels(text), 8)

    def test_total_that_drops_a_point_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.read_reset_levels(reset_level_text({"pd_again": 1, "pd_inputs_unknown": 2}, total=2))

    def test_missing_total_fails(self):
        text = reset_level_text().replace("output bits not 0 in reset: 0\n", "")
        with self.assertRaises(BenchError):
            logic_bench.read_reset_levels(text)

    def test_no_reset_points_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.read_reset_levels(reset_text() + "output bits not 0 in reset: 0\n")

    def test_garbled_reset_point_fails(self):
        text = reset_level_text().replace("reset point pd_again: 0 not 0", "reset point pd_again: x not 0")
        with self.assertRaises(BenchError):
            logic_bench.read_reset_levels(text)

    def test_unknown_counts_are_not_taken_for_levels(self):
        text = reset_level_text().replace("point release_cycle_1: 0 unknown", "point release_cycle_1: 5 unknown")
        text = text.replace("unknown output bits: 0", "unknown output bits: 5")
        self.assertEqual(logic_bench.read_reset_levels(text), 0)
        self.assertEqual(logic_bench.read_reset_summary(text), 5)


class Simulation(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="logic_bench_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_compile_error_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.simulate("logic_tb", "logic_tb", [os.path.join(CASES, "syntax_error.sv")], self.folder)

    def test_missing_source_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.simulate("logic_tb", "logic_tb", [os.path.join(CASES, "absent.sv")], self.folder)

    def test_bench_stopping_before_its_total_fails(self):
        output = logic_bench.simulate("logic_tb", "logic_tb", [os.path.join(CASES, "no_summary.sv")], self.folder)
        with self.assertRaises(BenchError):
            logic_bench.read_logic_summary(output)

    def test_fatal_after_a_summary_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.simulate("reset_tb", "reset_tb", [os.path.join(CASES, "fatal.sv")], self.folder)


if __name__ == "__main__":
    unittest.main()
