import math

import numpy as np

from model import spice
from model.spice import measure

MIDBAND_HZ = 50e6
FIT_FROM_HZ = 50e6   # the poles and zeros are fitted over this span of the post-amplifier's own response
FIT_TO_HZ = 12e9
FIT_SCALE_HZ = 1e9
ZEROS = 2            # a doublet near 250 MHz in the second stage, and the pair's feed-forward zero
POLES = 3
NAMES = ["pa", "shifter", "stage1", "stage2", "integrator", "yin"]


class ModelError(Exception):
    """A model parameter cannot be taken from what the block benches measured."""


def fit_rational(freq, response, zeros=ZEROS, poles=POLES, rounds=6):
    """H(s) = N(s)/D(s), N of degree `zeros`, D of degree `poles` with D(0) = 1, fitted to a complex
    response by linear least squares on N - H D = 0, each point weighted by 1/|D| of the round before
    (Sanathanan and Koerner). s is scaled by 2 pi FIT_SCALE_HZ. Returns (n, d): coefficients from s^0 up."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(response, dtype=complex)
    if freq.size < 2 * (zeros + poles + 1) or not np.all(np.isfinite(h)):
        raise ModelError("too few or bad points for the post-amplifier's fit")
    s = 1j * freq / FIT_SCALE_HZ
    weight = np.ones(len(freq))
    for _ in range(rounds):
        columns = [s ** k for k in range(zeros + 1)] + [-h * s ** k for k in range(1, poles + 1)]
        a = np.column_stack(columns) * weight[:, None]
        b = h * weight
        x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)
        n, d = x[:zeros + 1], np.concatenate([[1.0], x[zeros + 1:]])
        weight = 1 / np.abs(np.polyval(d[::-1], s))
    roots = np.roots(d[::-1])
    if np.any(roots.real >= 0):
        raise ModelError(f"the post-amplifier's fit has a pole in the right half plane: {roots}")
    return n, d


def evaluate(coefficients, freq):
    return np.polyval(np.asarray(coefficients)[::-1], 1j * np.asarray(freq, dtype=float) / FIT_SCALE_HZ)


def roots_hz(coefficients):
    """Roots of a fitted polynomial as frequencies in Hz, negative real parts for left-half-plane roots."""
    return np.roots(np.asarray(coefficients)[::-1]) * FIT_SCALE_HZ


def low_corner(freq, mag_db, mid_hz=MIDBAND_HZ):
    """The offset loop's high-pass corner: where the response is 3 dB under midband, below it."""
    try:
        return measure.low_corner(freq, mag_db, mid_hz)
    except measure.MeasureError as err:
        raise ModelError(f"high-pass corner: {err}") from None


class PostAmp:
    """Gain, two poles and the offset loop's high-pass, from the post-amplifier deck of one range."""

    def __init__(self, table, frequency):
        freq, data = spice.read_complex_table(table, NAMES)
        if not freq[0] < MIDBAND_HZ < FIT_TO_HZ <= freq[-1]:
            raise ModelError(f"{table}: the sweep {freq[0]:g} to {freq[-1]:g} Hz is too short")
        lf = np.log10(freq)

        def at(name, f):
            v = data[name]
            return complex(np.interp(math.log10(f), lf, v.real), np.interp(math.log10(f), lf, v.imag))

        span = (freq >= FIT_FROM_HZ) & (freq <= FIT_TO_HZ)
        self.numerator, self.denominator = fit_rational(freq[span], data["pa"][span])
        self.hp_hz = low_corner(freq, 20 * np.log10(np.abs(data["pa"])))
        self.input = at("yin", frequency)
        self.stage_db = {k: 20 * math.log10(abs(at(k, MIDBAND_HZ))) for k in ("shifter", "stage1", "stage2")}
        self.integrator_hz = abs(at("integrator", 100e3)) * 100e3
        self.freq, self.measured = freq, data["pa"]

    def response(self, freq):
        freq = np.asarray(freq, dtype=float)
        s = 2j * math.pi * freq
        high_pass = s / (s + 2 * math.pi * self.hp_hz)
        return high_pass * evaluate(self.numerator, freq) / evaluate(self.denominator, freq)

    def records(self, name):
        out = {f"postamp_{name}_gain_db": 20 * math.log10(abs(self.numerator[0])),
               f"postamp_{name}_hp_khz": self.hp_hz / 1e3, f"integrator_{name}_unity_khz": self.integrator_hz / 1e3}
        for kind, values in (("pole", roots_hz(self.denominator)), ("zero", roots_hz(self.numerator))):
            for k, root in enumerate(sorted(values, key=abs), start=1):
                out[f"postamp_{name}_{kind}{k}_ghz"] = -root.real / 1e9
                if abs(root.imag) > 1e-6 * abs(root):
                    out[f"postamp_{name}_{kind}{k}_imag_ghz"] = root.imag / 1e9
        for k, v in self.stage_db.items():
            out[f"{k}_{name}_db"] = v
        return out
