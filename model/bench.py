import math
import os
import sys

import numpy as np

from model import compare, eye, noise, offset, spice, tia
from model.postamp import ModelError, PostAmp
from model.spice import measure

import link  # noqa: E402  (benches/link.py: the link bench's bit rate, light and PRBS-7)

DECKS = ["lg", "core", "bias", "postamp", "noise", "chain"]
RANGES = ["high", "low"]
AC_FREQ = 10 ** (5 + np.arange(220) / 40)   # ac dec 40 1e5 3e10, as benches/ac.sp
EYE_SAMPLES_PER_BIT = 32
EYE_PERIODS = 20
EYE_SEED = 1
DENSITY_FREQ = np.logspace(5, math.log10(4.1e10), 400)


# THE MODEL OF ONE RANGE
class Range:
    def __init__(self, name, where, temp_c):
        self.name = name
        frequency = self._measuring_frequency(os.path.join(where, f"core_{name}.raw"))
        self.postamp = PostAmp(os.path.join(where, f"postamp_{name}.txt"), frequency)
        self.parts = tia.LoopParts(os.path.join(where, f"core_{name}.raw"), os.path.join(where, f"bias_{name}.raw"),
                                   os.path.join(where, "lg.raw"), self.postamp.input)
        self.densities = noise.Densities(os.path.join(where, f"noise_channel_{name}.txt"),
                                         os.path.join(where, f"noise_postamp_{name}.txt"))
        self.temp_c = temp_c

    @staticmethod
    def _measuring_frequency(path):
        raw = spice.read_raw(path)
        return float(np.real(raw["frequency"][0]))

    def response(self, freq):
        """outp - outn per ampere of light."""
        return tia.transimpedance(self.parts, freq) * self.postamp.response(freq)

    def figures(self):
        db = 20 * np.log10(np.abs(self.response(AC_FREQ)))
        band = noise.band()
        sources = noise.output_densities(self.parts, self.postamp, self.densities, self.temp_c, band)
        gain = np.abs(self.response(band))
        shares = {k: measure.integrated_rms(band, np.sqrt(v) / gain, *noise.BAND_HZ) for k, v in sources.items()}
        irn = measure.integrated_rms(band, np.sqrt(sum(sources.values())) / gain, *noise.BAND_HZ)
        return {"zt": measure.value_at(AC_FREQ, db, measure.MIDBAND_HZ), "bw": measure.bandwidth(AC_FREQ, db),
                "peak": measure.peaking(AC_FREQ, db), "irn": irn, "shares": shares, "db": db}

    def output_density(self, freq):
        """Total output noise, V^2/Hz, log-log interpolated from DENSITY_FREQ."""
        grid = sum(noise.output_densities(self.parts, self.postamp, self.densities, self.temp_c,
                                          DENSITY_FREQ).values())
        return noise.log_interp(freq, DENSITY_FREQ, grid)

    def eye(self, where):
        bits = link.prbs7()
        dt = link.T_BIT / EYE_SAMPLES_PER_BIT
        current = eye.light(bits, EYE_SAMPLES_PER_BIT, link.T_EDGE / dt, link.I_ON)
        signal = eye.periodic_response(current, self.response, dt)
        record = np.tile(signal, EYE_PERIODS)
        rng = np.random.default_rng(EYE_SEED)
        record = record + eye.colored_noise(self.output_density, len(record), dt, rng)
        all_bits = np.tile(bits, EYE_PERIODS)
        pct, instant = eye.eye_percent(record, all_bits, EYE_SAMPLES_PER_BIT, len(signal))
        eye.draw(os.path.join(where, f"eye_{self.name}.png"), record, EYE_SAMPLES_PER_BIT, instant, dt,
                 f"Model, {self.name} range, 2.5 Gb/s PRBS-7, 40 uA pp", pct)
        return pct


# THE TRANSISTORS' CHAIN
def chain_bandwidth(where):
    op = spice.read_table(os.path.join(where, "op_chain.txt"), ["supply", "fast_h", "pwr_h"], min_rows=1)
    try:
        measure.check_state(op, ["h"], "low")
    except measure.MeasureError as err:
        raise spice.SpiceError(str(err)) from None
    ac = spice.read_table(os.path.join(where, "chain_ac.txt"), ["frequency", "zh"])
    return ac["frequency"], ac["zh"], measure.bandwidth(ac["frequency"], ac["zh"])


def draw_response(path, freq, model_db, chain_freq, chain_db):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 4))
    ax.semilogx(chain_freq, chain_db, label="transistors (chain deck)")
    ax.semilogx(freq, model_db, "--", label="model")
    ax.set_xlim(1e7, 2e10)
    ax.set_ylim(max(min(chain_db) - 5, 20), max(chain_db) + 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("outp - outn per light (dBOhm)")
    ax.set_title("High range")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main():
    try:
        where = spice.run_dir()
        temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temp_c):
            raise spice.SpiceError("SIGNOFF_TEMP is not set")
        spice.write_bench_cells()
        for deck in DECKS:
            spice.run_deck(deck)

        ranges = {name: Range(name, where, temp_c) for name in RANGES}
        figures = {name: r.figures() for name, r in ranges.items()}
        chain_freq, chain_db, chain_bw = chain_bandwidth(where)
        bw_err = compare.error_pct(figures["high"]["bw"], chain_bw)
        eyes = {name: r.eye(where) for name, r in ranges.items()}
        op = spice.read_table(os.path.join(where, "op_postamp_high.txt"), offset.OP_NAMES, min_rows=1)
        sigma = offset.integrator_offset_sigma({k: float(v[0]) for k, v in op.items()}, offset.kit_pelgrom())
        draw_response(os.path.join(where, "model_ac.png"), AC_FREQ, figures["high"]["db"], chain_freq, chain_db)
    except (spice.SpiceError, ModelError, eye.EyeError, compare.CompareError, measure.MeasureError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1

    print(f"bw_err_pct = {bw_err:.4g}")
    print(f"eye_pct = {eyes['high']:.4g}")
    print(f"chain_bw_high_ghz = {chain_bw / 1e9:.4g}")
    for name in RANGES:
        f = figures[name]
        print(f"model_zt_{name}_dbohm = {f['zt']:.4g}")
        print(f"model_bw_{name}_ghz = {f['bw'] / 1e9:.4g}")
        print(f"model_peak_{name}_db = {f['peak']:.4g}")
        print(f"model_irn_{name}_na = {f['irn'] * 1e9:.4g}")
    print(f"model_step_db = {figures['high']['zt'] - figures['low']['zt']:.4g}")
    print(f"model_eye_low_pct = {eyes['low']:.4g}")
    print(f"model_offset_sigma_mv = {sigma * 1e3:.4g}")
    for name, r in ranges.items():
        for key, value in figures[name]["shares"].items():
            print(f"record: irn_{key}_{name}_na {value * 1e9:.4g}")
        for key, value in r.parts.named().items():
            print(f"record: {key}_{name} {value:.4g}")
        for key, value in r.postamp.records(name).items():
            print(f"record: {key} {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
