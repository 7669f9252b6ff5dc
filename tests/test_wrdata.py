"""truldi.wrdata: the wrdata reader and the run's mode of the prefilter's post scripts."""
import pytest

from truldi.wrdata import read_table, run_mode


def test_known_table(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" time  v1 \n 0.0 1.5e-3\n 1e-9 -2.0\n")
    d = read_table(str(p), ("time", "v1"))
    assert d.shape == (2, 2) and d[1, 0] == 1e-9 and d[0, 1] == 1.5e-3 and d[1, 1] == -2.0


@pytest.mark.parametrize("text", ["", " time v2\n 0 1\n 1 2\n", " time v1\n 0 1\n 1\n",
                                  " time v1\n 0 x\n 1 2\n", " time v1\n 0 nan\n 1 2\n", " time v1\n 0 1\n"])
def test_garbled_tables_fail(tmp_path, text):
    p = tmp_path / "t.txt"
    p.write_text(text)
    with pytest.raises(KeyError):
        read_table(str(p), ("time", "v1"), KeyError)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(str(tmp_path / "none.txt"), ("time",))


@pytest.mark.parametrize("env, mode", [("1", 1), ("0", 0), ("1.0", 1), ("0.0", 0)])
def test_run_mode_known(monkeypatch, env, mode):
    monkeypatch.setenv("SIGNOFF_RNG", env)
    assert run_mode(KeyError, default=7) == mode


def test_run_mode_unset_gives_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RNG", raising=False)
    assert run_mode(KeyError) is None and run_mode(KeyError, default=0) == 0


@pytest.mark.parametrize("env", ["2", "0.5", "-1", "fast", ""])
def test_run_mode_garbled_fails(monkeypatch, env):
    monkeypatch.setenv("SIGNOFF_RNG", env)
    with pytest.raises(KeyError):
        run_mode(KeyError)
