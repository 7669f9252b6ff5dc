import numpy as np
import pytest

from truldi import curves, model


def test_edges_known_answer():
    lo, hi = curves.edges(465e3, 30e3)
    assert hi - lo == pytest.approx(30e3)
    assert lo * hi == pytest.approx(465e3 ** 2)
    assert lo == pytest.approx(450241.8, abs=1.0)


FIT_TEXT = "fc_err_pct = -0.04\nbw_err_pct = -0.6\ngain_db = 0.19\nfc_hz = 464814\nbw_hz = 29820\n"


def test_fit_read(tmp_path):
    (tmp_path / "post.log").write_text(FIT_TEXT)
    assert curves.read_fit(tmp_path / "post.log") == {"fc_hz": 464814.0, "bw_hz": 29820.0,
                                                      "gain_db": 0.19}


@pytest.mark.parametrize("text", [FIT_TEXT.replace("bw_hz = 29820\n", ""),
                                  FIT_TEXT + "fc_hz = 1\n",
                                  FIT_TEXT.replace("0.19", "x"),
                                  FIT_TEXT.replace("29820", "500000")])
def test_fit_missing_repeated_or_garbled_fails(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read_fit(tmp_path / "post.log")


def test_fit_file_missing_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_fit(tmp_path / "post.log")


def _response(path, f):
    path.write_text("".join(f"{x} {-abs(x - 465e3) / 1e4}\n" for x in f))


def test_response_read(tmp_path):
    _response(tmp_path / "r.txt", np.linspace(300e3, 600e3, 31))
    f, db = curves.read_response(tmp_path / "r.txt")
    assert f[0] == 300e3 and db[0] == pytest.approx(-16.5)


@pytest.mark.parametrize("f", [np.linspace(600e3, 300e3, 31), np.linspace(300e3, 600e3, 8)])
def test_response_falling_or_short_fails(tmp_path, f):
    _response(tmp_path / "r.txt", f)
    with pytest.raises(curves.CurveError):
        curves.read_response(tmp_path / "r.txt")


def test_response_garbled_fails(tmp_path):
    _response(tmp_path / "r.txt", np.linspace(300e3, 600e3, 31))
    (tmp_path / "r.txt").write_text((tmp_path / "r.txt").read_text().replace("-", "x", 1))
    with pytest.raises(curves.CurveError):
        curves.read_response(tmp_path / "r.txt")


def test_sine_spectrum_known_answer(tmp_path):
    n = np.arange(model.SINE_SETTLE + model.SINE_RECORD)
    y = 0.2 * np.sin(2 * np.pi * 0.1 * n) + 2e-4 * np.sin(2 * np.pi * 0.3 * n)
    (tmp_path / "model_sine.out").write_text("\n".join(f"{v:.12g}" for v in y))
    share, db, thd_dbc = curves.sine_spectrum(tmp_path / "model_sine.out")
    assert thd_dbc == pytest.approx(-60.0, abs=0.01)
    assert db[np.argmin(abs(share - 0.3))] == pytest.approx(-60.0, abs=0.01)
    assert db[np.argmin(abs(share - 0.1))] == pytest.approx(0.0, abs=1e-6)


def test_sine_short_record_fails(tmp_path):
    (tmp_path / "model_sine.out").write_text("0.1\n" * 100)
    with pytest.raises(model.ModelError):
        curves.sine_spectrum(tmp_path / "model_sine.out")


def test_response_plot_needs_every_corner(tmp_path):
    spec, fits = tmp_path / "spec", tmp_path / "fits"
    for mode, fclk in curves.MODES.items():
        for corner in curves.CORNERS:
            d = spec / "response" / corner
            d.mkdir(parents=True, exist_ok=True)
            _response(d / f"response_{mode}.txt", np.linspace(fclk / 10 - 50e3, fclk / 10 + 50e3, 41))
            d = fits / f"filter_{mode}" / corner
            d.mkdir(parents=True, exist_ok=True)
            (d / "post.log").write_text(FIT_TEXT.replace("464814", str(fclk / 10)))
    curves.plot_response(spec, fits, tmp_path / "r.png")
    assert (tmp_path / "r.png").stat().st_size > 1000
    (fits / "filter_slow" / "ff_cold" / "post.log").unlink()
    with pytest.raises(curves.CurveError):
        curves.plot_response(spec, fits, tmp_path / "r2.png")
