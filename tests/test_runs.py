"""Known answers of the table generator truldi.runs."""
import pytest

from truldi import runs

LOG = """== signoff sim
ota_loop tt: pm_deg=71.9, ugb_mhz=45.8
ota_loop ss_hot: pm_deg=73.6, ugb_mhz=38.4
row ota_stability, met on the schematic: 71.9 deg (at least 60) at tt
buffer_loop ff_cold: pm_deg=71.7, settle_ns=-1.5e+01
Not a sign-off.
"""


def write(tmp_path, text, name="run.log"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_known_table(tmp_path):
    r = runs.read([write(tmp_path, LOG)], ["ota_loop", "buffer_loop"])
    assert r["ota_loop"]["ss_hot"]["ugb_mhz"] == 38.4
    assert r["buffer_loop"]["ff_cold"]["settle_ns"] == -15.0
    t = runs.table(r["ota_loop"], corners=["ss_hot", "tt"]).splitlines()
    assert t[0] == "| figure | ss_hot | tt |"
    assert t[2] == "| pm_deg | 73.6 | 71.9 |"
    assert t[3] == "| ugb_mhz | 38.4 | 45.8 |"


def test_garbled_pair_fails(tmp_path):
    with pytest.raises(runs.RunsError):
        runs.read([write(tmp_path, "ota_loop tt: pm_deg=71.9, ugb_mhz 45.8\n")], ["ota_loop"])


def test_missing_bench_corner_figure_or_file_fails(tmp_path):
    path = write(tmp_path, LOG)
    with pytest.raises(runs.RunsError):
        runs.read([path], ["bias_startup"])
    r = runs.read([path], ["ota_loop"])
    with pytest.raises(runs.RunsError):
        runs.table(r["ota_loop"], corners=["tt", "ff_cold"])
    with pytest.raises(runs.RunsError):
        runs.table(r["ota_loop"], figures=["a0_db"])
    assert runs.main([str(tmp_path / "none.log"), "--benches", "ota_loop"]) == 1
    assert runs.main([path, "--benches", "ota_loop"]) == 0


def test_ranges_and_sweeps(tmp_path):
    text = ("ota_loop ff_cold: pm_deg=67.771..88.194, a0_db=68.1\n"
            "bias_startup tt ramp=1u: startup_us=0.02\n"
            "bias_startup tt ramp=100u: startup_us=-0\n")
    r = runs.read([write(tmp_path, text)], ["ota_loop", "bias_startup"])
    assert r["ota_loop"]["ff_cold"]["pm_deg"] == (67.771, 88.194)
    assert r["bias_startup"]["tt ramp=100u"]["startup_us"] == 0.0
    t = runs.table(r["ota_loop"]).splitlines()
    assert t[2] == "| pm_deg | 67.77 to 88.19 |"
    assert runs.table(r["bias_startup"]).splitlines()[0] == "| figure | tt ramp=1u | tt ramp=100u |"
    with pytest.raises(runs.RunsError):
        runs.read([write(tmp_path, "ota_loop tt: pm_deg=67.7..\n", "bad.log")], ["ota_loop"])
