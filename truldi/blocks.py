"""Block figures for the real-number model at one corner: benches/model_blocks.sp run in ngspice.

The deck is written into the run folder: the title, $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the
loads of each case (integrator k in phase p, from truldi.loads on the capacitors read from the
netlists) and the body benches/model_blocks.sp. What it prints is read back here; a figure that is
missing, repeated or out of its plausible range, or an OTA curve that is garbled or disagrees with
the AC gain, is an error and the bench gives no figures.
"""
from __future__ import annotations

import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from truldi import design, loads

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "benches" / "model_blocks.sp"
CASES = {2 * (k - 1) + p: (k, p) for k in (1, 2, 3, 4) for p in (1, 2)}
CURVE_FILE = "ota_curve.txt"
CURVE_SPAN_V = 0.35        # the curve must reach at least agnd +-this (internal swing 0.3 V)
GAIN_AGREEMENT = 0.15      # DC curve's slope at agnd against the AC gain, relative
RANGES = {"a0_db": (20.0, 120.0), "ugb_hz": (1e6, 1e9), "cin_ff": (1.0, 2000.0),
          "gain": (0.5, 1.1), "offset_mv": (-50.0, 50.0), "unit_ff": (5.0, 50.0)}
RESONATOR_LOAD_UNITS = 266 + 128    # bufl of resonator_in in phase 1: Cc and the resting top plates


class BlockError(Exception):
    """The block run gave no usable figures."""


@dataclass
class Blocks:
    """Figures of one corner: per case N (integrator k, phase p) the OTA's a0_db, ugb_hz and
    cin_ff; the buffer's gain, offset_mv and cin_ff; the unit capacitor; the OTA's DC curve
    (out - agnd, vd) in volts, out rising."""
    ota: dict = field(default_factory=dict)
    buffer: dict = field(default_factory=dict)
    unit_ff: float = 0.0
    curve: np.ndarray = None

    def gain(self, k):
        return 10 ** (self.ota[_case(k, design.PHASE[k])]["a0_db"] / 20)

    def bandwidth(self, k, phase):
        return self.ota[_case(k, phase)]["ugb_hz"]

    def ota_cin_ff(self, k):
        return self.ota[_case(k, design.PHASE[k])]["cin_ff"]


def _case(k, p):
    return 2 * (k - 1) + p


def case_loads(caps_ff, vg_ff, cin_buf_ff=design.CIN_BUF):
    """{case: loads.Load} from the capacitors read (design.Caps in fF) and each virtual ground's
    wiring (fF); the buffer's gate is taken as design.CIN_BUF of Ck, since it is measured in the
    same run."""
    found = {}
    for ld in loads.integrator_loads(caps_ff, unit_ff=1.0, cpar=0.0, cin=cin_buf_ff):
        found[_case(ld.integrator, ld.phase)] = loads.Load(
            ld.integrator, ld.phase, ld.feedback_ff, ld.vg_ff + vg_ff.get(ld.integrator, 0.0),
            ld.out_ff)
    if set(found) != set(CASES):
        raise BlockError("a case has no load")
    return found


def write_deck(folder, header, netlist, case_load, unit_ff=design.UNIT_FF, corner="corner",
               slow=False):
    """run.sp in `folder`: title, header and netlist, the range pin, the loads, the body."""
    mode = "slow mode, range high" if slow else "fast mode, range low"
    lines = [f"* model_blocks at {corner}: the model's block figures, {mode}",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             ".param vrange={vdd}" if slow else ".param vrange=0"]
    for n, ld in sorted(case_load.items()):
        lines.append(f".param ck_{n}={ld.feedback_ff:.3f}f cvg_{n}={ld.vg_ff:.3f}f "
                     f"cl_{n}={ld.out_ff:.3f}f")
    lines.append(f".param cl_buf={RESONATOR_LOAD_UNITS * unit_ff:.3f}f")
    lines.append(f".include {BODY}")
    lines.append(".end")
    path = Path(folder) / "model_blocks.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, deck, timeout=900):
    """ngspice on the deck, in `folder`; its log is model_blocks.log. BlockError on failure."""
    log = Path(folder) / "model_blocks.log"
    try:
        p = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, capture_output=True,
                           text=True, timeout=timeout)
    except FileNotFoundError:
        raise BlockError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"ngspice ran over {timeout} s") from None
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BlockError(f"ngspice exited {p.returncode} (see {log})")
    return p.stdout


