import multiprocessing
import os
import sys
import tempfile
import time
import traceback
import unittest
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

HERE = Path(__file__).resolve().parent
MISSES = HERE / "misses.txt"
# Modules over 20 s in a timed run of the suite on four workers, longest first
SLOW = ("test_train", "test_latch_spice", "test_clock_gate_spice", "test_setup_spice", "test_resistor_floor_spice",
        "test_pulse_width_spice", "test_netlist", "test_sweep", "test_plots")


def listed_misses(path=MISSES):
    """Test ids that are known to fail, each with its reason; they are run and reported but do not fail."""
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise SystemExit(f"{path.name} line {number} has no reason: {line!r}")
        misses[parts[0]] = parts[1]
    return misses


def ordered(folder):
    """The test modules of a folder, the longest expected first: the SLOW ones in their order, then the
    others by file size, largest first."""
    paths = sorted(folder.glob("test*.py"))
    rank = {name: index for index, name in enumerate(SLOW)}
    return sorted(paths, key=lambda path: (rank.get(path.stem, len(SLOW)), -path.stat().st_size))


def run_module(folder, path):
    """Runs one whole module in this worker; returns its failed ids with their tracebacks, its counts and
    everything it printed."""
    began = time.perf_counter()
    with tempfile.TemporaryFile() as log:
        # Capture at the file descriptors, so that the output of child processes stays with its module.
        sys.stdout.flush()
        sys.stderr.flush()
        saved = [os.dup(1), os.dup(2)]
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)

        try:
            loader = unittest.TestLoader()
            suite = loader.discover(str(folder), pattern=path.name, top_level_dir=str(folder.parent))
            result = unittest.TextTestRunner(verbosity=1).run(suite)

            # A worker that exits joins every child process, and loky's workers idle for 300 s before they
            # leave, so the pool a module left behind is shut down with the module.
            loky = sys.modules.get("joblib.externals.loky.reusable_executor")
            if loky is not None and loky._executor is not None:
                loky._executor.shutdown(wait=True)
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for descriptor, copy in zip((1, 2), saved):
                os.dup2(copy, descriptor)
                os.close(copy)

        log.seek(0)
        output = log.read().decode(errors="replace")
    return {"failed": [(test.id(), text) for test, text in result.failures + result.errors],
            "ran": result.testsRun,
            "unexpected": [test.id() for test in result.unexpectedSuccesses],
            "output": output,
            "seconds": time.perf_counter() - began}


def run_modules(folder, jobs):
    """Runs the modules of a folder over `jobs` worker processes and prints each one's output as it ends.
    Returns the count of tests run, {failed id: traceback} and the unexpected successes."""
    ran, failed, unexpected = 0, {}, []

    # Spawned workers start clean, so that no module sees what the parent or another pool imported.
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max(1, jobs), mp_context=context) as executor:
        futures = {executor.submit(run_module, folder, path): f"{folder.name}.{path.stem}"
                   for path in ordered(folder)}
        for future in as_completed(futures):
            name = futures[future]

            # A worker that crashed or raised fails each module it left unfinished, under the module's name.
            error = future.exception()
            if error is not None:
                failed[name] = "".join(traceback.format_exception(error))
                print(f"\n{name}: worker failed\n{failed[name]}", end="", flush=True)
                continue

            outcome = future.result()
            print(f"\n{name} ({outcome['seconds']:.1f} s)\n{outcome['output']}", end="", flush=True)
            ran += outcome["ran"]
            failed.update(outcome["failed"])
            unexpected += outcome["unexpected"]
    return ran, failed, unexpected


def main(folder=HERE):
    sys.path.insert(0, str(HERE.parent))
    from zulu_finnet.pool import workers

    misses = listed_misses(folder / MISSES.name)
    jobs = workers()
    began = time.perf_counter()
    ran, failed, successes = run_modules(folder, jobs)
    print(f"\nRan {ran} tests in {time.perf_counter() - began:.1f} s on {jobs} workers, {len(failed)} failed")

    # SUMMARY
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
    if successes:
        print(f"\n{len(successes)} unexpected successes:")
        for test in successes:
            print(f"  {test}")
    if passing:
        print(f"\nlisted misses that pass must leave {folder.name}/{MISSES.name}")
    if ran == 0:
        print("no test ran")
    return 1 if unexpected or passing or ran == 0 or successes else 0


if __name__ == "__main__":
    sys.exit(main())
