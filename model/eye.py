import math

import numpy as np


class EyeError(Exception):
    """An eye cannot be measured from the samples given."""


def light(bits, spb, t_edge_samples, on):
    """One period of the light current, spb samples a bit: 0 or `on` per bit, each change a linear ramp
    over t_edge_samples from its bit boundary."""
    bits = np.asarray(bits, dtype=float)
    level = np.repeat(bits, spb) * on
    previous = np.repeat(np.roll(bits, 1), spb) * on
    within = np.tile(np.arange(spb, dtype=float), len(bits))
    ramp = np.clip(within / t_edge_samples, 0, 1) if t_edge_samples > 0 else np.ones_like(within)
    return previous + (level - previous) * ramp


def periodic_response(x, transfer, dt):
    """Steady-state output of a linear system to the periodic input x (one period), transfer(f) being
    its response at the harmonics f > 0; the DC term is dropped (the offset loop removes it)."""
    n = len(x)
    spectrum = np.fft.rfft(x)
    freq = np.fft.rfftfreq(n, dt)
    gain = np.zeros(len(freq), dtype=complex)
    gain[1:] = transfer(freq[1:])
    return np.fft.irfft(spectrum * gain, n)


def colored_noise(density, n, dt, rng):
    """n samples of Gaussian noise with the one-sided density density(f) (V^2/Hz), by shaping white noise
    in the frequency domain; its variance is the density's integral up to 1/(2 dt)."""
    freq = np.fft.rfftfreq(n, dt)
    df = freq[1] - freq[0]
    amplitude = np.zeros(len(freq))
    amplitude[1:] = np.sqrt(density(freq[1:]) * df / 4) * n
    if n % 2 == 0:
        amplitude[-1] = 0.0
    spectrum = amplitude * (rng.standard_normal(len(freq)) + 1j * rng.standard_normal(len(freq)))
    return np.fft.irfft(spectrum, n)


def eye_opening(v, bits, spb, search=None):
    """Vertical eye opening of v, a record of len(bits) * spb samples received from bits (ones above
    zeros), at the best sampling instant. The instant is searched over the first `search` samples (all
    of them by default; one period of a repeated pattern is enough), so the chain's latency need not be
    known. Returns (opening, swing, instant): opening is the lowest one less the highest zero, swing the
    mean one less the mean zero, instant the sample index of bit 0's decision."""
    v = np.asarray(v, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if spb < 2 or v.ndim != 1 or len(v) != len(bits) * spb:
        raise EyeError(f"{len(v)} samples for {len(bits)} bits at {spb} a bit")
    if not np.all(np.isfinite(v)):
        raise EyeError("a sample is not finite")
    ones, zeros = bits == 1, bits == 0
    if not np.all(ones | zeros) or not ones.any() or not zeros.any():
        raise EyeError("the bits need both ones and zeros, and nothing else")
    best = None
    starts = np.arange(len(bits)) * spb
    for delay in range(len(v) if search is None else min(search, len(v))):
        sample = v[(starts + delay) % len(v)]
        opening = sample[ones].min() - sample[zeros].max()
        if best is None or opening > best[0]:
            swing = sample[ones].mean() - sample[zeros].mean()
            best = (float(opening), float(swing), delay)
    return best


def eye_percent(v, bits, spb, search=None):
    """Opening as a percentage of the swing, as eye_opening defines them."""
    opening, swing, instant = eye_opening(v, bits, spb, search)
    if swing <= 0:
        raise EyeError("ones sit below zeros at every instant")
    return 100.0 * opening / swing, instant


def draw(path, v, spb, instant, dt, title, opening_pct):
    """Eye diagram as a density of traces, two bits wide, centred on the decision instant."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    v = np.asarray(v, dtype=float)
    n_bits = len(v) // spb
    offsets = np.arange(-spb, spb + 1)
    centres = np.arange(1, n_bits - 1) * spb + instant
    traces = 1e3 * v[(centres[:, None] + offsets[None, :]) % len(v)]
    t = np.broadcast_to(offsets * dt * 1e12, traces.shape)
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.hist2d(t.ravel(), traces.ravel(), bins=(len(offsets), 200), cmap="Blues", cmin=1)
    ax.axvline(0, color="gray", linewidth=0.8, linestyle=":")
    ax.set_xlabel("time from the decision instant (ps)")
    ax.set_ylabel("outp - outn (mV)")
    ax.set_title(f"{title}: opening {opening_pct:.1f} % of the swing", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
