"""Shared test helpers: the damaged tables of the post scripts' garbled-input tests."""
import os

import pytest


def _damage(path, damage, row, header=None):
    """Damage the table at `path` in one way: remove it ("missing"), give it `header` ("header"),
    spoil a number in line `row` ("word"), drop that line's last field ("fields"), swap it with the
    next line ("order"), empty the file ("empty") or put nan in its fourth field ("nan")."""
    with open(path, encoding="ascii") as fh:
        lines = fh.read().splitlines()
    if damage == "missing":
        os.remove(path)
        return
    if damage == "header":
        lines[0] = header
    elif damage == "word":
        lines[row] = lines[row].replace("e", "x", 1)
    elif damage == "fields":
        lines[row] = " ".join(lines[row].split()[:-1])
    elif damage == "order":
        lines[row], lines[row + 1] = lines[row + 1], lines[row]
    elif damage == "empty":
        lines = []
    elif damage == "nan":
        f = lines[row].split()
        f[3] = "nan"
        lines[row] = " ".join(f)
    else:
        raise ValueError(f"no damage {damage!r}")
    with open(path, "w", encoding="ascii") as fh:
        fh.write("\n".join(lines) + "\n")


@pytest.fixture
def damage_table():
    """The function that damages a table in one named way (see _damage)."""
    return _damage
