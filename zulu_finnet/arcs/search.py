"""The bracket search of the constraint procedures: a passing and a failing offset around an estimate,
then bisection. Offsets grow in the passing sense: a larger setup or hold passes. Offsets, half-widths and
the stopping test are whole femtoseconds, so that a search repeats exactly."""
FS = 1e-15
RESOLUTION = 250  # fs; the bracket is bisected until it is narrower
REACH = 1_000_000  # fs; the half-width is doubled until it passes this

# START SOURCES
# The rows of the start table in order, each with the half-width that fits how good its estimate is. A
# search whose source is missing takes the next row.
HALF_WIDTHS = {
    "bsimcmg": 500,  # the ANN search from the BSIM-CMG entry of the same point
    "committed": 500,  # the committed sample's entry of the same model at the same slews, after its check
    "interpolated": 2000,  # the CI index's entries of the same table, interpolated in the slews
    "neighbour": 4000,  # the neighbouring point of the table
    "first": 4000,  # the first point of a table: 3 x the larger slew plus 20 ps
}
SOURCES = tuple(HALF_WIDTHS)


class SearchError(Exception):
    pass


def doublings(half_width, reach=REACH):
    """How many doublings take the half-width past `reach`: 8 from 4 ps, 9 from 2 ps, 11 from 0.5 ps."""
    if half_width <= 0:
        raise ValueError(f"half-width {half_width} fs")
    count = 0
    while half_width << count <= reach:
        count += 1
    return count


def femtoseconds(seconds):
    return int(round(seconds / FS))


def bracket_search(estimate, half_width, resolution=RESOLUTION, reach=REACH):
    """A generator over whole femtoseconds: it yields each offset to try and is sent whether it passes.

    It starts with estimate -/+ half_width. While both ends pass or both fail it doubles the half-width
    about the estimate, trying only the new end, until the half-width has passed `reach`. It then bisects
    until the bracket is under `resolution`, and returns (least passing offset found, runs). A bracket that
    never holds the crossing raises SearchError; it is never clamped to an end."""
    if not all(isinstance(value, int) for value in (estimate, half_width, resolution)):
        raise TypeError("a search takes whole femtoseconds")
    limit = doublings(half_width, reach)
    low, high = estimate - half_width, estimate + half_width
    low_passes = yield low
    high_passes = yield high
    runs = 2
    width = half_width
    doubled = 0
    while low_passes == high_passes:
        if doubled == limit:
            sense = "passes" if low_passes else "fails"
            raise SearchError(f"every offset from {low / 1000:+.3f} to {high / 1000:+.3f} ps {sense} after "
                              f"{limit} doublings of the {half_width / 1000:g} ps half-width")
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
        raise SearchError(f"the offset {high / 1000:+.3f} ps fails and {low / 1000:+.3f} ps passes: "
                          "the pass criterion is not monotonic here")
    return (yield from bisect(low, high, runs, resolution))


def bisect(low, high, runs, resolution=RESOLUTION):
    """Bisects a bracket whose `low` end fails and `high` end passes until it is under `resolution`;
    returns (the passing end, runs), counting on from `runs`."""
    while high - low >= resolution:
        middle = (low + high) // 2
        if (yield middle):
            high = middle
        else:
            low = middle
        runs += 1
    return high, runs


def confirm_search(entry, half_width, resolution=RESOLUTION, reach=REACH):
    """A search from an entry that an earlier search of the same bench found: it tries the offset one
    femtosecond less than `resolution` under the entry, then the entry. When the first fails and the entry
    passes, the bracket between them is under `resolution` and the entry is returned after those 2 runs.
    Otherwise the end that was tried on the crossing's side is kept and the search steps away from it by
    `half_width`, doubling, until an offset of the other sense is found (an error once the step has passed
    `reach`), then bisects as bracket_search does; every run counts."""
    if not all(isinstance(value, int) for value in (entry, half_width, resolution)):
        raise TypeError("a search takes whole femtoseconds")
    under = entry - (resolution - 1)
    under_passes = yield under
    entry_passes = yield entry
    runs = 2
    if entry_passes and not under_passes:
        return entry, runs
    if under_passes and not entry_passes:
        raise SearchError(f"the offset {entry / 1000:+.3f} ps fails and {under / 1000:+.3f} ps passes: "
                          "the pass criterion is not monotonic here")
    # Both pass: the crossing lies under `under`; both fail: above the entry.
    low, high = (None, under) if under_passes else (entry, None)
    step = half_width
    limit = doublings(half_width, reach)
    for _ in range(limit + 1):
        tried = high - step if under_passes else low + step
        passes = yield tried
        runs += 1
        if passes:
            high = tried
        else:
            low = tried
        if low is not None and high is not None:
            break
        step *= 2
    else:
        sense = "passes" if under_passes else "fails"
        raise SearchError(f"every offset tried from the entry {entry / 1000:+.3f} ps to {tried / 1000:+.3f} ps "
                          f"{sense} after {limit} doublings of the {half_width / 1000:g} ps step")
    return (yield from bisect(low, high, runs, resolution))


def search_from(estimate, source):
    """The search from an estimate in seconds: a committed entry is checked first (confirm_search), any
    other estimate starts a bracket search with the half-width of its source."""
    if source == "committed":
        return confirm_search(femtoseconds(estimate), HALF_WIDTHS[source])
    return bracket_search(femtoseconds(estimate), HALF_WIDTHS[source])


def run_searches(searches, evaluate):
    """A task that drives many searches in lockstep: each round, the task `evaluate` receives the offset of
    every search still running, as a list of (key, offset in fs), and returns a list of pass flags, or of
    exceptions for offsets that could not be judged. A search that meets an exception fails with it.

    Returns {key: (offset in fs, runs)} for the searches that found their crossing and {key: reason} for
    the ones that failed."""
    found, failed = {}, {}
    running = {}
    for key, search in searches.items():
        running[key] = (search, next(search))
    while running:
        keys = list(running)
        outcomes = yield from evaluate([(key, running[key][1]) for key in keys])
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
