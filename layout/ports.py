"""Give Magic's flat netlist the schematic's subcircuit name and port order.

    python3 layout/ports.py FLAT.spice SCHEMATIC.sp CELL > OUT.spice

Magic orders the ports of a GDS-read cell by itself; the filter's decks and the sign-off call the
cell by the schematic's order. Exit 1 when the two port sets differ or a header is missing.
"""
import re
import sys


def header(text, name=None):
    for line in text.splitlines():
        m = re.match(r"^\.subckt\s+(\S+)\s+(.*)$", line, flags=re.I)
        if m and (name is None or m.group(1) == name):
            return line, m.group(1), m.group(2).split()
    raise SystemExit(f"ports.py: no .subckt {name or ''} header")


def main(flat_path, schematic_path, cell):
    flat = open(flat_path).read()
    line, _, ports = header(flat)
    _, _, want = header(open(schematic_path).read(), cell)
    if sorted(ports) != sorted(want):
        raise SystemExit(f"ports.py: extracted ports {sorted(ports)} differ from the schematic's {sorted(want)}")
    out = flat.replace(line, f".subckt {cell} {' '.join(want)}", 1)
    out = re.sub(r"^\.ends\b.*$", f".ends {cell}", out, flags=re.M)
    sys.stdout.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
