import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
COMMITTED = os.path.join(ROOT, "spice", "cdac.sp")


class GeneratedArray(unittest.TestCase):
    def test_committed_netlist_is_the_generator_output(self):
        with tempfile.TemporaryDirectory() as folder:
            fresh = os.path.join(folder, "cdac.sp")
            subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_cdac.py"), fresh], check=True)
            with open(fresh) as new, open(COMMITTED) as old:
                self.assertEqual(new.read(), old.read())

    def test_binary_weights_of_separate_units(self):
        with open(COMMITTED) as handle:
            text = handle.read()
        self.assertNotRegex(text, r"(?im)\sm\s*=")
        units = re.findall(r"(?m)^xc_(b\d|bt)_\d+ top (\S+) cap_cmim w=2\.74u l=2\.74u$", text)
        self.assertEqual(len(units), 1024)
        for bit in range(10):
            self.assertEqual(sum(1 for plate, node in units if plate == f"b{bit}" and node == f"b{bit}"), 2 ** bit)
        self.assertEqual(sum(1 for plate, node in units if plate == "bt" and node == "bt"), 1)


if __name__ == "__main__":
    unittest.main()