def _check(name, value):
    lo, hi = RANGES[name]
    if not (math.isfinite(value) and lo <= value <= hi):
        raise BlockError(f"{name} = {value:g} outside {lo:g} to {hi:g}")
    return value


def parse(text: str) -> Blocks:
    """Blocks from the deck's printout (see benches/model_blocks.sp)."""
    b = Blocks()
    unit = None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "model_blocks:":
            raise BlockError(line.strip())
        try:
            if w[0] == "ota" and len(w) == 8 and w[2::2] == ["a0_db", "ugb_hz", "cin_ff"]:
                n = int(w[1])
                if n not in CASES or n in b.ota:
                    raise BlockError(f"case {n} unknown or repeated")
                b.ota[n] = {k: _check(k, float(v)) for k, v in zip(w[2::2], w[3::2])}
            elif w[0] == "buffer" and len(w) == 7 and w[1::2] == ["gain", "offset_mv", "cin_ff"]:
                if b.buffer:
                    raise BlockError("buffer printed twice")
                b.buffer = {k: _check(k, float(v)) for k, v in zip(w[1::2], w[2::2])}
            elif w[0] == "unit_ff" and len(w) == 2:
                if unit is not None:
                    raise BlockError("unit_ff printed twice")
                unit = _check("unit_ff", float(w[1]))
        except ValueError:
            raise BlockError(f"garbled line: {line.strip()}") from None
    if set(b.ota) != set(CASES):
        raise BlockError(f"OTA cases missing: {sorted(set(CASES) - set(b.ota))}")
    if not b.buffer:
        raise BlockError("no buffer figures")
    if unit is None:
        raise BlockError("no unit capacitance")
    b.unit_ff = unit
    return b


def read_curve(path) -> np.ndarray:
    """The OTA's DC curve from ngspice wrdata (header, then rows: sweep out sweep vd, or
    sweep out vd): columns out, vd, out rising."""
    p = Path(path)
    if not p.is_file():
        raise BlockError(f"no curve file {p}")
    lines = [ln.split() for ln in p.read_text().splitlines() if ln.strip()]
    if len(lines) < 10:
        raise BlockError(f"{p}: too few rows")
    head = lines[0]
    try:
        rows = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError:
        raise BlockError(f"{p}: a row is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != len(head) or not np.all(np.isfinite(rows)):
        raise BlockError(f"{p}: rows do not match the header {head}")
    names = [h.lower() for h in head]
    try:
        out, vd = rows[:, names.index("out")], rows[:, names.index("vd")]
    except ValueError:
        raise BlockError(f"{p}: no out or vd column in {head}") from None
    curve = np.column_stack([out, vd])
    if np.any(np.diff(out) <= 0) or np.any(np.diff(vd) <= 0):
        raise BlockError(f"{p}: the curve is not rising in out and vd")
    if out[0] > -CURVE_SPAN_V or out[-1] < CURVE_SPAN_V:
        raise BlockError(f"{p}: the output covers {out[0]:.3f} to {out[-1]:.3f} V only")
    return curve


def curve_gain(curve, at=0.0, span=0.01):
    """Small-signal gain dout/dvd of the curve around out = at, over +-span volts."""
    out, vd = curve[:, 0], curve[:, 1]
    lo, hi = np.interp([at - span, at + span], out, vd)
    return 2 * span / (hi - lo)


def characterise(folder, header, netlist, caps_ff, vg_ff, corner="corner", slow=False):
    """Write, run and read the block deck, with the bias in the fast mode or, slow=True, the slow
    one. Returns Blocks with its curve."""
    folder = Path(folder)
    deck = write_deck(folder, header, netlist, case_loads(caps_ff, vg_ff), corner=corner,
                      slow=slow)
    b = parse(run(folder, deck))
    b.curve = read_curve(folder / CURVE_FILE)
    check_curve(b)
    return b


def check_curve(b: Blocks):
    """The curve's slope at its operating point against each integrator's AC gain."""
    offset = float(np.interp(0.0, b.curve[:, 1], b.curve[:, 0]))
    slope = curve_gain(b.curve, offset)
    for k in (1, 2, 3, 4):
        a = b.gain(k)
        if abs(slope / a - 1) > GAIN_AGREEMENT:
            raise BlockError(f"DC curve gain {slope:.0f} against AC gain {a:.0f} ({design.NAMES[k]})")
