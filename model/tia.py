import math

import numpy as np

from model import spice

# PHOTODIODE AND PAD: the specification's bench model, as in benches/rx_bench.spice
C_PD = 100e-15
R_PD = 50.0
C_PAD = 50e-15

# NODES OF THE L_G LOOP
LIGHT, IN, G, TIA_O, NL, VTIA, HI, ND, ND2, HIB = range(10)
NODES = 10
CORE_PORTS = (IN, G, TIA_O, NL, VTIA, HI, ND, ND2, HIB)  # the ports of model/decks/core.sp, in order
PORT_Z0 = 50.0

# the core's resistive branches, as pairs of its ports: rppd and switch channels, with thermal noise
FEEDBACK = (0, 2)        # R_F: in to tia_o (fb)
FEEDBACK_LOW = (0, 3)    # R_FL: in to nl
RANGE_TG = (3, 2)        # range TG: nl to fb
DAMPING_TG = (0, 7)      # always-on damping TG: in to nd2
DAMPING_R = (7, 1)       # its rppd: nd2 to g
DAMPING_LOW_TG = (0, 6)  # low-range damping PMOS: in to nd
DAMPING_LOW_R = (6, 1)   # its rppd: nd to g
RESISTIVE = {"feedback": [FEEDBACK, FEEDBACK_LOW, RANGE_TG],
             "damping": [DAMPING_TG, DAMPING_R, DAMPING_LOW_TG, DAMPING_LOW_R]}


class Lumped:
    """An admittance matrix G + sC, taken at one measuring frequency."""

    def __init__(self, y, frequency):
        w = 2 * math.pi * frequency
        self.g = np.real(y).copy()
        self.c = np.imag(y) / w
        self.frequency = frequency


def measured_y(raw_path, ports):
    raw = spice.read_raw(raw_path)
    if "frequency" not in raw or len(raw["frequency"]) != 1:
        raise spice.SpiceError(f"{raw_path}: not one frequency")
    frequency = float(np.real(raw["frequency"][0]))
    return spice.s_to_y(spice.s_matrix(raw, ports), PORT_Z0), frequency


class LoopParts:
    """The measured parts of the L_G loop in one range: the core, what its vtia and hi see outside it,
    L_G and the post-amplifier's input."""

    def __init__(self, core_raw, bias_raw, lg_raw, postamp_input):
        y, frequency = measured_y(core_raw, list(range(1, len(CORE_PORTS) + 1)))
        self.core = Lumped(y, frequency)
        y_bias, f_bias = measured_y(bias_raw, [1, 2])
        y_lg, f_lg = measured_y(lg_raw, [1, 2])
        if max(abs(f_bias - frequency), abs(f_lg - frequency)) > 1e-6 * frequency:
            raise spice.SpiceError("the core, bias and L_G decks measure at different frequencies")
        self.bias = Lumped(y_bias[0:1, 0:1], frequency)
        self.driver = Lumped(y_bias[1:2, 1:2], frequency)
        self.postamp_input = Lumped(np.array([[postamp_input]]), frequency)

        w = 2 * math.pi * frequency
        series = -1 / y_lg[0, 1]
        self.l_g = float(np.imag(series) / w)
        self.r_q = float(np.real(series))
        self.c_pad_side = float(np.imag(y_lg[0, 0] + y_lg[0, 1]) / w)
        self.c_gate_side = float(np.imag(y_lg[1, 1] + y_lg[1, 0]) / w)
        if self.l_g <= 0 or self.r_q < 0:
            raise spice.SpiceError(f"{lg_raw}: L_G reads {self.l_g:.3g} H with {self.r_q:.3g} ohm")

    def branch(self, pair):
        """Conductance and capacitance of the core's branch between two of its ports."""
        a, b = pair
        g = -0.5 * (self.core.g[a, b] + self.core.g[b, a])
        c = -0.5 * (self.core.c[a, b] + self.core.c[b, a])
        return g, c

    def named(self):
        """The loop's parameters under the names of doc/design-equations.md, for the records."""
        g_core, c_core = self.core.g, self.core.c
        g_f, c_f = self.branch(FEEDBACK)
        g_fl, _ = self.branch(FEEDBACK_LOW)
        g_tg, c_tg = self.branch(RANGE_TG)
        gm = g_core[2, 1] - g_core[1, 2]
        gds = g_core[2, 2] - g_f - g_tg
        out = {"gm_ms": 1e3 * gm, "r_ohm": 1 / gds, "gain_a": gm / gds,
               "c_g_ff": 1e15 * c_core[1, 1], "c_gd_ff": -1e15 * c_core[1, 2], "c_l_ff": 1e15 * c_core[2, 2],
               "c_i_core_ff": 1e15 * c_core[0, 0], "r_f_ohm": 1 / g_f, "c_f_ff": 1e15 * c_f, "r_fl_ohm": 1 / g_fl,
               "g_tg_ms": 1e3 * g_tg, "c_tg_ff": 1e15 * c_tg}
        for name, pair in (("damping_tg", DAMPING_TG), ("damping_r", DAMPING_R), ("damping_low_tg", DAMPING_LOW_TG),
                           ("damping_low_r", DAMPING_LOW_R)):
            out[f"g_{name}_ms"] = 1e3 * self.branch(pair)[0]
        out.update({"l_g_nh": 1e9 * self.l_g, "r_q_ohm": self.r_q, "c_postamp_ff": 1e15 * self.postamp_input.c[0, 0],
                    "g_bias_ms": 1e3 * self.bias.g[0, 0], "c_bias_pf": 1e12 * self.bias.c[0, 0],
                    "g_driver_ms": 1e3 * self.driver.g[0, 0]})
        return out


