import math

import numpy as np

from model import spice, tia

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e6, 1.5e9)     # as benches/noise.sp
BAND_POINTS = 3000
SHIFTER = ["shift_source", "shift_resistor", "ref_source", "ref_resistor"]


def log_interp(f, freq, density):
    """Density at f, interpolated in log-log between measured points (held flat past the ends)."""
    return np.exp(np.interp(np.log(f), np.log(freq), np.log(np.maximum(density, 1e-300))))


class Densities:
    """Measured noise densities of one range: the inverter's short-circuit current at tia_o (A/rtHz) and
    the post-amplifier's output (V/rtHz), its shifters' share apart."""

    def __init__(self, channel_table, postamp_table):
        freq, _ = self._read(channel_table, ["channel"])
        self.channel_freq, self.channel = freq, _["channel"]
        freq, cols = self._read(postamp_table, ["postamp"] + SHIFTER)
        shifter2 = sum(cols[k] ** 2 for k in SHIFTER)
        own2 = cols["postamp"] ** 2 - shifter2
        if np.any(own2 < -1e-6 * cols["postamp"] ** 2):
            raise spice.SpiceError(f"{postamp_table}: the shifters' share exceeds the total")
        self.postamp_freq = freq
        self.postamp = np.sqrt(np.maximum(own2, 0))
        self.shifter = np.sqrt(shifter2)

    @staticmethod
    def _read(path, names):
        table = spice.read_table(path, ["frequency"] + names)
        if np.any(table["frequency"] <= 0) or any(np.any(table[n] < 0) for n in names):
            raise spice.SpiceError(f"{path}: a frequency or density is not positive")
        return table["frequency"], {n: table[n] for n in names}


def feedback_short_conductance(parts):
    """Conductance that R_F, and in the low range R_FL in series with the range TG, put between in and
    tia_o at low frequency. R_F closes on tia_o inside the core, so in the noise deck, with both nets at
    AC ground, their thermal current flows into the inverter's short too."""
    g_f = max(parts.branch(tia.FEEDBACK)[0], 0.0)
    g_fl = max(parts.branch(tia.FEEDBACK_LOW)[0], 0.0)
    g_tg = max(parts.branch(tia.RANGE_TG)[0], 0.0)
    series = g_fl * g_tg / (g_fl + g_tg) if g_fl + g_tg > 0 else 0.0
    return g_f + series


def inverter_channel(parts, densities, temp_c, freq):
    """The inverter's own short-circuit noise current (A/rtHz): the measured short less the feedback's
    thermal current."""
    measured2 = log_interp(freq, densities.channel_freq, densities.channel) ** 2
    feedback2 = 4 * BOLTZMANN * (temp_c + 273.15) * feedback_short_conductance(parts)
    if np.any(measured2 < feedback2 * (1 - 1e-6)):
        raise spice.SpiceError("the inverter's short-circuit noise reads below the feedback's own thermal noise")
    return np.sqrt(np.maximum(measured2 - feedback2, 0.0))


def output_densities(parts, postamp, densities, temp_c, freq):
    """Each source's noise at the receiver's output, V^2/Hz, over freq: the loop's sources through the
    nodal model and the post-amplifier's gain, the post-amplifier's own as measured."""
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    freq = np.asarray(freq, dtype=float)
    gain2 = np.abs(postamp.response(freq)) ** 2
    x = tia.transfers_to_output(parts, freq)
    s = 2j * math.pi * freq
    nodes = tia.CORE_PORTS

    def across(a, b):
        return np.abs(x[:, a] - x[:, b]) ** 2

    # an off switch reads a few uS either way; it makes no thermal noise
    def thermal(pairs):
        return sum(four_kt * max(parts.branch(p)[0], 0) * across(nodes[p[0]], nodes[p[1]]) for p in pairs)

    out = {
        "photodiode": four_kt / tia.R_PD * across(tia.LIGHT, tia.IN),
        "l_g": four_kt * parts.r_q / np.abs(parts.r_q + s * parts.l_g) ** 2 * across(tia.IN, tia.G),
        "feedback": thermal(tia.RESISTIVE["feedback"]),
        "damping": thermal(tia.RESISTIVE["damping"]),
        "inverter": inverter_channel(parts, densities, temp_c, freq) ** 2 * np.abs(x[:, tia.TIA_O]) ** 2,
    }
    for key in out:
        out[key] = out[key] * gain2
    out["postamp"] = log_interp(freq, densities.postamp_freq, densities.postamp) ** 2
    out["shifter"] = log_interp(freq, densities.postamp_freq, densities.shifter) ** 2
    return out


def band():
    return np.linspace(BAND_HZ[0], BAND_HZ[1], BAND_POINTS)
