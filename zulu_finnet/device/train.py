import hashlib
import json
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy
from joblib import Parallel, delayed, parallel_config
from scipy.linalg import qr
from scipy.optimize import least_squares

from ..paths import BUILD
from . import mlp

RATE = 0.02
EPOCHS = 5000
BETA1 = 0.9
BETA2 = 0.999
EPSILON = 1e-8
SHARE_LEAST = 0.01
SHARE_DIAGONAL_VDS = 0.005
SHARE_DIFFERENCE_VDS = 0.05
LM_EVALUATIONS = 300
LAMBDAS = (1e-7, 1e-6, 1e-5)
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
DEVICE_MODULES = tuple(sorted(path.stem for path in Path(__file__).resolve().parent.glob("*.py")))
FIT_CACHE = BUILD / "cache" / "fits"


def mse(layers, x, t, mask):
    """Mean squared error over the valid entries of the four standardised outputs."""
    y = mlp.forward(layers, x)[0]
    return float(np.sum(((y - t) * mask) ** 2) / np.count_nonzero(mask))


def loss(layers, x, t, mask, lam):
    weights = sum(float(np.sum(w * w)) for w, _ in layers)
    return mse(layers, x, t, mask) + lam * weights


def stage_a(x, t, mask, lam, seed, epochs=EPOCHS, rate=RATE, weights=None):
    """Full-batch Adam on the weighted MSE plus lambda times the sum of squared weights."""
    layers = mlp.init(seed)
    theta = mlp.flatten(layers)
    is_weight = mlp.weight_mask()
    first = np.zeros_like(theta)
    second = np.zeros_like(theta)
    count = np.count_nonzero(mask)
    factor = mask if weights is None else mask * weights
    history = []
    for epoch in range(1, epochs + 1):
        layers = mlp.unflatten(theta)
        y, activations = mlp.forward(layers, x)
        error = (y - t) * factor
        grad = mlp.gradient(layers, activations, 2.0 * error * factor / count)
        grad += 2.0 * lam * theta * is_weight
        first = BETA1 * first + (1 - BETA1) * grad
        second = BETA2 * second + (1 - BETA2) * grad * grad
        step = rate * (first / (1 - BETA1 ** epoch)) / (np.sqrt(second / (1 - BETA2 ** epoch)) + EPSILON)
        theta = theta - step
        if epoch % 500 == 0 or epoch == 1:
            history.append((epoch, float(np.sum(error * error) / count)))
    return mlp.unflatten(theta), history


# BOUND SHARES
@dataclass
class Shares:
    """Each valid training entry's error as a share of its device bound, from the standardised outputs.

    Out 1 gives factor x ((softplus(a y + b) / softplus(a t + b))^2 - 1), the relative current error
    scaled like the current bound; outs 2 to 4 give factor x (y - t), a charge error per fin over the
    charge bound.
    """
    rows: np.ndarray
    outputs: np.ndarray
    targets: np.ndarray
    factors: np.ndarray
    current_a: float
    current_b: float
    target_softplus: np.ndarray

    def __post_init__(self):
        self.current = self.outputs == 0

    def __call__(self, y):
        out = self.factors * (y - self.targets)
        z = self.current_a * y[self.current] + self.current_b
        ratio = mlp.softplus(z) / self.target_softplus[self.current]
        out[self.current] = self.factors[self.current] * (ratio * ratio - 1.0)
        return out

    def derivative(self, y):
        """d share / d y of each entry."""
        out = self.factors.copy()
        z = self.current_a * y[self.current] + self.current_b
        sigmoid = 0.5 * (1.0 + np.tanh(0.5 * z))
        out[self.current] *= (2.0 * self.current_a * mlp.softplus(z) * sigmoid
                              / self.target_softplus[self.current] ** 2)
        return out


