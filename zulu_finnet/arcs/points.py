from .. import measure, pool
from ..bench import PS


def figures_at(points, results, measure_point, tables):
    """Per table, the figure of each point in ps, NaN where its run or its measure failed, and the failed
    points with their reasons. `measure_point(point, result)` gives a point's figures in seconds."""
    out = {name: [] for name in tables}
    failures = []
    for point, result in zip(points, results):
        try:
            if isinstance(result, Exception):
                raise result
            figures = measure_point(point, result)
        except (pool.SimulationError, measure.MeasureError) as error:
            failures.append({"point": list(point), "reason": str(error)})
            figures = {name: float("nan") for name in tables}
        for name in tables:
            out[name].append(figures[name] / PS)
    return out, failures
