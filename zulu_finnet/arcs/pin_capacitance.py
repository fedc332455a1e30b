from .. import bench, measure, pool
from ..bench import FF, PS

KIND = "pin_capacitance"
SLEW = 20 * PS
SETTLE = 300 * PS
# ngspice's optran: iteration (off on BSIM-CMG, whose decks take noopiter), gmin and source stepping on, then
# 10 ps steps over 1 ns, no supply ramp.
OPERATING_POINT_SEARCH = "1 1 1 10p 1n 0"
RETRY_SHUNT = 1e12


# TESTBENCH
def job(cm, pin, rising, fixed):
    sources = dict(fixed)
    sources[pin] = bench.edges([bench.START], cm, SLEW, 0 if rising else 1)
    stop = bench.START + bench.ramp_time(cm, SLEW, rising) + SETTLE
    state = " ".join(f"{name}={value / cm.vdd:.0f}" for name, value in fixed.items())
    # With its output unloaded, iteration, gmin and source stepping find no operating point of SDFHx2 at some
    # static states, and ngspice's own transient search for one (100 ns steps over 10 us) then crawls for
    # minutes; 10 ps steps over 1 ns end in seconds. At some states what they find stalls the transient, or
    # KLU calls the matrix singular; the second deck ties every node to ground through 1 TOhm, which
    # carries under 1 pA and under 3e-22 C over the window, against about 3e-16 C through the pin.
    return bench.transient_job(cm, f"{pin} capacitance {'rise' if rising else 'fall'} {state}", sources, {},
                               stop, keep=("time", f"v({pin})", f"i(v{pin})"), optran=OPERATING_POINT_SEARCH,
                               retry_shunt=RETRY_SHUNT)


def measure_point(cm, result, pin, rising):
    """Charge drawn through the pin over the whole ramp and its settling, divided by the swing."""
    plot = result["tran.raw"]
    stop = bench.START + bench.ramp_time(cm, SLEW, rising) + SETTLE
    charge = -measure.charge(plot["time"], plot[f"i(v{pin})"], bench.START, stop)
    value = charge / cm.vdd if rising else -charge / cm.vdd
    if value <= 0:
        raise measure.MeasureError(f"{pin} draws no charge on its {'rising' if rising else 'falling'} ramp")
    return value


# STATES
def largest_capacitance(measured):
    """Rise and fall capacitance of each pin: the largest over the states of the other inputs."""
    out = {}
    for pin, rising, value in measured:
        entry = out.setdefault(pin, {})
        sense = "rise" if rising else "fall"
        entry[sense] = max(entry.get(sense, value), value)
    for pin, entry in out.items():
        if set(entry) != {"rise", "fall"}:
            raise ValueError(f"pin {pin} lacks a rising or a falling capacitance")
    return out


def characterise_task(cm, spec, header, scope="full", reference=None, committed=None):
    """Rise and fall capacitance of every input, the largest over the static states of the other inputs."""
    jobs = []
    plan = []
    for pin in spec.inputs:
        others = [other for other in spec.inputs if other != pin]
        for state in range(2 ** len(others)):
            fixed = {other: ((state >> k) & 1) * cm.vdd for k, other in enumerate(others)}
            for rising in (True, False):
                jobs.append(job(cm, pin, rising, fixed))
                plan.append((pin, rising))
    results = yield from pool.runs(jobs, progress=f"characterise {cm.model} {cm.corner} {cm.cell.split('_')[0]} capacitance")
    measured = [(pin, rising, measure_point(cm, result, pin, rising) / FF)
                for (pin, rising), result in zip(plan, results)]
    return {"capacitance": largest_capacitance(measured)}


def characterise(cm, spec, header, scope="full", reference=None, committed=None):
    return pool.drive(characterise_task(cm, spec, header, scope, reference, committed))
