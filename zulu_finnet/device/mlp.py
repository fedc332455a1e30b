import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SIZES = (5, 10, 5, 4)
SWAP_WINDOW = 0.01
OUTPUTS = ("current", "gate", "sum", "difference")


def softplus(z):
    return np.logaddexp(0.0, z)


def softplus_inverse(s):
    """log(exp(s) - 1), written so that it keeps its digits for small and large s."""
    s = np.asarray(s, dtype=float)
    return s + np.log(-np.expm1(-s))


def swap_weight(vds, window=SWAP_WINDOW):
    """Share of the forward frame: 1 above the window, 0 below it, a quintic smoothstep inside."""
    share = np.clip((np.asarray(vds, float) + window) / (2 * window), 0.0, 1.0)
    return share * share * share * (10.0 - 15.0 * share + 6.0 * share * share)


# WEIGHTS
def init(seed, sizes=SIZES):
    """Glorot-uniform weights and zero biases, from a fixed seed."""
    rng = np.random.default_rng(seed)
    layers = []
    for fan_in, fan_out in zip(sizes[:-1], sizes[1:]):
        limit = np.sqrt(6.0 / (fan_in + fan_out))
        layers.append((rng.uniform(-limit, limit, (fan_out, fan_in)), np.zeros(fan_out)))
    return layers


def flatten(layers):
    return np.concatenate([np.concatenate([w.ravel(), b]) for w, b in layers])


def unflatten(theta, sizes=SIZES):
    layers = []
    at = 0
    for fan_in, fan_out in zip(sizes[:-1], sizes[1:]):
        w = theta[at:at + fan_in * fan_out].reshape(fan_out, fan_in)
        at += fan_in * fan_out
        b = theta[at:at + fan_out]
        at += fan_out
        layers.append((w, b))
    if at != theta.size:
        raise ValueError(f"{theta.size} parameters where {at} were expected")
    return layers


def weight_mask(sizes=SIZES):
    """True for weights, False for biases, in flatten() order."""
    parts = []
    for fan_in, fan_out in zip(sizes[:-1], sizes[1:]):
        parts += [np.ones(fan_in * fan_out, bool), np.zeros(fan_out, bool)]
    return np.concatenate(parts)


# FORWARD AND GRADIENTS
def forward(layers, x):
    """Outputs for rows of standardised inputs, with the hidden activations."""
    activations = [x]
    h = x
    for w, b in layers[:-1]:
        h = np.tanh(h @ w.T + b)
        activations.append(h)
    w, b = layers[-1]
    return h @ w.T + b, activations


def gradient(layers, activations, output_error):
    """Gradient of sum(output_error * y) over the parameters, in flatten() order."""
    grads = []
    delta = output_error
    for index in range(len(layers) - 1, -1, -1):
        w, _ = layers[index]
        a = activations[index]
        grads.append((delta.T @ a, delta.sum(axis=0)))
        if index:
            delta = (delta @ w) * (1.0 - a * a)
    grads.reverse()
    return flatten(grads)


def jacobian(layers, activations):
    """d y[n, k] / d theta, shape (rows, outputs, parameters), in flatten() order."""
    rows = activations[0].shape[0]
    outputs = layers[-1][0].shape[0]
    blocks = []
    delta = np.broadcast_to(np.eye(outputs), (rows, outputs, outputs))
    for index in range(len(layers) - 1, -1, -1):
        w, _ = layers[index]
        a = activations[index]
        dw = delta[:, :, :, None] * a[:, None, None, :]
        blocks.append(np.concatenate([dw.reshape(rows, outputs, -1), delta], axis=2))
        if index:
            delta = (delta @ w) * (1.0 - a * a)[:, None, :]
    blocks.reverse()
    return np.concatenate(blocks, axis=2)


