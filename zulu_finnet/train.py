import time

import numpy as np
from scipy.optimize import least_squares

from . import mlp

RATE = 0.02
EPOCHS = 5000
BETA1 = 0.9
BETA2 = 0.999
EPSILON = 1e-8
LM_EVALUATIONS = 400
LAMBDAS = (1e-6, 1e-5, 1e-4)
SEEDS = (1, 2, 3, 4)


def mse(layers, x, t, mask):
    """Mean squared error over the valid entries of the four standardised outputs."""
    y = mlp.forward(layers, x)[0]
    return float(np.sum(((y - t) * mask) ** 2) / np.count_nonzero(mask))


def loss(layers, x, t, mask, lam):
    weights = sum(float(np.sum(w * w)) for w, _ in layers)
    return mse(layers, x, t, mask) + lam * weights


def stage_a(x, t, mask, lam, seed, epochs=EPOCHS, rate=RATE):
    """Full-batch Adam on MSE plus lambda times the sum of squared weights."""
    layers = mlp.init(seed)
    theta = mlp.flatten(layers)
    is_weight = mlp.weight_mask()
    first = np.zeros_like(theta)
    second = np.zeros_like(theta)
    count = np.count_nonzero(mask)
    history = []
    for epoch in range(1, epochs + 1):
        layers = mlp.unflatten(theta)
        y, activations = mlp.forward(layers, x)
        error = (y - t) * mask
        grad = mlp.gradient(layers, activations, 2.0 * error / count)
        grad += 2.0 * lam * theta * is_weight
        first = BETA1 * first + (1 - BETA1) * grad
        second = BETA2 * second + (1 - BETA2) * grad * grad
        step = rate * (first / (1 - BETA1 ** epoch)) / (np.sqrt(second / (1 - BETA2 ** epoch)) + EPSILON)
        theta = theta - step
        if epoch % 500 == 0 or epoch == 1:
            history.append((epoch, float(np.sum(error * error) / count)))
    return mlp.unflatten(theta), history


def stage_b(x, t, mask, lam, layers, evaluations=LM_EVALUATIONS):
    """Levenberg-Marquardt from the stage A weights, with the weight decay as extra residuals."""
    is_weight = mlp.weight_mask()
    scale = 1.0 / np.sqrt(np.count_nonzero(mask))
    root = np.sqrt(lam)
    rows, outputs = np.nonzero(mask)

    def residuals(theta):
        y = mlp.forward(mlp.unflatten(theta), x)[0]
        return np.concatenate([scale * (y - t)[rows, outputs], root * theta[is_weight]])

    def jacobian(theta):
        layers_now = mlp.unflatten(theta)
        _, activations = mlp.forward(layers_now, x)
        data = scale * mlp.jacobian(layers_now, activations)[rows, outputs]
        decay = np.zeros((is_weight.sum(), theta.size))
        decay[np.arange(is_weight.sum()), np.flatnonzero(is_weight)] = root
        return np.vstack([data, decay])

    solution = least_squares(residuals, mlp.flatten(layers), jac=jacobian, method="lm",
                             max_nfev=evaluations)
    return mlp.unflatten(solution.x), {"evaluations": int(solution.nfev), "status": int(solution.status)}


# ONE NETWORK
def fit(corner, polarity, flavours, lam, seed, loader=None, perturb=False):
    """Stage A and stage B of one network, with their training and validation losses.

    With perturb, every standardised training input is scaled by one unit in the last place.
    """
    from . import dataset
    from .sweep import load

    training, validation = dataset.assemble(corner, polarity, flavours, loader=loader or load)
    scales = dataset.Scales.fit(training)
    x, t = scales.standard_inputs(training), scales.standard_targets(training)
    if perturb:
        x = x * (1.0 + 2.0 ** -52)
    xv, tv = scales.standard_inputs(validation), scales.standard_targets(validation)
    began = time.perf_counter()
    layers_a, history = stage_a(x, t, training.mask, lam, seed)
    middle = time.perf_counter()
    layers_b, info = stage_b(x, t, training.mask, lam, layers_a)
    info["seconds"] = time.perf_counter() - middle
    settings = {"lambda": lam, "seed": seed, "flavours": list(flavours), "split_seed": dataset.SPLIT_SEED,
                "epochs": EPOCHS, "rate": RATE, "lm_evaluations": LM_EVALUATIONS}
    losses = {
        "stage_a": {"training": mse(layers_a, x, t, training.mask),
                    "validation": mse(layers_a, xv, tv, validation.mask), "seconds": middle - began},
        "stage_b": {"training": mse(layers_b, x, t, training.mask),
                    "validation": mse(layers_b, xv, tv, validation.mask), **info},
        "rows": {"training": int(len(x)), "validation": int(len(xv))},
        "history_a": history,
    }

    def network(layers):
        return mlp.Network(polarity, corner, layers, scales.input_mean, scales.input_scale,
                           scales.output_a, scales.output_b, training.conductance, training.thresholds,
                           settings)

    return network(layers_a), network(layers_b), losses


def select(corner, polarity, flavours, lambdas=LAMBDAS, seeds=SEEDS, loader=None):
    """Lambda and seed of the lowest stage A validation loss."""
    from . import dataset
    from .sweep import load

    training, validation = dataset.assemble(corner, polarity, flavours, loader=loader or load)
    scales = dataset.Scales.fit(training)
    x, t = scales.standard_inputs(training), scales.standard_targets(training)
    xv, tv = scales.standard_inputs(validation), scales.standard_targets(validation)
    trials = []
    for lam in lambdas:
        for seed in seeds:
            layers, _ = stage_a(x, t, training.mask, lam, seed)
            trials.append({"lambda": lam, "seed": seed,
                           "training": mse(layers, x, t, training.mask),
                           "validation": mse(layers, xv, tv, validation.mask)})
    best = min(trials, key=lambda trial: trial["validation"])
    return best, trials