def bound_shares(data, scales):
    """The Shares of a dataset's valid entries, with the scale factors of its network."""
    from .verify import CHARGE_BOUND, CURRENT_BOUND, CURRENT_FLOOR

    t = scales.standard_targets(data)
    rows, outputs = np.nonzero(data.mask)
    if not rows.size:
        raise ValueError("the dataset holds no valid target")
    if not np.all(np.isfinite(data.targets[rows, outputs])):
        raise ValueError("a valid target is not finite")
    vds = data.inputs[rows, 1]
    if not np.all(vds >= 0):
        raise ValueError("a training row has Vd < Vs")
    if not (data.conductance > 0 and np.all(scales.output_a > 0)):
        raise ValueError("the conductance and the output scales must be positive")
    a, b = scales.output_a, scales.output_b
    targets = t[rows, outputs]
    target_softplus = np.full(rows.size, np.nan)
    current = outputs == 0
    target_softplus[current] = mlp.softplus(a[0] * targets[current] + b[0])
    factors = a[outputs] / CHARGE_BOUND
    factors[outputs == 3] *= np.maximum(vds[outputs == 3], SHARE_DIFFERENCE_VDS) / 2
    per_fin = np.maximum(vds[current], SHARE_DIAGONAL_VDS) * data.conductance * target_softplus[current] ** 2
    factors[current] = np.clip(per_fin / CURRENT_FLOOR, SHARE_LEAST, 1.0) / CURRENT_BOUND
    return Shares(rows, outputs, targets, factors, float(a[0]), float(b[0]), target_softplus)


def share_figures(shares, layers, x):
    """Root mean square and worst |share| of the current entries and of the charge entries."""
    y = mlp.forward(layers, x)[0][shares.rows, shares.outputs]
    share = np.abs(shares(y))
    out = {}
    for name, select in (("current", shares.current), ("charge", ~shares.current)):
        if select.any():
            out[f"{name}_rms"] = float(np.sqrt(np.mean(share[select] ** 2)))
            out[f"{name}_worst"] = float(share[select].max())
    return out


def share_problem(x, shares, lam):
    """Residuals and analytic Jacobian of stage B: every share over the square root of their count, then
    the weight decay as extra residuals."""
    is_weight = mlp.weight_mask()
    scale = 1.0 / np.sqrt(shares.rows.size)
    root = np.sqrt(lam)
    decay = np.zeros((is_weight.sum(), is_weight.size))
    decay[np.arange(is_weight.sum()), np.flatnonzero(is_weight)] = root

    def residuals(theta):
        y = mlp.forward(mlp.unflatten(theta), x)[0][shares.rows, shares.outputs]
        return np.concatenate([scale * shares(y), root * theta[is_weight]])

    def jacobian(theta):
        layers_now = mlp.unflatten(theta)
        y, activations = mlp.forward(layers_now, x)
        slope = scale * shares.derivative(y[shares.rows, shares.outputs])
        data = slope[:, None] * mlp.jacobian(layers_now, activations)[shares.rows, shares.outputs]
        return np.vstack([data, decay])

    return residuals, jacobian


def reduced(residuals, jacobian):
    """The problem as the triangle of a QR factorisation of [J r] at each point.

    MINPACK factors the whole Jacobian with unblocked Householder steps at every iteration, which took
    85% of a fit. The triangle, from LAPACK's blocked QR, has the same residual norm, gradient, normal
    matrix and predicted reduction, so Levenberg-Marquardt takes the same steps on it.
    """
    cache = {}

    def triangle(theta):
        key = theta.tobytes()
        if key not in cache:
            cache.clear()
            augmented = np.column_stack([jacobian(theta), residuals(theta)])
            cache[key] = qr(augmented, mode="r", overwrite_a=True, check_finite=False)[0][:augmented.shape[1]]
        return cache[key]

    return (lambda theta: triangle(theta)[:, -1].copy()), (lambda theta: triangle(theta)[:, :-1].copy())


