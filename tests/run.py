#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# run.py  runs the project's unit tests
# ------------------------------------------------------------------------------------------------

import pathlib
import sys
import unittest

here = pathlib.Path(__file__).resolve().parent
suite = unittest.defaultTestLoader.discover(str(here), pattern="test_*.py", top_level_dir=str(here))
result = unittest.TextTestRunner(verbosity=2).run(suite)
failed = len(result.failures) + len(result.errors)
skipped = len(result.skipped)
passed = result.testsRun - failed - skipped
if result.testsRun == 0:
    print("no test ran")
    sys.exit(1)
print(f"unit: {passed} passed, {failed} failed" + (f", {skipped} skipped" if skipped else ""))
sys.exit(0 if failed == 0 and skipped == 0 else 1)
