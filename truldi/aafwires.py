"""The drawn prefilter's wiring capacitances, as the benches that open its sections and the model take
them: benches/aaf_wires.inc, generated from signoff's extraction of the drawn block.

    signoff extract signoff/aaf.toml aaf --to build/aafx
    python3 -m truldi.aafwires --out benches/aaf_wires.inc build/aafx/aaf.spice
    python3 -m truldi.aafwires --check build/aafx/aaf.spice

The extraction (flat, capacitance only) names each section's nets xa_NET and xb_NET (mid, inp, s1,
s2) and the sections' outputs a and ins. Every C element of the block's subcircuit is one branch of
wiring; this module sums them by pair of nets and keeps those between the nets that a bench holding
the sections in place can reach (NETS: the block's ports, the sections' nets and outputs). A branch
to any other net, that is to a net inside an amplifier (xa_xamp_*, xb_xamp_*), inside a resistor
(between its segments) or of the range inverter, goes to agnd at its end on a kept net: those nets are
not reachable from outside the sections, and each such branch is under 14 fF (13.7 fF from a to
section a's Miller node at tt on the drawn block of commit 2e0e9df). A branch between two such nets,
or from a net to itself, is left out. So are branches between the supplies and static nets alone
(vdd, vss, vbn, range, rangeb, agnd), which load nothing that moves.

The file is a SPICE include of C elements, `cw_NET1_NET2 NET1 NET2 VALUE`, in fF with the `f`
suffix, nets in NETS' order. --check exits 1 when the committed file and the build differ by more
than 5% or 5 fF in any branch, or in the set of branches over 1 fF, so that a redrawn block can't
leave the benches and the model behind.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "aaf_wires.inc"
CELL = "aaf"
SECTION_NETS = ("mid", "inp", "s1", "s2")
OUTPUTS = {"a": "a", "b": "ins"}
PORTS = ("in", "ins", "range", "agnd", "vbn", "vdd", "vss")
NETS = (("in",) + tuple(f"x{s}_{n}" for s in OUTPUTS for n in SECTION_NETS)
        + ("a", "ins", "agnd", "vss", "vdd", "vbn", "range", "rangeb"))
STATIC = {"agnd", "vss", "vdd", "vbn", "range", "rangeb"}
TO = "agnd"
TOLERANCE = (0.05, 5.0)      # share and fF
MIN_FF = 1.0                 # branches under this are not compared as a set (they may come and go)
VALUE = re.compile(r"^([0-9.eE+-]+)([fpn]?)$")
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6}


class WireError(Exception):
    """No wiring table."""


def _ff(word: str, where: str) -> float:
    m = VALUE.match(word)
    if not m:
        raise WireError(f"{where}: value {word!r} is not a capacitance")
    try:
        v = float(m.group(1)) * SCALE[m.group(2)]
    except ValueError:
        raise WireError(f"{where}: value {word!r} is not a capacitance") from None
    if not math.isfinite(v) or v < 0:
        raise WireError(f"{where}: value {word!r} is not a capacitance")
    return v


def read_extraction(path) -> dict:
    """{(net1, net2): fF} of the C elements of subcircuit `aaf` in an extracted netlist, each pair in
    NETS' order, with the branches to other nets moved to agnd (see above)."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"no extracted netlist {path}")
    lines = path.read_text().splitlines()
    inside, seen, ports, branches = False, False, None, {}
    for n, line in enumerate(lines, 1):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == CELL:
            if seen:
                raise WireError(f"{path}: two subcircuits {CELL}")
            inside, seen, ports = True, True, w[2:]
            continue
        if not inside:
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if w[0][0] in "Cc":
            if len(w) < 4:
                raise WireError(f"{path}:{n}: garbled capacitor: {line.strip()}")
            a, b, v = w[1], w[2], _ff(w[3], f"{path}:{n}")
            branches[(a, b)] = branches.get((a, b), 0.0) + v
    if not seen:
        raise WireError(f"{path}: no subcircuit {CELL}")
    if inside:
        raise WireError(f"{path}: subcircuit {CELL} has no .ends")
    missing = [p for p in PORTS if p not in ports]
    if missing:
        raise WireError(f"{path}: subcircuit {CELL} lacks the ports {', '.join(missing)}")
    if not branches:
        raise WireError(f"{path}: no capacitor in subcircuit {CELL}")
    out = {}
    order = {net: i for i, net in enumerate(NETS)}
    for (a, b), v in branches.items():
        a = a if a in order else TO if b in order else None
        b = b if b in order else TO if a in order else None
        if a is None or b is None or a == b or (a in STATIC and b in STATIC):
            continue
        key = tuple(sorted((a, b), key=order.get))
        out[key] = out.get(key, 0.0) + v
    needed = [f"x{s}_{n}" for s in OUTPUTS for n in SECTION_NETS] + list(OUTPUTS.values())
    lacking = [net for net in needed if not any(net in k for k in out)]
    if lacking:
        raise WireError(f"{path}: no wiring on {', '.join(lacking)}: not the drawn prefilter")
    return out