# NETWORK WITH ITS SCALES
@dataclass
class Network:
    polarity: str
    corner: str
    layers: list
    input_mean: np.ndarray
    input_scale: np.ndarray
    output_a: np.ndarray
    output_b: np.ndarray
    conductance: float
    thresholds: dict
    settings: dict = field(default_factory=dict)

    @property
    def flavour(self):
        """The flavour of a one-class network."""
        if len(self.thresholds) != 1:
            raise ValueError(f"the network holds {len(self.thresholds)} flavours, not one")
        return next(iter(self.thresholds))

    def raw(self, inputs):
        """Network outputs y for rows of (Vgs, Vds, Vbs, NFIN, Vth) in the n-type frame."""
        x = (np.asarray(inputs, float) - self.input_mean) / self.input_scale
        return forward(self.layers, x)[0]

    def frame(self, vgs, vds, vbs, nfin, vth):
        """Id and (Qg, Qd, Qs) from the conversion functions, in the frame given, with no swap."""
        y = self.raw(np.stack([vgs, vds, vbs, nfin, vth], axis=-1))
        z = self.output_a * y + self.output_b
        current = nfin * vds * self.conductance * softplus(z[..., 0]) ** 2
        total = nfin * z[..., 2]
        difference = nfin * vds * z[..., 3]
        return current, nfin * z[..., 1], 0.5 * (total + difference), 0.5 * (total - difference)

    def evaluate(self, vgs, vds, vbs, nfin, vth):
        """Id and (Qg, Qd, Qs, Qb) in the n-type frame, with the drain and source swap for Vds < 0.

        The current takes the frame of its sign. The charges of both frames are blended over
        |Vds| < SWAP_WINDOW, so that they keep a continuous first derivative through Vds = 0.
        """
        vgs, vds, vbs, nfin, vth = np.broadcast_arrays(*(np.asarray(v, float) for v in (vgs, vds, vbs, nfin, vth)))
        current_f, gate_f, drain_f, source_f = self.frame(vgs, vds, vbs, nfin, vth)
        current_r, gate_r, drain_r, source_r = self.frame(vgs - vds, -vds, vbs - vds, nfin, vth)
        w = swap_weight(vds)
        current = np.where(vds < 0, -current_r, current_f)
        gate = w * gate_f + (1 - w) * gate_r
        drain = w * drain_f + (1 - w) * source_r
        source = w * source_f + (1 - w) * drain_r
        body = -(gate + drain + source)
        return current, np.stack([gate, drain, source, body])

    def to_json(self):
        return {
            "polarity": self.polarity,
            "corner": self.corner,
            "sizes": [self.layers[0][0].shape[1]] + [w.shape[0] for w, _ in self.layers],
            "layers": [{"weights": w.tolist(), "biases": b.tolist()} for w, b in self.layers],
            "input_mean": self.input_mean.tolist(),
            "input_scale": self.input_scale.tolist(),
            "output_a": self.output_a.tolist(),
            "output_b": self.output_b.tolist(),
            "conductance": self.conductance,
            "thresholds": self.thresholds,
            "settings": self.settings,
        }

    def save(self, path, generator=None):
        data = self.to_json()
        if generator:
            data = {"generated_by": generator, **data}
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"network file missing: {path}")
        try:
            return cls.from_json(json.loads(path.read_text()))
        except (KeyError, ValueError, TypeError) as error:
            raise ValueError(f"{path}: {error}") from error

    @classmethod
    def from_json(cls, data):
        layers = [(np.array(layer["weights"], float), np.array(layer["biases"], float)) for layer in data["layers"]]
        sizes = tuple(data["sizes"])
        if sizes != (layers[0][0].shape[1],) + tuple(w.shape[0] for w, _ in layers):
            raise ValueError(f"layer shapes do not match sizes {sizes}")
        return cls(
            polarity=data["polarity"], corner=data["corner"], layers=layers,
            input_mean=np.array(data["input_mean"], float), input_scale=np.array(data["input_scale"], float),
            output_a=np.array(data["output_a"], float), output_b=np.array(data["output_b"], float),
            conductance=float(data["conductance"]), thresholds=dict(data["thresholds"]),
            settings=dict(data.get("settings", {})))
