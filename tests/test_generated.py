import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
GENERATED = {
    "spice/cdac.sp": "scripts/gen_cdac.py",
    "spice/comparator.sp": "scripts/gen_comparator.py",
}


def read(netlist):
    with open(os.path.join(ROOT, netlist)) as handle:
        return handle.read()


class GeneratedNetlists(unittest.TestCase):
    def test_committed_netlists_are_the_generator_output(self):
        for netlist, script in GENERATED.items():
            with self.subTest(netlist=netlist), tempfile.TemporaryDirectory() as folder:
                fresh = os.path.join(folder, "fresh.sp")
                subprocess.run([sys.executable, os.path.join(ROOT, script), fresh], check=True)
                with open(fresh) as new:
                    self.assertEqual(new.read(), read(netlist))


    def test_binary_weights_of_separate_units(self):
        text = read("spice/cdac.sp")
        self.assertNotRegex(text, r"(?im)\sm\s*=")
        units = re.findall(r"(?m)^xc_(b\d|bt)_\d+ top (\S+) cap_cmim w=2\.74u l=2\.74u$", text)
        self.assertEqual(len(units), 1024)
        for bit in range(10):
            self.assertEqual(sum(1 for plate, node in units if plate == f"b{bit}" and node == f"b{bit}"), 2 ** bit)
        self.assertEqual(sum(1 for plate, node in units if plate == "bt" and node == "bt"), 1)


    def test_trim_banks_are_binary_and_on_opposite_nodes(self):
        text = read("spice/comparator.sp")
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
