# TIMESAR conversion model

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np
from scipy import integrate

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BITS = 10
HALF = 512
LOW_BITS = 511
SAMPLE_RATE = 1e6
CYCLE = 62.5e-9

# Normal draws a conversion: kT/C of both samplings on both sides, the pre-comparison and ten decisions
DRAWS = 4 + 1 + BITS
BLOCK = 4096


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    """One corner's figures, all in SI units. Lists run over the sides (p, n), then over bits 0 to 9.

    The n side has no bit 0 capacitor. Its dac entry holds the small coupling
    from the p-side bit 0 plate that the front-end run reads, and the fixed
    n-side unit sits in CX.

    The converter holds the input of the instant PHI1 falls at its pin plus
    aperture, which is negative because Y lags the input through the input
    and transfer switches while it tracks. Whoever samples an input for the
    model reads it at that instant.
    """

    corner: str
    temperature_c: float
    vref: float
    vcm: float
    aperture: float
    common_mode: float
    cs: list
    cx: list
    cy: list
    dac: list
    cells: list
    cell_sigma: list
    offset: float
    noise_density: float
    flicker: float
    integration_time: float
    leak_x: list
    leak_current: list

    def __post_init__(self):
        self.check()

    # Validate every field
    def check(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a non-empty string")
        for name in ("temperature_c", "vref", "vcm", "aperture", "common_mode", "offset", "noise_density", "flicker", "integration_time"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} must be a finite number, not {value!r}")
        for name in ("vref", "integration_time"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        for name in ("noise_density", "flicker"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")
        if self.temperature_c <= -KELVIN:
            raise ParameterError("temperature_c lies below absolute zero")
        for name in ("cs", "cx", "cy"):
            values = _array(name, getattr(self, name), (2,))
            if np.any(values < 0) or (name == "cs" and np.any(values <= 0)):
                raise ParameterError(f"{name} must be positive")
        dac = _array("dac", self.dac, (2, BITS))
        if np.any(dac[:, 1:] <= 0) or dac[0, 0] <= 0:
            raise ParameterError("dac must be positive for every switched capacitor")
        cells = _array("cells", self.cells, (2, BITS))
        if np.any(cells < 0) or np.any(cells != np.round(cells)):
            raise ParameterError("cells must be whole numbers, not negative")
        sigma = _array("cell_sigma", self.cell_sigma, (2, BITS))
        if np.any(sigma < 0):
            raise ParameterError("cell_sigma must not be negative")
        x = np.asarray(self.leak_x, dtype=float) if _numeric_list(self.leak_x) else None
        if x is None or x.ndim != 1 or len(x) < 2 or not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
            raise ParameterError("leak_x must be a rising list of at least two finite voltages")
        _array("leak_current", self.leak_current, (2, len(x)))

    @property
    def temperature_k(self):
        return self.temperature_c + KELVIN

    # Derived front-end figures
    def front_end(self):
        """Cs, CX, CY, switched caps and det of each side as arrays, systematic values only."""
        cs = np.asarray(self.cs, dtype=float)
        cx = np.asarray(self.cx, dtype=float)
        cy = np.asarray(self.cy, dtype=float)
        dac = np.asarray(self.dac, dtype=float)
        total = dac.sum(axis=1)
        det = (cs + total + cx) * (cs + cy) - cs**2
        return cs, cx, cy, dac, det

    @property
    def gain(self):
        """g of each side, the share of a plate's full move that reaches Y."""
        cs, cx, cy, dac, det = self.front_end()
        return cs * dac.sum(axis=1) / det

    @property
    def full_scale(self):
        """Differential full scale g * VREF, taken from bit 9, the gain reference."""
        cs, cx, cy, dac, det = self.front_end()
        return float(np.sum(cs * dac[:, 9] / det) * self.vref)

    @property
    def lsb(self):
        return self.full_scale / HALF

    @property
    def bit_steps(self):
        """Differential step of each bit at Y, in V, systematic values only."""
        cs, cx, cy, dac, det = self.front_end()
        return (cs[:, None] * dac / det[:, None]).sum(axis=0) * self.vref

    @property
    def ktc_noise(self):
        """Differential rms noise at Y of the sampling (PHI1) and of the transfer (PHI2), in V."""
        cs, cx, cy, dac, det = self.front_end()
        kt = BOLTZMANN * self.temperature_k
        first = np.sqrt(kt / (cs + cy))
        second = cs / det * np.sqrt(kt * (dac.sum(axis=1) + cx + cs * cy / (cs + cy)))
        return float(np.hypot(*first)), float(np.hypot(*second))

    @property
    def decision_noise(self):
        """Comparator noise that is new in every decision, in V rms.

        White noise gives S / (2 T) through the integrating first stage. The
        flicker noise above half the sample rate is filtered the same way and
        added here, the part below it is drawn once a conversion.
        """
        white = self.noise_density**2 / (2 * self.integration_time)
        return math.sqrt(white + self.flicker * flicker_above(SAMPLE_RATE / 2, self.integration_time))

    def comparator_noise(self, record_length):
        """Total comparator noise in V rms, flicker counted down to the record's bin spacing."""
        slow = self.flicker * math.log(record_length / 2)
        return math.sqrt(self.decision_noise ** 2 + slow)

    # Files
    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)
            handle.write("\n")

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except OSError as failure:
            raise ParameterError(f"cannot read {path}: {failure}") from None
        except json.JSONDecodeError as failure:
            raise ParameterError(f"{path} is not JSON: {failure}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path} does not hold an object")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in data]
        unknown = [name for name in data if name not in names]
        if missing:
            raise ParameterError(f"{path} lacks {', '.join(missing)}")
        if unknown:
            raise ParameterError(f"{path} has unknown keys {', '.join(unknown)}")
        try:
            return cls(**data)
        except ParameterError as failure:
            raise ParameterError(f"{path}: {failure}") from None


def _numeric_list(value):
    return isinstance(value, (list, tuple, np.ndarray))


def _array(name, value, shape):
    if not _numeric_list(value):
        raise ParameterError(f"{name} must be a list")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} holds something that is not a number") from None
    if array.shape != shape:
        raise ParameterError(f"{name} must have shape {shape}, not {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not finite")
    return array


