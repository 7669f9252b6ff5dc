"""Magic's flat netlist made ready for simulation: the schematic's subcircuit name and port order,
and each merged device written with its fingers.

    python3 layout/ports.py FLAT.spice SCHEMATIC.sp CELL > OUT.spice

Magic orders the ports of a GDS-read cell by itself; the filter's decks and the sign-off call the
cell by the schematic's order. `ext2spice merge` writes N identical fingers as one transistor of one
finger's width with M=N, and ngspice gives such copies one mismatch draw, sized for one finger: the
device's mismatch would come out sqrt(N) times too large. Each such line is therefore written as the
schematic writes the device, the whole width with nf=N and the diffusion areas and perimeters of all
N fingers, so that its mismatch is that of its whole area. Magic writes the parasitic capacitors in
an order that changes from one extraction to the next, and ngspice's result moves in its last digits
with the order of the elements (0.003% of the centre from one CI run to the next). They are
therefore written sorted by their nodes and numbered again, so that every build simulates the same
netlist. Exit 1 when the two port sets differ, a header is missing, or a merged line can't be read.
"""
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FET = re.compile(r"^(X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet\S*) (.*) M=(\d+)\s*$")
PARASITIC = re.compile(r"^C\d+ (\S+) (\S+) (\S+)\s*$")


def header(text, name=None):
    for line in text.splitlines():
        m = re.match(r"^\.subckt\s+(\S+)\s+(.*)$", line, flags=re.I)
        if m and (name is None or m.group(1) == name):
            return line, m.group(1), m.group(2).split()
    raise SystemExit(f"ports.py: no .subckt {name or ''} header")


def number(text):
    """A SPICE number with its scale suffix (1.22176k)."""
    m = re.match(r"^([-+0-9.eE]+)(t|g|meg|k|m|u|n|p|f)?$", text.lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def fingers(line):
    m = FET.match(line)
    if not m:
        return line
    n = int(m.group(3))
    params = dict(kv.split("=", 1) for kv in m.group(2).split())
    try:
        for key in ("w", "ad", "as", "pd", "ps"):
            params[key] = f"{number(params[key]) * n:.6g}"
    except (KeyError, ValueError) as exc:
        raise SystemExit(f"ports.py: cannot read the merged device {line!r} ({exc})")
    params["nf"] = str(n)
    return m.group(1) + " " + " ".join(f"{k}={v}" for k, v in params.items())


def sorted_parasitics(lines):
    """The parasitic capacitor lines in node order, each with its two nodes in order, numbered
    C0, C1 and so on in their places; every other line stays where it is."""
    places = [i for i, ln in enumerate(lines) if PARASITIC.match(ln)]
    caps = sorted((*sorted(PARASITIC.match(lines[i]).group(1, 2)), PARASITIC.match(lines[i]).group(3))
                  for i in places)
    out = list(lines)
    for n, (i, (a, b, value)) in enumerate(zip(places, caps)):
        out[i] = f"C{n} {a} {b} {value}"
    return out


def main(flat_path, schematic_path, cell):
    flat = open(flat_path).read()
    line, _, ports = header(flat)
    _, _, want = header(open(schematic_path).read(), cell)
    if sorted(ports) != sorted(want):
        raise SystemExit(f"ports.py: extracted ports {sorted(ports)} differ from the schematic's {sorted(want)}")
    out = flat.replace(line, f".subckt {cell} {' '.join(want)}", 1)
    out = re.sub(r"^\.ends\b.*$", f".ends {cell}", out, flags=re.M)
    out = "\n".join(sorted_parasitics([fingers(ln) for ln in out.splitlines()])) + "\n"
    sys.stdout.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