def branch(y, a, b, value):
    y[..., a, a] += value
    if b is not None:
        y[..., b, b] += value
        y[..., a, b] -= value
        y[..., b, a] -= value


def loop_matrix(parts, s):
    """Nodal admittance matrices of the L_G loop at the complex frequencies s (one per element of s)."""
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    y = np.zeros((len(s), NODES, NODES), dtype=complex)

    # photodiode and pad
    branch(y, LIGHT, None, s * C_PD)
    branch(y, LIGHT, IN, 1 / R_PD)
    branch(y, IN, None, s * C_PAD)

    # L_G with its series loss and the spiral's capacitance at each end
    branch(y, IN, G, 1 / (parts.r_q + s * parts.l_g))
    branch(y, IN, None, s * parts.c_pad_side)
    branch(y, G, None, s * parts.c_gate_side)

    # core: inverter (gm, gds, its capacitances), R_F, the range TG and R_FL, the damping switches and
    # their rppd, the drawn core's wiring, as its measured matrix
    for i, a in enumerate(CORE_PORTS):
        for j, b in enumerate(CORE_PORTS):
            y[:, a, b] += parts.core.g[i, j] + s * parts.core.c[i, j]

    # what the core's nets see outside it
    branch(y, VTIA, None, parts.bias.g[0, 0] + s * parts.bias.c[0, 0])
    branch(y, HI, None, parts.driver.g[0, 0] + s * parts.driver.c[0, 0])
    branch(y, TIA_O, None, parts.postamp_input.g[0, 0] + s * parts.postamp_input.c[0, 0])
    return y


def node_voltages(parts, freq, node):
    """Voltage at every node per ampere injected into `node`, over freq (rows: frequencies)."""
    y = loop_matrix(parts, 2j * np.pi * np.asarray(freq, dtype=float))
    drive = np.zeros((len(y), NODES, 1), dtype=complex)
    drive[:, node, 0] = 1.0
    return np.linalg.solve(y, drive)[:, :, 0]


def transimpedance(parts, freq):
    """v(tia_o) per ampere of light, over freq."""
    return node_voltages(parts, freq, LIGHT)[:, TIA_O]


def transfers_to_output(parts, freq):
    """v(tia_o) per ampere injected into each node, over freq (rows: frequencies). The nodal matrix is
    not symmetric (the inverter), so these come from its transpose."""
    y = loop_matrix(parts, 2j * np.pi * np.asarray(freq, dtype=float))
    unit = np.zeros((len(y), NODES, 1), dtype=complex)
    unit[:, TIA_O, 0] = 1.0
    return np.linalg.solve(np.transpose(y, (0, 2, 1)), unit)[:, :, 0]
