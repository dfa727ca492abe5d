import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
COMMITTED = os.path.join(ROOT, "spice", "comparator.sp")


class GeneratedComparator(unittest.TestCase):
    def test_committed_netlist_is_the_generator_output(self):
        with tempfile.TemporaryDirectory() as folder:
            fresh = os.path.join(folder, "comparator.sp")
            subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_comparator.py"), fresh], check=True)
            with open(fresh) as new, open(COMMITTED) as old:
                self.assertEqual(new.read(), old.read())

    def test_trim_banks_are_binary_and_on_opposite_nodes(self):
        with open(COMMITTED) as handle:
            text = handle.read()
        self.assertNotRegex(text, r"(?im)\sm\s*=")
        for bit in range(6):
            switched = re.findall(rf"(?m)^xtbc{bit}_\d+ (\S+) tbbot{bit} cap_cmim", text)
            copy = re.findall(rf"(?m)^xtac{bit}_\d+ (\S+) tabot{bit} cap_cmim", text)
            self.assertEqual(len(switched), 2 ** bit)
            self.assertEqual(len(copy), 2 ** bit)
            self.assertEqual(set(switched), {"xb"})
            self.assertEqual(set(copy), {"xa"})


if __name__ == "__main__":
    unittest.main()
