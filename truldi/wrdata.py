"""The prefilter's post scripts' inputs: an ngspice wrdata table (`set wr_singlescale; set
wr_vecnames`: a header of names, then rows of numbers), and the run's mode from signoff's
SIGNOFF_RNG."""
from __future__ import annotations

import os

import numpy as np


def read_table(path: str, columns: tuple, error=ValueError) -> np.ndarray:
    """The rows of `path` as an array (rows x columns), checked against the header `columns`
    (lower case). Raises `error` for a missing, unreadable or empty file, another header, a row of
    another length, an entry that is not a finite number, or fewer than two rows."""
    if not os.path.isfile(path):
        raise error(f"no file {path}")
    try:
        with open(path, encoding="ascii") as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise error(f"cannot read {path}: {exc}") from exc
    if not lines:
        raise error(f"{path} is empty")
    if tuple(lines[0].lower().split()) != tuple(columns):
        raise error(f"{path}: header {lines[0].strip()!r} is not {' '.join(columns)!r}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(columns):
            raise error(f"{path} line {k}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as exc:
            raise error(f"{path} line {k}: not a number ({exc})") from exc
    data = np.array(rows, dtype=float).reshape(-1, len(columns))
    if data.shape[0] < 2:
        raise error(f"{path}: {data.shape[0]} data rows")
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: non-finite entry")
    return data


def run_mode(error=ValueError, default=None):
    """The mode (0 fast, 1 slow) that signoff sets in SIGNOFF_RNG for a run at `rng=...`, or
    `default` where it is not set. Raises `error` for a value that is not 0 or 1."""
    env = os.environ.get("SIGNOFF_RNG")
    if env is None:
        return default
    try:
        rng = float(env)
    except ValueError as exc:
        raise error(f"SIGNOFF_RNG={env!r} is not a mode") from exc
    if rng not in (0.0, 1.0):
        raise error(f"SIGNOFF_RNG={env!r} is not a mode")
    return int(rng)