def stage_b(x, shares, lam, layers, evaluations=LM_EVALUATIONS):
    """Levenberg-Marquardt from the stage A weights on the bound shares."""
    residuals, jacobian = share_problem(x, shares, lam)
    small_residuals, small_jacobian = reduced(residuals, jacobian)
    solution = least_squares(small_residuals, mlp.flatten(layers), jac=small_jacobian, method="lm",
                             max_nfev=evaluations)
    return mlp.unflatten(solution.x), {"evaluations": int(solution.nfev), "status": int(solution.status),
                                       "cost": float(np.sum(residuals(solution.x) ** 2))}


# ONE NETWORK
@dataclass
class Problem:
    """The training and validation rows of one network, and what it models."""
    corner: str
    polarity: str
    flavours: tuple
    temperature: float
    training: object
    validation: object
    perturb: bool = False


def problem(corner, polarity, flavours, loader=None, temperature=None, perturb=False):
    from . import dataset
    from ..kit import Kit
    from .sweep import load

    if temperature is None:
        temperature = Kit().header(corner).temperature
    training, validation = dataset.assemble(corner, polarity, flavours, loader=loader or load,
                                            temperature=temperature)
    return Problem(corner, polarity, tuple(flavours), float(temperature), training, validation, perturb)


def settings_of(lam, seed, temperature, perturb=False):
    from . import dataset

    out = {"lambda": lam, "seed": seed, "split_seed": dataset.SPLIT_SEED, "epochs": EPOCHS, "rate": RATE,
           "lm_evaluations": LM_EVALUATIONS, "stage_b": "bound shares", "temperature": temperature}
    if perturb:
        out["perturb"] = True
    return out


def fit_problem(task, lam, seed):
    """Stage A and stage B of one network, with their training and validation losses.

    With perturb, every standardised training input is scaled by one unit in the last place.
    """
    from . import dataset

    training, validation = task.training, task.validation
    scales = dataset.Scales.fit(training)
    x, t = scales.standard_inputs(training), scales.standard_targets(training)
    if task.perturb:
        x = x * (1.0 + 2.0 ** -52)
    xv, tv = scales.standard_inputs(validation), scales.standard_targets(validation)
    began = time.perf_counter()
    layers_a, history = stage_a(x, t, training.mask, lam, seed, weights=training.weights)
    middle = time.perf_counter()
    shares = bound_shares(training, scales)
    layers_b, info = stage_b(x, shares, lam, layers_a)
    info["seconds"] = time.perf_counter() - middle
    validation_shares = bound_shares(validation, scales)
    settings = {**settings_of(lam, seed, task.temperature, task.perturb), "flavours": list(task.flavours)}
    losses = {
        "stage_a": {"training": mse(layers_a, x, t, training.mask),
                    "validation": mse(layers_a, xv, tv, validation.mask), "seconds": middle - began},
        "stage_b": {"training": mse(layers_b, x, t, training.mask),
                    "validation": mse(layers_b, xv, tv, validation.mask), **info},
        "shares": {stage: {"training": share_figures(shares, layers, x),
                           "validation": share_figures(validation_shares, layers, xv)}
                   for stage, layers in (("stage_a", layers_a), ("stage_b", layers_b))},
        "rows": {"training": int(len(x)), "validation": int(len(xv))},
        "history_a": history,
    }

    def network(layers):
        return mlp.Network(task.polarity, task.corner, layers, scales.input_mean, scales.input_scale,
                           scales.output_a, scales.output_b, training.conductance, training.thresholds,
                           settings)

    return network(layers_a), network(layers_b), losses


# FIT CACHE
def source_digest(modules=DEVICE_MODULES, folder=None):
    """SHA-256 over the source of every module of the device code."""
    folder = Path(folder) if folder else Path(__file__).resolve().parent
    digest = hashlib.sha256()
    for name in modules:
        data = (folder / f"{name}.py").read_bytes()
        digest.update(f"{name}\0{len(data)}\0".encode() + data)
    return digest.hexdigest()


