import bisect


# INTERPOLATION
def _bracket(index, value):
    if len(index) < 2:
        return 0, 0.0
    lower = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(table, x, y=0.0):
    """Value at index_1 = x, index_2 = y, extrapolated from the end intervals outside the grid."""
    i, dx = _bracket(table.index_1, x)
    j, dy = _bracket(table.index_2, y)
    values = table.values

    def at(di, dj):
        return values[min(i + di, len(values) - 1)][min(j + dj, len(values[0]) - 1)]

    return ((1 - dx) * (1 - dy) * at(0, 0) + dx * (1 - dy) * at(1, 0)
            + dx * dy * at(1, 1) + (1 - dx) * dy * at(0, 1))