def flicker_above(frequency, integration_time):
    """Integral of sinc^2(pi f T) / f from frequency up, so that K times it is the filtered 1/f power."""
    start = frequency * integration_time
    edges = [start] + [edge for edge in (1.0, 10.0, 100.0) if edge > start]
    total = 0.0
    for low, high in zip(edges, edges[1:] + [np.inf]):
        value, _ = integrate.quad(lambda x: np.sinc(x) ** 2 / x, low, high, limit=400)
        total += value
    return total


def flicker_sequence(generator, length, flicker):
    """One value a conversion of noise with density K / f from SAMPLE_RATE / length to SAMPLE_RATE / 2."""
    if flicker == 0 or length < 2:
        return np.zeros(length)
    bins = np.arange(1, length // 2 + 1)
    scale = np.sqrt(flicker / (bins * SAMPLE_RATE / length) * SAMPLE_RATE * length / 4)
    spectrum = np.zeros(length // 2 + 1, dtype=complex)
    spectrum[1:] = scale * (generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins)))
    return np.fft.irfft(spectrum, length)


@dataclass
class Conversions:
    """DOUT and what lies behind it, one row a seed."""

    dout: np.ndarray
    residue: np.ndarray
    compensation: np.ndarray
    x_low: np.ndarray
    x_high: np.ndarray


def _streams(seed):
    """Separate streams for the mismatch draw and the noise, so that each stays the same without the other."""
    return np.random.SeedSequence(int(seed)).spawn(2)


