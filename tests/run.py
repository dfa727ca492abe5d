#!/usr/bin/env python3
"""Runs the project's unit tests and closes with the plain count line."""
import sys
import unittest

suite = unittest.defaultTestLoader.discover("tests", pattern="test_*.py", top_level_dir="tests")
result = unittest.TextTestRunner(verbosity=1).run(suite)
failed = len(result.failures) + len(result.errors)
print(f"{result.testsRun - failed} passed, {failed} failed")
sys.exit(0 if failed == 0 and result.testsRun > 0 else 1)
