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


    def test_trim_banks_are_binary_and_complementary(self):
        text = read("spice/comparator.sp")
        self.assertNotRegex(text, r"(?im)\sm\s*=")
        for bit in range(6):
            self.assertRegex(text, rf"(?m)^xt{bit}c_n t{bit}n t{bit}i vss ")
            for bank, node, gate in (("tb", "xb", f"t{bit}i"), ("ta", "xa", f"t{bit}n")):
                upper = re.findall(rf"(?m)^x{bank}c{bit}_\d+ (\S+) {bank}bot{bit} cap_cmim w=1\.14u l=1\.14u$", text)
                lower = re.findall(rf"(?m)^x{bank}p{bit}_\d+ {bank}bot{bit} (\S+) cap_cmim w=1\.14u l=1\.14u$", text)
                # one switch a bit, of 2^b unit fingers 0.15 um wide
                switches = re.findall(rf"(?m)^x{bank}sw{bit} {bank}bot{bit} (\S+) vss vss sg13_lv_nmos "
                                      rf"w=(\S+)u l=0\.13u(?: ng=(\d+))? ", text)
                self.assertEqual(len(upper), 2 ** bit)
                self.assertEqual(len(lower), 2 ** bit)
                self.assertEqual(len(switches), 1)
                self.assertEqual(set(upper), {node})
                self.assertEqual(set(lower), {"vss"})
                switch_gate, width, fingers = switches[0]
                self.assertEqual(switch_gate, gate)
                self.assertEqual(int(fingers or 1), 2 ** bit)
                self.assertAlmostEqual(float(width), 0.15 * 2 ** bit)


    def test_half_step_and_balance_units(self):
        text = read("spice/comparator.sp")
        units = {}
        for name, node, bottom in re.findall(r"(?m)^x(half_[ab]|keep_[ab])_top (\S+) (\S+) cap_cmim w=1\.14u l=1\.14u$", text):
            gate = re.search(rf"(?m)^x{name}_sw {bottom} (\S+) vss vss sg13_lv_nmos ", text).group(1)
            self.assertRegex(text, rf"(?m)^x{name}_bot {bottom} vss cap_cmim w=1\.14u l=1\.14u$")
            units[name] = (node, gate)
        self.assertEqual(units, {"half_a": ("xa", "thi"), "keep_a": ("xa", "vdd"),
                                 "half_b": ("xb", "vss"), "keep_b": ("xb", "vss")})
        self.assertEqual(len(re.findall(r"(?m)^xfix_xa_\d+ xa vss cap_cmim", text)),
                         len(re.findall(r"(?m)^xfix_xb_\d+ xb vss cap_cmim", text)))

if __name__ == "__main__":
    unittest.main()