def draw_caps(parameters, seeds, mismatch=True):
    """Switched capacitors by side, bit and seed, each bit the mean of its own cells' draws.

    Every cell scales by 1 + cell_sigma * N(0, 1), as the kit's cap_cmim mismatch
    model does for each instance.
    """
    seeds = [int(seed) for seed in seeds]
    dac = np.asarray(parameters.dac, dtype=float)
    caps = np.repeat(dac[:, :, None], len(seeds), axis=2)
    if not mismatch:
        return caps
    cells = np.asarray(parameters.cells, dtype=int)
    sigma = np.asarray(parameters.cell_sigma, dtype=float)
    for index, seed in enumerate(seeds):
        generator = np.random.default_rng(_streams(seed)[0])
        for side in range(2):
            for bit in range(BITS):
                if cells[side, bit]:
                    draw = generator.standard_normal(cells[side, bit]) * sigma[side, bit]
                    caps[side, bit, index] *= 1 + draw.mean()
    return caps


def simulate(vin, parameters, seeds, noise=True, mismatch=True, shaping=True):
    """Convert vin (V differential, one value a sampling instant) once for every seed, all seeds at once.

    Each side has two nodes. With P = sum(C B) over its plates, charge on X and Y gives

        (Cs + Cdac + CX) X - Cs Y = QX + P
        -Cs X + (Cs + CY) Y = QY

    so X = ax (QX + P) + bx QY and Y = (QY + Cs X) / (Cs + CY). A plate move or a
    leak charge moves X by ax times its charge, and Y follows X through Cs.
    """
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or len(vin) == 0 or not np.all(np.isfinite(vin)):
        raise ValueError("vin must be a non-empty sequence of finite voltages")
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise ValueError("give at least one seed")
    count = len(seeds)
    length = len(vin)
    generators = [np.random.default_rng(_streams(seed)[1]) for seed in seeds]
    caps = draw_caps(parameters, seeds, mismatch)
    cs, cx, cy, _, _ = parameters.front_end()

    # Solve each side's two nodes
    cs = cs[:, None]
    cx = cx[:, None]
    cy = cy[:, None]
    total = caps.sum(axis=1)
    det = (cs + total + cx) * (cs + cy) - cs**2
    ax = (cs + cy) / det
    bx = cs / det
    follow = cs / (cs + cy)

    # Move X by each bit's plates
    # A set p plate moves from REFP to REFN and a set n plate from REFN to REFP.
    vref = parameters.vref
    move = np.empty_like(caps)
    move[0] = -vref * caps[0]
    move[1] = vref * caps[1]
    step_x = np.moveaxis(ax[:, None, :] * move, 1, 0)

    # Set the noise levels
    kt = BOLTZMANN * parameters.temperature_k
    sample_sigma = np.sqrt(kt * (cs + cy))
    transfer_sigma = np.sqrt(kt * (total + cx + cs * cy / (cs + cy)))
    decision_sigma = parameters.decision_noise
    vcm = parameters.vcm
    table = np.asarray(parameters.leak_x, dtype=float)
    leak = np.asarray(parameters.leak_current, dtype=float) * CYCLE
    same_leak = bool(np.all(leak[0] == leak[1]))
    weights = 2 ** np.arange(BITS)

    # Draw the slow comparator noise, one value a conversion
    slow = np.zeros((length, count))
    if noise:
        for index, generator in enumerate(generators):
            slow[:, index] = flicker_sequence(generator, length, parameters.flicker)

    def leak_charge(x):
        if same_leak:
            return np.interp(x, table, leak[0])
        return np.stack([np.interp(x[..., 0, :], table, leak[0]), np.interp(x[..., 1, :], table, leak[1])], axis=-2)

    # Start from wake-up, L = 0
    lower_x = np.zeros((2, count))
    held_code = np.zeros(count, dtype=np.int64)
    dout = np.empty((count, length), dtype=np.int64)
    residue = np.empty((count, length))
    compensation = np.empty((count, length), dtype=np.int64)
    x_low = np.full(count, np.inf)
    x_high = np.full(count, -np.inf)

    for start in range(0, length, BLOCK):
        size = min(BLOCK, length - start)
        if noise:
            draws = np.stack([generator.standard_normal((size, DRAWS)) for generator in generators], axis=2)
        else:
            draws = np.zeros((size, DRAWS, count))
        block = vin[start:start + size, None, None]
        inputs = parameters.common_mode + np.concatenate([block / 2, -block / 2], axis=1)
        threshold = parameters.offset - slow[start:start + size]

        # Sample Y with X held at VCM
        charge_y = cs * (inputs - vcm) + cy * inputs + sample_sigma * draws[:, 0:2]
        y_held = (charge_y + cs * vcm) / (cs + cy)

        # Pre-compare the sampled input
        positive = y_held[:, 0] - y_held[:, 1] + decision_sigma * draws[:, 4] > threshold
        c = (~positive).astype(np.int64)

        # Float X with bit 9 at c and the lower bits at L
        # X itself does not depend on the held plates, only its later moves do.
        charge_x = cs * (vcm - y_held) + (total + cx) * vcm + transfer_sigma * draws[:, 2:4]
        x_held = ax * charge_x + bx * charge_y

        # Leak through the held cycle, then return to the reset state
        x_start = x_held + ax * leak_charge(x_held) + (1 - c)[:, None, :] * step_x[9]
        x_low = np.minimum(x_low, x_held.min(axis=(0, 1)))
        x_high = np.maximum(x_high, x_held.max(axis=(0, 1)))

        # Compare Y_p - Y_n, which is base + follow_p X_p - follow_n X_n, with each decision's threshold
        base = charge_y[:, 0] / (cs[0] + cy[0]) - charge_y[:, 1] / (cs[1] + cy[1])
        against = threshold[:, None, :] - base[:, None, :] - decision_sigma * draws[:, 5:]
        bits = np.zeros((size, BITS, count), dtype=bool)
        finals = np.empty((size, 2, count))
        track = np.empty((BITS, 2, count))

        for step in range(size):
            x = x_start[step] - lower_x
            limits = against[step]
            decided = bits[step]

            # Search bits 9 to 0, one decision a cycle
            for trial in range(BITS - 1, -1, -1):
                track[trial] = x
                x = x + ax * leak_charge(x)
                keep = follow[0] * x[0] - follow[1] * x[1] > limits[BITS - 1 - trial]
                decided[trial] = keep
                x = x - (~keep) * step_x[trial]
                if trial:
                    x = x + step_x[trial - 1]

            finals[step] = x
            x_low = np.minimum(x_low, track.min(axis=(0, 1)))
            x_high = np.maximum(x_high, track.max(axis=(0, 1)))

            # Hold the LSB code for the next conversion
            if shaping:
                lower_x = np.einsum("bs,bas->as", decided[:BITS - 1], step_x[:BITS - 1])

        # Form DOUT from the search and the held state
        code = np.tensordot(weights, bits, axes=(0, 1))
        if shaping:
            lower = code & LOW_BITS
            previous = np.concatenate([held_code[None, :], lower[:-1]])
            held_code = lower[-1]
        else:
            previous = np.zeros_like(code)
        dout[:, start:start + size] = (code - HALF + HALF * (1 - c) - previous).T
        residue[:, start:start + size] = (base + follow[0] * finals[:, 0] - follow[1] * finals[:, 1]).T
        compensation[:, start:start + size] = c.T

    return Conversions(dout, residue, compensation, x_low, x_high)


def _leak(x, table, leak_p, leak_n):
    return np.stack([np.interp(x[0], table, leak_p), np.interp(x[1], table, leak_n)])


def convert(vin, parameters, seed=None, noise=True, mismatch=True, shaping=True):
    """DOUT codes for vin (V differential at each sampling instant), starting from wake-up.

    seed None is seed 0. With noise and mismatch off the result depends on the
    corner's systematic figures alone.
    """
    return simulate(vin, parameters, [0 if seed is None else seed], noise, mismatch, shaping).dout[0]
