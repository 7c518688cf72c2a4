#!/usr/bin/env python3
"""Unit tests of the project's own measurements"""

import sys
import unittest

suite = unittest.defaultTestLoader.discover("tests", pattern="test_*.py", top_level_dir=".")
result = unittest.TextTestRunner(verbosity=2).run(suite)
failed = len(result.failures) + len(result.errors)
print(f"unit: {result.testsRun - failed} passed, {failed} failed")
sys.exit(1 if failed or result.testsRun == 0 else 0)
