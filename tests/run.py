import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
suite = unittest.defaultTestLoader.discover(here, pattern="test_*.py", top_level_dir=here)
result = unittest.TextTestRunner(verbosity=1).run(suite)
failed = len(result.failures) + len(result.errors)
if result.testsRun == 0:
    print("no tests ran", file=sys.stderr)
    sys.exit(1)
print(f"{result.testsRun - failed} passed, {failed} failed")
sys.exit(1 if failed else 0)