def render(table: dict, source: str) -> str:
    order = {net: i for i, net in enumerate(NETS)}
    rows = sorted(table.items(), key=lambda kv: (order[kv[0][0]], order[kv[0][1]]))
    head = ["* aaf_wires: the drawn prefilter's wiring, from signoff's extraction of its layout.",
            f"* Generated by `python3 -m truldi.aafwires --out benches/aaf_wires.inc {source}`; do not edit.",
            "* Branches between the nets of truldi.aafwires.NETS, summed by pair, in fF; those to nets",
            "* inside an amplifier or a resistor go to agnd (truldi/aafwires.py). `make parasitics-check`",
            "* compares this file with the build."]
    body = [f"cw_{a}_{b} {a} {b} {v:.2f}f" for (a, b), v in rows]
    return "\n".join(head + body) + "\n"


def read_include(path=INCLUDE) -> dict:
    """{(net1, net2): fF} of a file that `render` wrote."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"no wiring file {path}")
    out = {}
    order = {net: i for i, net in enumerate(NETS)}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if len(w) != 4 or not w[0].startswith("cw_") or w[0] != f"cw_{w[1]}_{w[2]}":
            raise WireError(f"{path}:{n}: not a wiring branch: {line.strip()}")
        a, b = w[1], w[2]
        if a not in order or b not in order or order[a] >= order[b]:
            raise WireError(f"{path}:{n}: nets {a}, {b} are not two nets of NETS in order")
        if (a, b) in out:
            raise WireError(f"{path}:{n}: branch {a}-{b} twice")
        out[(a, b)] = _ff(w[3], f"{path}:{n}")
    if not out:
        raise WireError(f"{path}: no wiring branch")
    return out


def differences(build: dict, committed: dict) -> list:
    """Lines naming each branch that differs by more than TOLERANCE, or is over MIN_FF in one alone."""
    share, ff = TOLERANCE
    out = []
    for key in sorted(set(build) | set(committed)):
        b, c = build.get(key), committed.get(key)
        if b is None or c is None:
            if max(b or 0.0, c or 0.0) > MIN_FF:
                out.append(f"branch {key[0]}-{key[1]}: {'only in the build' if c is None else 'not in the build'}"
                           f" ({(b if c is None else c):.2f} fF)")
            continue
        if abs(b - c) > max(share * abs(c), ff):
            out.append(f"branch {key[0]}-{key[1]}: {b:.2f} fF in the build against {c:.2f} fF committed")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m truldi.aafwires", description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--check", action="store_true")
    ap.add_argument("--out", type=Path, help="write the include here (default: standard output)")
    ap.add_argument("--committed", type=Path, default=INCLUDE, help=argparse.SUPPRESS)
    a = ap.parse_args(argv)
    try:
        build = read_extraction(a.netlist)
        if a.check:
            committed = read_include(a.committed)
    except (OSError, WireError) as exc:
        print(f"truldi.aafwires: {exc}", file=sys.stderr)
        return 2
    if not a.check:
        text = render(build, a.netlist)
        if a.out:
            a.out.write_text(text)
        else:
            sys.stdout.write(text)
        return 0
    diff = differences(build, committed)
    for line in diff:
        print(f"truldi.aafwires: {line}", file=sys.stderr)
    if diff:
        print(f"truldi.aafwires: {a.committed} is not the build's; write it again with "
              f"`python3 -m truldi.aafwires --out benches/aaf_wires.inc {a.netlist}`", file=sys.stderr)
        return 1
    print(f"truldi.aafwires: {a.committed} agrees with {a.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
