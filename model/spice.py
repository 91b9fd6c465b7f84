import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402  (benches/measure.py: tables, bandwidth, peaking, integration)
DECKS = os.path.join(ROOT, "model", "decks")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BENCH_CELLS = ["sg13g2_buf_1", "sg13g2_buf_4"]
ERROR_LINE = re.compile(r"^\s*(error|.*simulation interrupted|.*no simulations run|.*singular matrix)", re.I)


class SpiceError(Exception):
    """A block deck did not run, or its output cannot be read."""


# RUNNING A DECK
def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path or not os.path.isdir(path):
        raise SpiceError("SIGNOFF_DIR is not set to a folder; the model bench runs under signoff")
    return path


def expand(text, where):
    names = {"SIGNOFF_HEADER": os.environ.get("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": os.environ.get("SIGNOFF_NETLIST"),
             "SIGNOFF_DIR": where, "ROOT": ROOT}

    def value(match):
        name = match.group(1)
        if not names.get(name):
            raise SpiceError(f"${name} is not set")
        return names[name]
    return re.sub(r"\$(SIGNOFF_HEADER|SIGNOFF_NETLIST|SIGNOFF_DIR|ROOT)\b", value, text)


def run_deck(name):
    """Run model/decks/NAME.sp in the run folder; its log is model_NAME.log there."""
    where = run_dir()
    with open(os.path.join(DECKS, name + ".sp")) as fh:
        deck = expand(fh.read(), where)
    path = os.path.join(where, f"model_{name}.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    log = os.path.join(where, f"model_{name}.log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path], cwd=where, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as fh:
        bad = [ln.strip() for ln in fh if ERROR_LINE.match(ln)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"deck {name} failed (exit {done.returncode}): {'; '.join(bad[:3]) or 'see ' + log}")
    return where


def write_bench_cells():
    """The kit's buffers that the bench drives the receiver's inputs with, copied from the kit's netlist."""
    source = os.path.join(os.environ.get("PDK_ROOT", ""), KIT_CELLS)
    if not os.path.isfile(source):
        raise SpiceError(f"{source}: no such file (PDK_ROOT)")
    with open(source) as fh:
        text = fh.read()
    cells = []
    for cell in BENCH_CELLS:
        found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
        if not found:
            raise SpiceError(f"{source}: no subcircuit {cell}")
        cells.append(found.group(0))
    with open(os.path.join(run_dir(), "buffers.spice"), "w") as fh:
        fh.write("\n\n".join(cells) + "\n")


# READING WHAT A DECK WROTE
def read_raw(path):
    """Every vector of an ngspice ascii raw file (`set filetype=ascii`, `write`), real or complex, as a
    dict from its lower-case name to a numpy array over the points."""
    if not os.path.isfile(path):
        raise SpiceError(f"{path}: no such file")
    with open(path) as fh:
        lines = fh.read().splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        flags = next(ln for ln in lines if ln.startswith("Flags:")).split(":")[1].split()
        top = lines.index("Variables:")
        bottom = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise SpiceError(f"{path}: not an ngspice ascii raw file") from None
    names = []
    for ln in lines[top + 1:bottom]:
        parts = ln.split()
        if len(parts) < 3:
            raise SpiceError(f"{path}: unparsed variable line: {ln.strip()}")
        names.append(parts[1].lower())
    if len(names) != nvar or npts < 1:
        raise SpiceError(f"{path}: {len(names)} names for {nvar} variables, {npts} points")
    fields = []
    for ln in lines[bottom + 1:]:
        parts = ln.split()
        if parts:
            fields.append(parts[-1])
    if len(fields) != nvar * npts:
        raise SpiceError(f"{path}: {len(fields)} values for {nvar} variables at {npts} points")
    values = []
    for text in fields:
        try:
            if "complex" in flags:
                re_part, im_part = text.split(",")
                values.append(complex(float(re_part), float(im_part)))
            else:
                values.append(float(text))
        except ValueError:
            raise SpiceError(f"{path}: unparsed value: {text}") from None
    data = np.array(values).reshape(npts, nvar)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def s_matrix(raw, ports, point=0):
    """The S matrix of the named ports (1-based numbers) at one point of an sp analysis."""
    n = len(ports)
    s = np.zeros((n, n), dtype=complex)
    for i, a in enumerate(ports):
        for j, b in enumerate(ports):
            key = f"s_{a}_{b}"
            if key not in raw:
                raise SpiceError(f"no S parameter {key}")
            s[i, j] = raw[key][point]
    return s


def s_to_y(s, z0):
    """Admittance matrix of ports with one reference impedance: Y = (I - S)(I + S)^-1 / z0."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 2 or s.shape[0] != s.shape[1]:
        raise SpiceError("S is not a square matrix")
    unit = np.eye(s.shape[0])
    if abs(np.linalg.det(unit + s)) < 1e-12:
        raise SpiceError("I + S is singular: a port is shorted")
    return (unit - s) @ np.linalg.inv(unit + s) / z0


def read_table(path, names, min_rows=2):
    """measure.read_table, failing with SpiceError."""
    try:
        return measure.read_table(path, names, min_rows)
    except measure.MeasureError as err:
        raise SpiceError(str(err)) from None


def read_complex_table(path, names):
    """An ngspice `wrdata` file (wr_singlescale, wr_vecnames) of complex vectors: each name heads two
    columns, real and imaginary. Returns the scale (first column) and a dict of complex arrays."""
    if not os.path.isfile(path):
        raise SpiceError(f"{path}: no such file")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path}: no data")
    head = lines[0]
    if len(head) != 1 + 2 * (len(head) // 2) or any(head[k] != head[k + 1] for k in range(1, len(head), 2)):
        raise SpiceError(f"{path}: not a table of complex vectors: {' '.join(head)}")
    columns = head[1::2]
    missing = [n for n in names if n not in columns]
    if missing:
        raise SpiceError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for n, parts in enumerate(lines[1:], start=2):
        if len(parts) != len(head):
            raise SpiceError(f"{path}:{n}: {len(parts)} fields, header has {len(head)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise SpiceError(f"{path}:{n}: unparsed line") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    scale = data[:, 0]
    out = {}
    for name in names:
        k = 1 + 2 * columns.index(name)
        out[name] = data[:, k] + 1j * data[:, k + 1]
    return scale, out
