"""Generator of tests/cases/no_compensation.patch (python3 tests/cases/make_no_compensation.py).

The patch turns the product's resonators into plain stray-insensitive integrators for the
comparison run `make compensation`: every switch from a top plate to a buffer output (bol, boc) goes
to agnd instead, and Cc's switches are held open (gate at vss, complement at vdd). Buffers and Cc
stay, so supply current and loading match the product.
"""
import difflib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HEAD = """Deliberate test modification, not part of the product: it makes a copy of Truldi without its
finite-gain compensation, for the comparison run `make compensation` (doc/compensation.md).
In both resonators Cc's switches are held open (gate at vss, complement at vdd), and every input
capacitor's top plate rests on agnd instead of its buffer's output, as in a plain stray-insensitive
integrator. Nothing else changes: the buffers and Cc stay in the netlist, so supply current and
loading match the product. Written by tests/cases/make_no_compensation.py.

"""


def edit(line):
    w = line.split()
    if len(w) == 8 and w[-1] == "tgate" and w[0].startswith("xscc_"):
        return re.sub(r" p[12] p[12]b vdd vss tgate$", " vss vdd vdd vss tgate", line)
    if len(w) == 8 and w[-1] == "tgate" and w[2] in ("bol", "boc"):
        return line.replace(f" {w[2]} ", " agnd ", 1)
    return line


def patch():
    out = [HEAD]
    for name in ("resonator_in", "resonator_out"):
        rel = f"spice/{name}.sp"
        old = (ROOT / rel).read_text().splitlines(keepends=True)
        new = [edit(ln.rstrip("\n")) + ("\n" if ln.endswith("\n") else "") for ln in old]
        out += difflib.unified_diff(old, new, f"a/{rel}", f"b/{rel}", n=1)
    return "".join(out)


if __name__ == "__main__":
    (ROOT / "tests" / "cases" / "no_compensation.patch").write_text(patch())
