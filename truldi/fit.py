"""Pulse fit of the filter benches filter_fast and filter_slow, and of the resonator bench (their post script).

    python3 -m truldi.fit [FILE] --fclk HZ --in-phase p1|p2 --out-phase p1|p2 [--phase-deg DEG]
                          [--order 4|2 [--design in|out]] [--clocks N]

FILE (default $SIGNOFF_DIR/samples.txt) is written by the deck with ngspice
`set wr_singlescale; set wr_vecnames; wrdata samples.txt vin vout vagnd vp1 vp2`: a header line
`time vin vout vagnd vp1 vp2` (names may read v(NAME)) and rows of numbers at the simulator's time
points. vin is the driven input node, vout the output, vagnd the analog ground, vp1 and vp2 the
two clock phases (0 to vdd). --order 4 (default) fits the whole filter; --order 2 fits one
resonator (the resonator bench drives i1 of resonator_out and reads v2).

Sampling (`sample`). An edge of a phase is a falling crossing of half its high level (the phase's
99th percentile), placed by linear interpolation. For the n-th falling edge t_n of the in-phase,
u[n] = (vin - vagnd)(t_n - GUARD); y[n] = (vout - vagnd)(s_n - GUARD), where s_n is the first
falling edge of the out-phase at or after t_n (within one clock): with one phase for both, the same
edge, which suits an output that settles in the phase in which the input is sampled. The clock period, the mean spacing of
the in-phase edges, must be within 0.2% of 1/fclk, and every spacing within 5% of it. The run must
hold the bench's clock count (--clocks, default 400): its in-phase edges and its time span each
within CLOCK_SLACK clocks of it, so that a file cut short, or a run of another length, fails
(design review R16).

Through the prefilter (design review R17). The whole filter's benches also write vins, the
prefilter's output at the input branch (header `time vin vins vout vagnd vp1 vp2`). u[n] is then
vins sampled as above, so B/A is the switched-capacitor filter from its sampled input, of order 4.
The pulse at the pin reaches the sampler spread over many clocks, so fitting out against the
sampled pin would carry the pulse's own spectrum (sinc(0.1), -0.14 dB at fc) and the prefilter's
droop into B/A and break its order. The chain's response for a tone at the pin is instead
|H(f)| = |B/A(f)| |P(f)|, with the prefilter's |P(f)| from the same run (`prefilter_gain`): the
transform of the samples of vins over that of the continuous pulse at vin. fc, bw, gain and
selectivity are the chain's; sc_gain_db (B/A alone at its own centre) and prefilter_gain_db (|P| at
the chain's centre) are printed beside them. The phase and polarity stay those of B/A, the design's.
The group delay (`group_delay`: delay_us at the centre, delay_spread_us over the -3 dB band) is the
chain's, from the pin to the output's sample.

Model (`fit_arx`, `fit_model`). Equation-error (ARX) form of order M (4 or 2) with a constant and
a drift:
    e[n] = y[n] + a1 y[n-1] + .. + aM y[n-M] - (b0 u[n] + .. + bM u[n-M]) - c - s n/N,   n = M .. N-1,
minimised in least squares (columns scaled to unit norm, numpy lstsq); a start transient is a free
response of the same poles, which the AR part absorbs. This first pass is then repeated on the data
prefiltered by the last pass's 1/A (Steiglitz-McBride), with M start-state terms d0..d(M-1) in place
of the first M rows, until A stops moving. Each pass is an equation-error fit; at convergence
its equation error is the output error y - yhat. The passes are needed because the narrow band
makes the plain ARX poles very sensitive to sample error (see `fit_model`).

The drift term s models a slow transient that is not from the filter's poles (design review R16):
s n/N driven through 1/A is a ramp at the output. Without it, 0.2 mV decaying with a time constant
of 2000 clocks biased the gain by 0.02 dB and one of 400 clocks by 0.08 dB (synthetic runs, the fit
before this term); with it the bias is under 0.001 dB and 0.014 dB. A transient whose time
constant is near the filter's own (about 85 clocks) is no ramp over the run and still biases the
figures: 0.2 mV over 200 clocks moves the gain by 0.04 dB (tests/test_fit.py).

Noise. With 30 uV rms of sample error on the 9 mV response, centre and bandwidth scatter by 0.01%
and 0.2% at worst, but the gain by 0.064 dB rms (0.14 dB worst, a listed miss in tests/test_fit.py).
The start-state terms can take any free response of the poles, so B is pinned mainly by the samples
before the pulse: with the pulse at clock 16 those are few. A pulse at clock 50 cuts the scatter
sixfold.

Figures (`analyse`), with b, a, c, s, d from the last pass:
- fit_residual_pct = 100 rms(e[M..N-1]) / max_n |r[n]|: e is the last pass's equation error
  (= the output error at convergence) and r = lfilter(b, a, u - median(u)) the fitted model's pulse
  response to the sampled input from rest (median(u) is the input's rest level; the pulse takes one
  sample of the run);
- offset_mv = 1000 mean over the last 100 samples of (y - yhat + level), in mV relative to vagnd:
  yhat is the fitted model's whole output and level its settled part without the response, that
  is the output less the forced response to u and every free response of the poles. level is
  (c + s (n + K)/N) / A(1) with K = (a1 + 2 a2 + .. + M aM) / A(1), the constant and the ramp
  that c and s n/N drive through 1/A, so a drift still running at the end of the run is part of
  the offset.
Order 4:
- fc_err_pct, bw_err_pct, gain_db, selectivity_db, fc_hz, bw_hz: truldi.figures on B/A;
- phase_deg = angle of H(fc), H = B/A, in (-180, 180]; polarity = +1 if cos(phase_deg - DEG) > 0,
  else -1, where DEG (--phase-deg, default 0) is the design's phase at the centre: an inverted
  output reads -1 and the run fails on it (a clock of delay moves the phase by 36 deg only).
- ripple_db (with --ripple) = truldi.figures.passband_ripple of the same response: the largest
  minus the least gain between the outer peaks of the -3 dB band; no peak pair, no figure.
Order 2 (the pole pair p = r exp(j theta) of A, as truldi.design.resonator_pole reads it):
- fc_hz = theta fclk / (2 pi); fc_err_pct = 100 (fc_hz / (fclk/10) - 1);
- q_pole = theta / (-2 ln r).
  No polarity is judged at order 2: the pole pair does not depend on the output's sign.
- pole_err_pct (with --design RES) = 100 (fc_hz / f_design - 1), where f_design is the pole
  frequency that the design module's charge model gives the resonator RES ("in" or "out") with the
  product's integer counts and ideal amplifiers (truldi.design.resonator_pole on UNITS, times
  fclk/10). The counts alone put resonator_out's pole at +0.233% from clock/10 and resonator_in's
  at -0.259%, so fc_err_pct cannot tell a layout's error from the counts' rounding; pole_err_pct
  can.

No figure is printed, and the exit status is 1, for: a missing, unreadable or garbled file (header,
column count, a non-numeric or non-finite entry, time running back, fewer than MIN_SAMPLES samples,
no clock edges, a clock period off 1/fclk, a run not of the bench's clock count), a stuck output
(pulse response below FLOOR_V, or a singular fit), an unstable fitted model, no complex pole pair
(order 2), a residual over 1%, polarity -1 (order 4), --design at order 4, or --ripple at order 2
or with fewer than two peaks in the passband. With a residual over 1% the residual line
alone is printed before the error.
"""
from __future__ import annotations

