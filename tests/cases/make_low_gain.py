"""Generator of tests/cases/low_gain.patch (python3 tests/cases/make_low_gain.py).

The patch loads the integrator OTA's output with a res_high_po resistor to its + input, which is
agnd wherever the OTA is used (the four integrators and the ota_loop bench), so that its DC gain
falls from about 1800 to about 100 at tt. It is a diagnostic for `make compensation-low-gain`.
"""
import difflib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCH = "xschem/ota.sch"

# res_high_po, W = 0.69 um as in the bias cell (about 336 Ohm a square with its ends)
WIDTH_UM = 0.69
LENGTH_UM = 116

HEAD = f"""Deliberate diagnostic modification, not part of the product: it makes a copy of Truldi whose
integrator OTAs have a DC gain of about 100 instead of about 1800, for the run
`make compensation-low-gain` (doc/compensation.md). A res_high_po resistor (W = {WIDTH_UM} um,
L = {LENGTH_UM} um, about 58 kOhm) is added to the OTA from its output to its + input, which is agnd in
every integrator and in the ota_loop bench, so the output resistance falls to about a twentieth.
Nothing else changes. Written by tests/cases/make_low_gain.py.

"""

# the resistor at (1300, 200): pin P at y - 30, pin M at y + 30, body B at x - 20
ADDED = [
    f"C {{sky130_fd_pr/res_high_po.sym}} 1300 200 0 0 {{name=R1 W={WIDTH_UM} L={LENGTH_UM} "
    "model=res_high_po spiceprefix=X mult=1}\n",
    "C {devices/lab_pin.sym} 1300 170 0 1 {name=l47 lab=out}\n",
    "C {devices/lab_pin.sym} 1300 230 0 1 {name=l48 lab=inp}\n",
    "C {devices/lab_pin.sym} 1280 200 0 0 {name=l49 lab=vss}\n",
]


def patch():
    old = (ROOT / SCH).read_text().splitlines(keepends=True)
    if not old[-1].endswith("\n"):
        raise SystemExit(f"{SCH}: last line has no newline")
    new = old + ADDED
    return HEAD + "".join(difflib.unified_diff(old, new, f"a/{SCH}", f"b/{SCH}", n=1))


if __name__ == "__main__":
    (ROOT / "tests" / "cases" / "low_gain.patch").write_text(patch())
