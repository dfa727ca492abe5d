import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import macro_figures  # noqa: E402

IDEAL = [1002, 21, 769, 254, 513, 510]


def log(codes, ideal=IDEAL):
    lines = ["wake_us = 2.9"]
    for index, (want, got) in enumerate(zip(ideal, codes), start=1):
        lines.append(f"ideal_{index} = {want}")
        lines.append(f"code_{index} = {got}")
    return "\n".join(lines) + "\n"


def run(codes, ideal=IDEAL):
    return macro_figures.figures(macro_figures.read_codes(log(codes, ideal)))


class KnownAnswers(unittest.TestCase):
    def test_ideal_codes(self):
        result = run(IDEAL)
        self.assertEqual(result["valid_codes"], 6)
        self.assertAlmostEqual(result["inl_max_lsb"], 0.0)
        self.assertAlmostEqual(result["offset_lsb"], 0.0)
        self.assertAlmostEqual(result["gain_error_pct"], 0.0)

    def test_offset_sign(self):
        self.assertAlmostEqual(run([code + 3 for code in IDEAL])["offset_lsb"], 3.0)
        self.assertAlmostEqual(run([code - 3 for code in IDEAL])["offset_lsb"], -3.0)

    def test_gain(self):
        codes = [round(1.02 * code) for code in IDEAL]
        result = run(codes)
        self.assertAlmostEqual(result["gain_error_pct"], 2.0, delta=0.1)
        self.assertLess(result["inl_max_lsb"], 0.6)

    def test_inl_at_mid_scale(self):
        codes = list(IDEAL)
        codes[4] = 515
        self.assertAlmostEqual(run(codes)["inl_max_lsb"], 2.0, delta=0.01)

    def test_inl_worst_in_either_order(self):
        codes = list(IDEAL)
        codes[2] += 1
        codes[5] -= 4
        forward = run(codes)["inl_max_lsb"]
        backward = run(codes[::-1], IDEAL[::-1])["inl_max_lsb"]
        self.assertAlmostEqual(forward, 4.0, delta=0.01)
        self.assertAlmostEqual(backward, forward)

    def test_valid_window(self):
        codes = list(IDEAL)
        codes[1] = 21 + 33
        codes[3] = 254 - 32
        self.assertEqual(run(codes)["valid_codes"], 5)


class BadInput(unittest.TestCase):
    def test_missing_code(self):
        text = log(IDEAL).replace("code_4 = 254\n", "")
        with self.assertRaises(ValueError):
            macro_figures.read_codes(text)

    def test_garbled_code(self):
        text = log(IDEAL).replace("code_2 = 21", "code_2 = 2x1")
        with self.assertRaises(ValueError):
            macro_figures.read_codes(text)

    def test_code_out_of_range(self):
        text = log(IDEAL).replace("code_2 = 21", "code_2 = 1024")
        with self.assertRaises(ValueError):
            macro_figures.read_codes(text)

    def test_printed_twice(self):
        with self.assertRaises(ValueError):
            macro_figures.read_codes(log(IDEAL) + "code_3 = 769\n")

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            script = os.path.join(os.path.dirname(__file__), "..", "scripts", "macro_figures.py")
            done = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": folder},
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertEqual(done.stdout, "")

    def test_log_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(log(IDEAL))
            script = os.path.join(os.path.dirname(__file__), "..", "scripts", "macro_figures.py")
            done = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": folder},
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0)
            self.assertIn("valid_codes = 6", done.stdout)


if __name__ == "__main__":
    unittest.main()
