"""The bracket search of the constraint procedures: a passing and a failing offset around an estimate,
then bisection. Offsets grow in the passing sense: a larger setup or hold passes."""
from ..bench import PS

HALF_WIDTH = 4 * PS
DOUBLINGS = 8
RESOLUTION = 0.25 * PS


class SearchError(Exception):
    pass


def bracket_search(estimate, half_width=HALF_WIDTH, doublings=DOUBLINGS, resolution=RESOLUTION):
    """A generator: it yields each offset to try and is sent whether that offset passes.

    It starts with estimate -/+ half_width. While both ends pass or both fail it doubles the half-width
    about the estimate, at most `doublings` times, trying only the new end. It then bisects until the
    bracket is under `resolution`, and returns (least passing offset found, runs). A bracket that never
    holds the crossing raises SearchError; it is never clamped to an end."""
    low, high = estimate - half_width, estimate + half_width
    low_passes = yield low
    high_passes = yield high
    runs = 2
    width = half_width
    doubled = 0
    while low_passes == high_passes:
        if doubled == doublings:
            sense = "passes" if low_passes else "fails"
            raise SearchError(f"every offset from {low / PS:+.2f} to {high / PS:+.2f} ps {sense} after "
                              f"{doublings} doublings of the {half_width / PS:g} ps half-width")
        doubled += 1
        width *= 2
        if low_passes:
            high, high_passes = low, True
            low = estimate - width
            low_passes = yield low
        else:
            low, low_passes = high, False
            high = estimate + width
            high_passes = yield high
        runs += 1
    if not high_passes:
        raise SearchError(f"the offset {high / PS:+.2f} ps fails and {low / PS:+.2f} ps passes: "
                          "the pass criterion is not monotonic here")
    while high - low >= resolution:
        middle = 0.5 * (low + high)
        if (yield middle):
            high = middle
        else:
            low = middle
        runs += 1
    return high, runs


def run_searches(searches, evaluate):
    """Drive many searches in lockstep: each round, `evaluate` receives the offset of every search still
    running, as a list of (key, offset), and returns a list of pass flags, or of exceptions for offsets
    that could not be judged. A search that meets an exception fails with it.

    Returns {key: (offset, runs)} for the searches that found their crossing and {key: reason} for the
    ones that failed."""
    found, failed = {}, {}
    running = {}
    for key, search in searches.items():
        running[key] = (search, next(search))
    while running:
        keys = list(running)
        outcomes = evaluate([(key, running[key][1]) for key in keys])
        if len(outcomes) != len(keys):
            raise ValueError(f"{len(outcomes)} outcomes for {len(keys)} offsets")
        for key, outcome in zip(keys, outcomes):
            search, _ = running.pop(key)
            if isinstance(outcome, Exception):
                search.close()
                failed[key] = str(outcome)
                continue
            try:
                running[key] = (search, search.send(bool(outcome)))
            except StopIteration as stop:
                found[key] = stop.value
            except SearchError as error:
                failed[key] = str(error)
    return found, failed
