import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import kit_rules  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "kit_rules.py")
CASES = os.path.join(os.path.dirname(__file__), "cases", "kit_rules")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH_JSON = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                         "sg13g2_tech_default.json")

# GDS numbers from the kit's layer properties, kept apart from the script's own lookup
GDS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
TOLERANCE_UM = 0.002


def read_case(path):
    expected, boxes = {}, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "expect":
                rule, count = words[1], int(words[2])
                value = words[3] if len(words) > 3 else None
                where = (float(words[5]), float(words[6])) if len(words) > 6 and words[4] == "at" else None
                expected[rule] = (count, value, where)
            else:
                boxes.append((words[0], [float(word) for word in words[1:5]]))
    return expected, boxes


def draw(path, boxes, cell_name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer_name, (x1, y1, x2, y2) in boxes:
        cell.shapes(layout.layer(*GDS[layer_name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


class Cases(unittest.TestCase):
    def test_cases(self):
        names = sorted(name for name in os.listdir(CASES) if name.endswith(".txt"))
        self.assertGreaterEqual(len(names), 30)
        with tempfile.TemporaryDirectory() as folder:
            for name in names:
                with self.subTest(case=name):
                    expected, boxes = read_case(os.path.join(CASES, name))
                    gds = os.path.join(folder, name.replace(".txt", ".gds"))
                    draw(gds, boxes)
                    _, findings = kit_rules.measure(gds, "top", PDK_ROOT)
                    self.check(findings, expected)

    def check(self, findings, expected):
        by_rule = {finding.rule: finding for finding in findings}
        self.assertEqual(set(expected) - set(by_rule), set())
        for rule, finding in by_rule.items():
            count, value, where = expected.get(rule, (0, None, None))
            self.assertEqual(finding.violations, count, rule)
            if value == "none":
                self.assertIsNone(finding.worst, rule)
            elif value == "inf":
                self.assertTrue(math.isinf(finding.worst), rule)
            elif value is not None:
                self.assertAlmostEqual(finding.worst, float(value), delta=TOLERANCE_UM, msg=rule)
            if where is not None:
                self.assertAlmostEqual(finding.worst_at[0], where[0], delta=0.01, msg=rule)
                self.assertAlmostEqual(finding.worst_at[1], where[1], delta=0.01, msg=rule)


class Kit(unittest.TestCase):
    def test_layer_numbers_from_the_kit(self):
        self.assertEqual(kit_rules.kit_layers(PDK_ROOT), GDS)

    def test_rule_values_match_the_kit_deck(self):
        with open(TECH_JSON) as handle:
            kit = json.load(handle)["drc_rules"]
        pairs = [
            (kit_rules.M1_E, "M1_e"), (kit_rules.MN_E, "Mn_e"),
            (kit_rules.WIDE_F, "M1_f"), (kit_rules.WIDE_F, "Mn_f"), (kit_rules.TM2_BR, "TM2_bR"),
        ]
        for rule, key in pairs:
            with self.subTest(rule=key):
                self.assertEqual(rule, (kit[key], kit[key + "_w"], kit[key + "_cr"]))
        self.assertEqual(kit_rules.LU_B_DISTANCE, kit["LU_b"])


class Failures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def test_missing_gds(self):
        result = run_script(self.path("absent.gds"), "top")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no GDS", result.stderr)

    def test_unreadable_gds(self):
        with open(self.path("garbled.gds"), "wb") as handle:
            handle.write(b"\x00\x06\x00\x02" + bytes(range(256)) * 4)
        result = run_script(self.path("garbled.gds"), "top")
        self.assertEqual(result.returncode, 2)
        self.assertIn("not readable", result.stderr)

    def test_truncated_gds(self):
        draw(self.path("whole.gds"), [("Metal1", [0, 0, 5, 0.5])])
        with open(self.path("whole.gds"), "rb") as handle:
            data = handle.read()
        with open(self.path("cut.gds"), "wb") as handle:
            handle.write(data[: len(data) // 2])
        result = run_script(self.path("cut.gds"), "top")
        self.assertEqual(result.returncode, 2)

    def test_absent_top_cell(self):
        draw(self.path("other.gds"), [("Metal1", [0, 0, 5, 0.5])], cell_name="other")
        result = run_script(self.path("other.gds"), "top")
        self.assertEqual(result.returncode, 2)
        self.assertIn("cell top is not in", result.stderr)

    def test_empty_top_cell(self):
        draw(self.path("empty.gds"), [])
        result = run_script(self.path("empty.gds"), "top")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no shapes", result.stderr)

    def test_missing_kit(self):
        draw(self.path("clean.gds"), [("Metal1", [0, 0, 5, 0.5])])
        result = run_script(self.path("clean.gds"), "top", "--pdk-root", self.path("nokit"))
        self.assertEqual(result.returncode, 2)


class ExitCodes(unittest.TestCase):
    def test_clean_and_violating_layouts(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, code in (("m1_e_inside.txt", 0), ("m1_e_outside.txt", 1), ("lu_b_outside.txt", 1)):
                with self.subTest(case=name):
                    _, boxes = read_case(os.path.join(CASES, name))
                    gds = os.path.join(folder, "case.gds")
                    draw(gds, boxes)
                    result = run_script(gds, "top")
                    self.assertEqual(result.returncode, code, result.stdout + result.stderr)
                    self.assertIn("kit rules: clean" if code == 0 else "violations", result.stdout)


if __name__ == "__main__":
    unittest.main()