import argparse
import os
import sys

import numpy as np
from scipy.signal import lfilter

from truldi.figures import figures, figures_of, mag, passband_ripple

COLUMNS = ("time", "vin", "vout", "vagnd", "vp1", "vp2")
COLUMNS_PREFILTER = ("time", "vin", "vins", "vout", "vagnd", "vp1", "vp2")
PULSE_FLOOR = 1e-4    # of the input pulse's peak: the edge of the window that its transform spans
BAND = (0.05, 0.15)   # of the clock: the grid that the chain's figures search (the band and the selectivity points)
BAND_POINTS = 1 << 14
GUARD = 0.5e-9        # s: samples are taken this long before a falling edge
ORDER = 4
ORDERS = (4, 2)       # whole filter, one resonator
CLOCKS = 400          # the default run length (the filter benches give theirs with --clocks)
CLOCK_SLACK = 2       # clocks of the run that may give no sample (first and last edge)
MIN_SAMPLES = 200     # the offset uses the last 100
OFFSET_SAMPLES = 100
FLOOR_V = 0.1e-3      # a pulse response below this is a stuck output
MAX_RESIDUAL_PCT = 1.0
MAX_PASSES = 50
PERIOD_TOL = 2e-3     # mean clock period against 1/fclk
SPACING_TOL = 0.05    # each edge spacing against the mean period


