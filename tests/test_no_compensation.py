"""The comparison patch of `make compensation` follows the netlists it edits."""
import importlib.util
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def generator():
    spec = importlib.util.spec_from_file_location("make_no_compensation", CASES / "make_no_compensation.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_patch_is_current():
    assert (CASES / "no_compensation.patch").read_text() == generator().patch()


def test_patch_opens_every_compensation_switch():
    text = generator().patch()
    added = [ln for ln in text.splitlines() if ln.startswith("+x")]
    assert sum(" vss vdd vdd vss tgate" in ln for ln in added) == 16      # Cc's four doubled, both resonators
    assert not any(" bol " in ln or " boc " in ln for ln in added if not ln.startswith("+xscc_"))
