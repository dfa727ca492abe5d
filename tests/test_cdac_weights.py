import importlib.util
import os
import subprocess
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "cdac_weights.py")
CASES = os.path.join(ROOT, "tests", "cases", "cdac_weights")
spec = importlib.util.spec_from_file_location("cdac_weights", SCRIPT)
cdac_weights = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cdac_weights)

# 2.74 um unit: 1.5 fF/um2 * 7.5076 um2 + 0.04 fF/um * 10.96 um
UNIT_MIM_FF = 11.6998


def measure(case):
    with open(os.path.join(CASES, case)) as handle:
        return cdac_weights.weights(cdac_weights.read_array(handle.read()))


def run(case):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case)], capture_output=True, text=True)


class KnownArray(unittest.TestCase):
    def test_units_and_capacitance_of_each_plate(self):
        msb, unit, table, outside = measure("known.spice")
        self.assertEqual(msb, "b2")
        self.assertEqual({name: units for name, (units, _, _) in table.items()}, {"b2": 4, "b1": 2, "b0": 1, "bt": 1})
        self.assertAlmostEqual(table["b2"][1], 4 * UNIT_MIM_FF + 2.1, places=3)
        self.assertAlmostEqual(table["b1"][1], 2 * UNIT_MIM_FF + 0.8, places=3)
        self.assertAlmostEqual(table["bt"][1], UNIT_MIM_FF + 0.4, places=3)

    def test_unit_weight_and_msb_coupling(self):
        _, unit, table, outside = measure("known.spice")
        self.assertAlmostEqual(unit, UNIT_MIM_FF + 0.4, places=3)
        self.assertAlmostEqual(outside, 0.5, places=3)
        self.assertAlmostEqual(table["b2"][2], (4 * UNIT_MIM_FF + 2.1) / (UNIT_MIM_FF + 0.4), places=3)
        self.assertAlmostEqual(table["b0"][2], 1.0, places=3)

    def test_within_budget_passes(self):
        result = run("known.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("msb_outside_ff = 0.500", result.stdout)


class OverBudget(unittest.TestCase):
    def test_extra_coupling_fails(self):
        self.assertAlmostEqual(measure("msb_over.spice")[3], 2.0, places=3)
        self.assertEqual(run("msb_over.spice").returncode, 1)

    def test_shortfall_fails(self):
        self.assertAlmostEqual(measure("msb_short.spice")[3], -1.5, places=3)
        self.assertEqual(run("msb_short.spice").returncode, 1)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        self.assertEqual(run("no_such_file.spice").returncode, 2)

    def test_empty_file_fails(self):
        self.assertEqual(run("empty.spice").returncode, 2)

    def test_garbled_value_fails(self):
        self.assertEqual(run("garbled_value.spice").returncode, 2)

    def test_netlist_without_the_array_fails(self):
        self.assertEqual(run("no_array.spice").returncode, 2)


if __name__ == "__main__":
    unittest.main()