class FitError(Exception):
    """The run gives no figures."""


def read_samples(path: str) -> dict:
    """Parse an ngspice wrdata file into {name: array}; FitError on anything garbled."""
    if not os.path.isfile(path):
        raise FitError(f"no file {path}")
    try:
        with open(path, encoding="ascii") as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise FitError(f"cannot read {path}: {exc}") from exc
    if not lines:
        raise FitError(f"{path} is empty")
    names = tuple(nm[2:-1] if nm.lower().startswith("v(") and nm.endswith(")") else nm
                  for nm in lines[0].lower().split())
    if names not in (COLUMNS, COLUMNS_PREFILTER):
        raise FitError(f"header {lines[0].strip()!r} is neither {' '.join(COLUMNS)!r} nor "
                       f"{' '.join(COLUMNS_PREFILTER)!r}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise FitError(f"line {k}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as exc:
            raise FitError(f"line {k}: not a number ({exc})") from exc
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if not np.all(np.isfinite(data)):
        raise FitError("non-finite entry")
    if data.shape[0] < 2:
        raise FitError(f"{data.shape[0]} data rows")
    if np.any(np.diff(data[:, 0]) < 0):
        raise FitError("time is not increasing")
    return {nm: data[:, i] for i, nm in enumerate(names)}


def falling_edges(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    """Times where v falls through half its high level (its 99th percentile), interpolated."""
    hi = np.percentile(v, 99)
    th = hi / 2
    if not hi > 0 or np.min(v) > th:
        return np.array([])
    k = np.nonzero((v[:-1] >= th) & (v[1:] < th))[0]
    return t[k] + (v[k] - th) * (t[k + 1] - t[k]) / (v[k] - v[k + 1])


def sample(d: dict, fclk: float, in_phase: str, out_phase: str, clocks: int | None = None):
    """Sampled input u[n] and output y[n], both relative to vagnd (V); FitError on a bad clock or,
    with `clocks` given, on a run that does not hold that many clocks. With a vins column the input
    is the prefilter's output, which the input branch samples."""
    _, u, y = sample_at(d, fclk, in_phase, out_phase, clocks)
    return u, y


def sample_at(d: dict, fclk: float, in_phase: str, out_phase: str, clocks: int | None = None):
    """As `sample`, with the input's sample times first: (ts, u, y)."""
    t = d["time"]
    te = falling_edges(t, d["v" + in_phase])
    to = falling_edges(t, d["v" + out_phase])
    if te.size < 3 or to.size < 3:
        raise FitError("no clock edges")
    if clocks is not None:
        span = (t[-1] - t[0]) * fclk
        for what, count in (("in-phase edges", te.size), ("clocks of time", span)):
            if count < clocks - CLOCK_SLACK:
                raise FitError(f"run of {count:.6g} {what}, fewer than the bench's {clocks} "
                               f"(file cut short?)")
            if count > clocks + CLOCK_SLACK:
                raise FitError(f"run of {count:.6g} {what}, more than the bench's {clocks}")
    period = float(np.mean(np.diff(te)))
    if abs(period * fclk - 1) > PERIOD_TOL:
        raise FitError(f"clock period {period:.6e} s is off 1/fclk ({1 / fclk:.6e} s) by over 0.2%")
    if np.any(np.abs(np.diff(te) / period - 1) > SPACING_TOL):
        raise FitError("uneven in-phase edges")
    k = np.searchsorted(to, te, side="left")      # first out-phase edge at or after each in-phase edge
    ok = k < to.size
    te, so = te[ok], to[k[ok]]
    if np.any(so - te > period):
        raise FitError("an out-phase edge is missing within a clock of an in-phase edge")
    if te.size and te[0] - GUARD < t[0]:
        te, so = te[1:], so[1:]
    u = np.interp(te - GUARD, t, d["vins" if "vins" in d else "vin"] - d["vagnd"])
    y = np.interp(so - GUARD, t, d["vout"] - d["vagnd"])
    if u.size < MIN_SAMPLES:
        raise FitError(f"{u.size} samples, fewer than {MIN_SAMPLES}")
    return te - GUARD, u, y


def prefilter_gain(t: np.ndarray, vin: np.ndarray, ts: np.ndarray, u: np.ndarray):
    """|P(f)|, the magnitude of `prefilter_response`."""
    response = prefilter_response(t, vin, ts, u)
    return lambda f: np.abs(response(f))


def prefilter_response(t: np.ndarray, vin: np.ndarray, ts: np.ndarray, u: np.ndarray):
    """P(f) of the continuous-time path from the pin `in` to the sampled input, from one run
    (design review R17): P(f) = T U(f) / V(f), where U(f) = sum_n (u[n] - median u) exp(-j w ts[n])
    is the transform of the samples, V(f) the integral of (vin - median vin) exp(-j w t) dt over the
    input pulse (the span where it exceeds PULSE_FLOOR of its peak, one point more on each side,
    trapezoids on the simulator's points), and T the mean sample spacing. Both transforms take the
    run's own time origin, so the phase of P is the delay from the pin to the sampling instant. The
    images of U at f -+ k/T are left out: the pulse's own spectrum and the prefilter put them some
    70 dB down at fc. Returns a vectorised complex function of f (Hz); FitError for no pulse or no
    input at a frequency asked for."""
    dv = vin - np.median(vin)
    peak = float(np.max(np.abs(dv)))
    if not peak > 0:
        raise FitError("no input pulse at in")
    big = np.nonzero(np.abs(dv) > PULSE_FLOOR * peak)[0]
    w = slice(max(big[0] - 1, 0), min(big[-1] + 2, t.size))
    tw, dw = t[w], dv[w]
    du = u - np.median(u)
    period = float(np.mean(np.diff(ts)))

    def hmag(f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        out = np.empty(f.size, dtype=complex)
        for k in range(0, f.size, 2048):
            fk = f[k:k + 2048, None]
            num = np.exp(-2j * np.pi * fk * ts) @ du
            den = np.trapezoid(dw * np.exp(-2j * np.pi * fk * tw), tw, axis=1)
            if np.any(np.abs(den) < 1e-9 * peak * period):
                raise FitError("the input pulse has no content at a frequency of the band")
            out[k:k + 2048] = period * num / den
        return out
    return hmag


def fit_arx(u: np.ndarray, y: np.ndarray, a_pre=None, order: int = ORDER):
    """One equation-error least-squares fit on the data prefiltered by 1/a_pre (None: no prefilter).

    With f = 1/a_pre, yf = f y, uf = f u, regressors over n = 0..N-1 (samples before 0 taken as 0):
        yf[n] = -sum_k a_k yf[n-k] + sum_k b_k uf[n-k] + c (f 1)[n] + s (f n/N)[n]
                + sum_{k<order} d_k (f delta_k)[n]
    where delta_k is a unit sample at n = k. The d_k absorb the first `order` rows (the unknown
    state at the start), so with no prefilter this is the plain ARX fit over n >= order.
    Columns are scaled to unit norm before numpy lstsq. Returns b, a (a[0] = 1), c, s, d and the
    equation error e[n] for n = order..N-1.
    """
    n_s = y.size
    pre = (lambda x: x) if a_pre is None else (lambda x: lfilter([1.0], a_pre, x))
    lag = lambda x, k: np.concatenate([np.zeros(k), x[:n_s - k]])  # noqa: E731
    yf, uf = pre(y), pre(u)
    cols = ([-lag(yf, k) for k in range(1, order + 1)] + [lag(uf, k) for k in range(order + 1)]
            + [pre(np.ones(n_s)), pre(np.arange(n_s) / n_s)]
            + [pre(np.eye(1, n_s, k)[0]) for k in range(order)])
    m = np.column_stack(cols)
    scale = np.linalg.norm(m, axis=0)
    if np.any(scale == 0):
        raise FitError("singular fit: a regressor is zero")
    theta, _, rank, sv = np.linalg.lstsq(m / scale, yf, rcond=None)
    if rank < m.shape[1] or sv[-1] < 1e-10 * sv[0]:
        raise FitError("singular fit (stuck output?)")
    theta = theta / scale
    a = np.concatenate([[1.0], theta[:order]])
    b = theta[order:2 * order + 1]
    c, s = float(theta[2 * order + 1]), float(theta[2 * order + 2])
    d = theta[2 * order + 3:]
    return b, a, c, s, d, (yf - m @ theta)[order:]


def fit_model(u: np.ndarray, y: np.ndarray, order: int = ORDER):
    """Iteratively prefiltered equation-error fit (Steiglitz-McBride).

    The first pass is the plain ARX fit. Each further pass refits with the data prefiltered by the
    previous pass's 1/A (its poles reflected inside the unit circle if any lies outside), until
    the coefficients of A change by less than 1e-10 (at most MAX_PASSES passes). At convergence the
    equation error equals the output error y - yhat, which the plain ARX fit amplifies by about
    |[1 a1 .. a4]| (6.5 for the nominal filter) and which biases its poles: 3 uV rms of sample error
    on a 9 mV response moves its bandwidth by some 80% (tests/test_fit.py).
    Returns b, a, c, s, d, e and the number of passes.
    """
    b, a, c, s, d, e = fit_arx(u, y, None, order)
    for k in range(2, MAX_PASSES + 1):
        p = np.roots(a)
        p = np.where(np.abs(p) >= 1, 1 / np.conj(p), p)
        b, a_new, c, s, d, e = fit_arx(u, y, np.real(np.poly(p)), order)
        done = np.max(np.abs(a_new - a)) < 1e-10
        a = a_new
        if done:
            return b, a, c, s, d, e, k
    raise FitError(f"the fit did not converge in {MAX_PASSES} passes")


def model_output(b, a, c, s, d, u):
    """The fitted model's whole output: (B u + c + s n/N + sum_k d_k delta_k) / A, from rest."""
    start = np.zeros(u.size)
    start[:len(d)] = d
    drive = start + c + s * np.arange(u.size) / u.size
    return lfilter(b, a, u) + lfilter([1.0], a, drive)


def settled_level(a, c, s, n_s):
    """The output that c + s n/N drives through 1/A once its transient has gone (module doc)."""
    a1 = float(np.sum(a))
    k = float(np.dot(np.arange(a.size), a)) / a1
    return (c + s * (np.arange(n_s) + k) / n_s) / a1


def pole_figures(a, fclk: float) -> dict:
    """Frequency and Q of the complex pole pair of a second-order A (module doc, order 2)."""
    p = np.roots(a)
    p = p[np.imag(p) > 0]
    if p.size != 1:
        raise FitError("no complex pole pair")
    theta, radius = float(np.angle(p[0])), float(np.abs(p[0]))
    fc = theta * fclk / (2 * np.pi)
    return {"fc_hz": fc, "fc_err_pct": 100 * (fc / (fclk / 10) - 1),
            "q_pole": float(theta / (-2 * np.log(radius)))}


def analyse(u: np.ndarray, y: np.ndarray, fclk: float, phase_deg: float = 0.0,
            order: int = ORDER, prefilter=None, ripple: bool = False) -> dict:
    """All figures from the sampled input and output (V, relative to vagnd); see the module doc.

    prefilter: P(f) of the path from the pin to the sampled input u (`prefilter_response`), or None;
    with it the order-4 figures are those of the chain, prefilter and fitted B/A together.
    ripple: also ripple_db (order 4), truldi.figures.passband_ripple of the same response.
    Raises FitError for a stuck output, an unstable model, (order 2) no complex pole pair or, with
    ripple, fewer than two peaks in the passband. The residual is returned, not judged.
    """
    if order not in ORDERS:
        raise FitError(f"order {order} is not one of {ORDERS}")
    if np.ptp(y) < FLOOR_V:
        raise FitError(f"stuck output: swing {1e3 * np.ptp(y):.4f} mV below {1e3 * FLOOR_V} mV")
    b, a, c, s, d, e, _ = fit_model(u, y, order)
    if np.max(np.abs(np.roots(a))) >= 1:
        raise FitError("unstable fitted model")
    r = lfilter(b, a, u - np.median(u))
    peak = float(np.max(np.abs(r)))
    if peak < FLOOR_V:
        raise FitError(f"stuck output: pulse response {1e3 * peak:.4f} mV below {1e3 * FLOOR_V} mV")
    out = {"fit_residual_pct": 100 * float(np.sqrt(np.mean(e ** 2))) / peak}
    tail = (y - model_output(b, a, c, s, d, u) + settled_level(a, c, s, u.size))[-OFFSET_SAMPLES:]
    out["offset_mv"] = 1e3 * float(np.mean(tail))
    if order == 2:
        out.update(pole_figures(a, fclk))
        return out
    try:
        f = figures(b, a, fclk)
        grid = np.linspace(BAND[0] * fclk, BAND[1] * fclk, BAND_POINTS + 1)
        if prefilter is not None:
            out["sc_gain_db"] = f["gain_db"]
            f = figures_of(lambda x: mag(b, a, x, fclk) * np.abs(prefilter(x)), fclk, grid)
            out["prefilter_gain_db"] = float(20 * np.log10(np.abs(prefilter(f["fc_hz"])[0])))
        if ripple:
            chain = (lambda x: mag(b, a, x, fclk) * (np.abs(prefilter(x)) if prefilter is not None else 1.0))
            out["ripple_db"] = passband_ripple(chain, fclk, grid)["ripple_db"]
    except ValueError as exc:
        raise FitError(f"fitted model: {exc}") from exc
    out.update({k: f[k] for k in ("fc_err_pct", "bw_err_pct", "gain_db", "selectivity_db",
                                  "fc_hz", "bw_hz")})
    out.update(group_delay(b, a, fclk, f["fc_hz"], f["f_lo_hz"], f["f_hi_hz"], prefilter))
    zi = np.exp(-2j * np.pi * f["fc_hz"] / fclk)
    hc = np.polyval(b[::-1], zi) / np.polyval(a[::-1], zi)
    out["phase_deg"] = float(np.degrees(np.angle(hc)))
    out["polarity"] = 1 if np.cos(np.radians(out["phase_deg"] - phase_deg)) > 0 else -1
    return out


DELAY_POINTS = 401


def group_delay(b, a, fclk: float, fc: float, f_lo: float, f_hi: float, prefilter=None) -> dict:
    """Group delay -d(phase)/d(omega) of B/A (times P, with a prefilter) from the input's sample to
    the output's, by central differences of the unwrapped phase on DELAY_POINTS points across the
    -3 dB band: delay_us at the centre fc, delay_spread_us its largest less its least over the band."""
    f = np.linspace(f_lo, f_hi, DELAY_POINTS)
    h = lambda x: (np.polyval(b[::-1], np.exp(-2j * np.pi * x / fclk))            # noqa: E731
                   / np.polyval(a[::-1], np.exp(-2j * np.pi * x / fclk))
                   * (prefilter(x) if prefilter is not None else 1.0))
    step = (f_hi - f_lo) / (DELAY_POINTS - 1) / 4
    phase = lambda x: np.unwrap(np.angle(h(np.concatenate([x - step, x + step]))).reshape(2, -1),  # noqa: E731
                                axis=0)
    grid = phase(f)
    tau = -(grid[1] - grid[0]) / (2 * np.pi * 2 * step)
    at = phase(np.array([fc]))
    centre = float(-(at[1] - at[0])[0] / (2 * np.pi * 2 * step))
    return {"delay_us": 1e6 * centre, "delay_spread_us": 1e6 * float(np.max(tau) - np.min(tau))}


def design_pole_hz(res: str, fclk: float) -> float:
    """The pole frequency of resonator `res` in the design module's charge model (module doc)."""
    from truldi import design
    if res not in design.RESONATORS:
        raise FitError(f"no resonator {res!r} in the design (one of {sorted(design.RESONATORS)})")
    try:
        f0 = design.resonator_pole(design.UNITS, res)[0]
    except ValueError as exc:
        raise FitError(f"design pole of resonator {res}: {exc}") from exc
    return f0 * fclk / 10


PRINT_ORDER = {4: ("fc_err_pct", "bw_err_pct", "gain_db", "selectivity_db", "offset_mv",
                   "fit_residual_pct", "fc_hz", "bw_hz", "polarity", "phase_deg", "sc_gain_db",
                   "prefilter_gain_db", "delay_us", "delay_spread_us", "ripple_db"),
               2: ("fc_err_pct", "pole_err_pct", "q_pole", "offset_mv", "fit_residual_pct", "fc_hz")}


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m truldi.fit", description=__doc__.split("\n")[0])
    p.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/samples.txt)")
    p.add_argument("--fclk", type=float, required=True, help="clock frequency, Hz")
    p.add_argument("--in-phase", choices=("p1", "p2"), required=True)
    p.add_argument("--out-phase", choices=("p1", "p2"), required=True)
    p.add_argument("--phase-deg", type=float, default=0.0,
                   help="the design's phase of H at the centre, deg (default 0; order 4 only)")
    p.add_argument("--order", type=int, choices=ORDERS, default=ORDER,
                   help="4: the whole filter (default); 2: one resonator")
    p.add_argument("--design", choices=("in", "out"),
                   help="order 2: also the pole's error against the design module's pole of this "
                        "resonator (pole_err_pct)")
    p.add_argument("--clocks", type=int, default=CLOCKS,
                   help=f"the bench's run length in clocks (default {CLOCKS})")
    p.add_argument("--ripple", action="store_true",
                   help="order 4: also the passband ripple of the fitted response (ripple_db)")
    args = p.parse_args(argv)
    try:
        if args.design and args.order != 2:
            raise FitError("--design needs --order 2: the design's pole is one resonator's")
        if args.ripple and args.order != 4:
            raise FitError("--ripple needs --order 4: the ripple is the whole filter's")
        path = args.file
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise FitError("no FILE given and SIGNOFF_DIR is not set")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "samples.txt")
        d = read_samples(path)
        ts, u, y = sample_at(d, args.fclk, args.in_phase, args.out_phase, args.clocks)
        pre = prefilter_response(d["time"], d["vin"], ts, u) if "vins" in d else None
        if pre is not None and args.order != 4:
            raise FitError("a vins column needs --order 4: the prefilter is the whole filter's")
        res = analyse(u, y, args.fclk, args.phase_deg, args.order, pre, args.ripple)
        if res["fit_residual_pct"] > MAX_RESIDUAL_PCT:
            print(f"fit_residual_pct = {res['fit_residual_pct']:.6g}")
            raise FitError(f"residual over {MAX_RESIDUAL_PCT}% of the peak: no figures")
        if args.order == 4 and res["polarity"] != 1:
            raise FitError(f"polarity -1: phase {res['phase_deg']:.1f} deg at the centre, over 90 "
                           f"deg from the design's {args.phase_deg:g} deg (inverted output?)")
        if args.design:
            res["pole_err_pct"] = 100 * (res["fc_hz"] / design_pole_hz(args.design, args.fclk) - 1)
    except FitError as exc:
        print(f"fit error: {exc}")
        return 1
    for k in PRINT_ORDER[args.order]:
        if k not in res:
            continue
        print(f"{k} = {res[k]:.9g}" if isinstance(res[k], float) else f"{k} = {res[k]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
