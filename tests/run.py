import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
MISSES = HERE / "misses.txt"


def listed_misses():
    """Test ids that are known to fail, each with its reason; they are run and reported but do not fail."""
    misses = {}
    for number, line in enumerate(MISSES.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise SystemExit(f"{MISSES.name} line {number} has no reason: {line!r}")
        misses[parts[0]] = parts[1]
    return misses


def main():
    sys.path.insert(0, str(HERE.parent))
    misses = listed_misses()
    suite = unittest.defaultTestLoader.discover(str(HERE), top_level_dir=str(HERE.parent))
    result = unittest.TextTestRunner(verbosity=1).run(suite)
    failed = {test.id(): text for test, text in result.failures + result.errors}
    unexpected = sorted(set(failed) - set(misses))
    passing = sorted(test for test in misses if test not in failed)
    print(f"\n{len(misses)} listed misses:")
    for test, reason in misses.items():
        state = "still fails" if test in failed else "PASSES NOW"
        print(f"  {test}: {state}; {reason}")
    if unexpected:
        print(f"\n{len(unexpected)} unlisted failures:")
        for test in unexpected:
            print(f"  {test}")
    if passing:
        print("\nlisted misses that pass must leave tests/misses.txt")
    if result.testsRun == 0:
        print("no test ran")
    return 1 if unexpected or passing or result.testsRun == 0 or result.unexpectedSuccesses else 0


if __name__ == "__main__":
    sys.exit(main())