def fit_key(task, lam, seed, sources=None):
    """Dataset bytes, settings, device sources and the numpy and scipy versions, hashed."""
    digest = hashlib.sha256()
    for part in (task.training, task.validation):
        for name in ("inputs", "targets", "mask", "weights", "groups", "nfin"):
            array = np.ascontiguousarray(getattr(part, name))
            digest.update(f"{name}\0{array.dtype}\0{array.shape}\0".encode() + array.tobytes())
        digest.update(json.dumps([part.conductance, part.thresholds, part.threshold_mean, part.threshold_scale],
                                 sort_keys=True).encode())
    identity = {"corner": task.corner, "polarity": task.polarity, "flavours": list(task.flavours),
                "settings": settings_of(lam, seed, task.temperature, task.perturb),
                "numpy": np.__version__, "scipy": scipy.__version__}
    digest.update(json.dumps(identity, sort_keys=True).encode())
    digest.update((sources or source_digest()).encode())
    return digest.hexdigest()


def _stored(key):
    target = FIT_CACHE / f"{key}.json"
    if not target.is_file():
        return None
    data = json.loads(target.read_text())
    return (mlp.Network.from_json(data["stage_a"]), mlp.Network.from_json(data["stage_b"]), data["losses"])


def _fit_and_store(index, key, task, lam, seed):
    stage_a_net, stage_b_net, losses = fit_problem(task, lam, seed)
    FIT_CACHE.mkdir(parents=True, exist_ok=True)
    partial_file = FIT_CACHE / f"{key}.partial"
    partial_file.write_text(json.dumps({"stage_a": stage_a_net.to_json(), "stage_b": stage_b_net.to_json(),
                                        "losses": losses}))
    partial_file.replace(FIT_CACHE / f"{key}.json")
    return index, (stage_a_net, stage_b_net, losses)


def run_fits(tasks, label, workers=None):
    """Fits of (name, problem, lambda, seed) tasks through the fit cache, spread over the pool's workers.

    Results keep the order of the tasks. One progress line is printed per finished fit.
    """
    from ..pool import workers as pool_workers

    sources = source_digest()
    keys = [fit_key(task, lam, seed, sources) for _, task, lam, seed in tasks]
    results = [_stored(key) for key in keys]
    todo = [i for i, result in enumerate(results) if result is None]
    print(f"{label}: {len(tasks)} fits, {len(tasks) - len(todo)} from the cache", flush=True)
    if not todo:
        return results
    count = min(workers or pool_workers(), len(todo))
    calls = (delayed(_fit_and_store)(i, keys[i], *tasks[i][1:]) for i in todo)
    with parallel_config(backend="loky", inner_max_num_threads=1):
        done = 0
        for index, result in Parallel(n_jobs=count, return_as="generator_unordered")(calls):
            results[index] = result
            done += 1
            name, _, lam, seed = tasks[index]
            losses = result[2]
            print(f"{label} {name} lambda {lam:g} seed {seed}: stage B training {losses['stage_b']['training']:.3g}, "
                  f"validation {losses['stage_b']['validation']:.3g}, "
                  f"{losses['stage_a']['seconds'] + losses['stage_b']['seconds']:.0f} s ({done}/{len(todo)})",
                  flush=True)
    return results


def fit(corner, polarity, flavours, lam, seed, loader=None, perturb=False, temperature=None):
    """One network through the fit cache."""
    task = problem(corner, polarity, flavours, loader, temperature, perturb)
    name = f"{polarity}_{'_'.join(flavours)}_{corner}"
    return run_fits([(name, task, lam, seed)], "fit", workers=1)[0]


# SELECTION
def choose(candidates):
    """The candidate with the least selection-set worst current error; the first listed wins a tie."""
    if not candidates:
        raise ValueError("no candidate to choose from")
    for candidate in candidates:
        value = candidate.get("selection_worst_pct")
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"candidate lambda {candidate.get('lambda')} seed {candidate.get('seed')} "
                             "has no selection-set error")
    return min(candidates, key=lambda candidate: candidate["selection_worst_pct"])
