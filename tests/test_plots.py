import json

import numpy
import pytest

from vemta import plots
from vemta.devices import FIGURES, POLARITIES
from vemta.pelgrom import predict
from vemta.plots import PlotError

WIDTHS = [10.0, 10.0, 10.0, 1.0, 0.42]
LENGTHS = [0.13, 1.0, 5.0, 0.35, 0.13]
TEMPERATURES = [27.0, 125.0, 100.0, -40.0]
COEFFICIENTS = {"kpar": 4.0, "kparw": 0.0, "kparl": 0.0, "tcm": 0.01, "kpardl": 0.3}
EXPECTED = ["pelgrom_dvth_nmos.png", "pelgrom_dvth_pmos.png", "pelgrom_didlin_nmos.png", "pelgrom_didlin_pmos.png",
            "pelgrom_didsat_nmos.png", "pelgrom_didsat_pmos.png", "pelgrom_dioff_nmos.png", "pelgrom_dioff_pmos.png",
            "length_dvth.png", "length_didlin.png", "length_didsat.png", "length_dioff.png", "errors.png"]


def synthetic():
    model = predict(COEFFICIENTS, numpy.array(WIDTHS)[None, :], numpy.array(LENGTHS)[None, :],
                    numpy.array(TEMPERATURES)[:, None])
    sigma = numpy.repeat(1.05 * model[:, None, :], len(POLARITIES), axis=1)
    sigma[1, 0, 2] = 0.5
    sigmas = {figure: [sigma.tolist(), (0.02 * sigma).tolist()] for figure in FIGURES}
    entries = {f"{polarity} {figure}": {"coefficients": dict(COEFFICIENTS), "chi2_per_dof": 1.0}
               for polarity in POLARITIES for figure in FIGURES}
    return {"meta": {"widths": WIDTHS, "lengths": LENGTHS, "fit_geometries": 4, "temperatures": TEMPERATURES,
                     "profile": "test", "samples": 20, "seeds": [1, 20], "pairs": 4},
            "proof": {"rows": [{"figure": "dVth", "temperature": 100.0}]},
            "cold": [{"figure": "dVth", "temperature": -40.0}],
            "model": {"tref": 27.0}, "entries": entries, "sigmas": sigmas}


def write(folder, result):
    path = folder / "result.json"
    path.write_text(json.dumps(result))
    return path


def test_plot_writes_every_png(tmp_path):
    out = tmp_path / "plots"
    written = plots.plot(write(tmp_path, synthetic()), out)
    assert [path.name for path in written] == EXPECTED
    assert sorted(path.name for path in out.iterdir()) == sorted(EXPECTED)
    for path in written:
        header = path.read_bytes()[:24]
        assert header[:8] == b"\x89PNG\r\n\x1a\n"
        assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (600, 400)


def test_every_figure_is_drawn_with_its_unit(tmp_path):
    run = plots.load(write(tmp_path, synthetic()))
    drawing = plots.errors_figure(run, plots.relative_errors(run))
    assert [axes.get_title() for axes in drawing.axes] == [f"{polarity} {figure}" for polarity in POLARITIES
                                                           for figure in FIGURES]
    assert [plots.sigma_label(figure) for figure in FIGURES] == ["σ(dVth) (mV)", "σ(dIdlin) (%)", "σ(dIdsat) (%)",
                                                                 "σ(dIoff) (%)"]
    axes = plots.pelgrom_figure(run, "pmos", "dIdlin").axes[0]
    assert axes.get_ylabel() == "σ(dIdlin) (%)" and axes.get_title() == "pmos dIdlin against area"


def test_relative_error_against_hand_value(tmp_path):
    run = plots.load(write(tmp_path, synthetic()))
    errors = plots.relative_errors(run)
    # W 10 L 5 at 125 C: (4 + 0.01 * 98)^2 / 50 + (0.3 / 25)^2, against a measured 0.5
    hand = numpy.sqrt(4.98 ** 2 / 50 + 0.012 ** 2) / 0.5 - 1
    assert errors[("nmos", "dIdsat")][1, 2] == pytest.approx(hand, rel=1e-12)
    assert errors[("pmos", "dIdsat")][1, 2] == pytest.approx(1 / 1.05 - 1, rel=1e-12)


def test_missing_file(tmp_path):
    with pytest.raises(PlotError, match="no such result file"):
        plots.plot(tmp_path / "result.json", tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_garbled_file(tmp_path):
    path = tmp_path / "result.json"
    path.write_text(json.dumps(synthetic())[:-40])
    with pytest.raises(PlotError, match="not JSON") as caught:
        plots.plot(path, tmp_path / "plots")
    assert "\n" not in str(caught.value)
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("keys", [("meta", "seeds"), ("sigmas", "dIoff"), ("sigmas", "dIdlin"), ("entries", "pmos dVth"),
                                  ("entries", "nmos dIdlin"), ("model", "tref"), ("cold",)])
def test_missing_key(tmp_path, keys):
    result = synthetic()
    parent = result
    for key in keys[:-1]:
        parent = parent[key]
    del parent[keys[-1]]
    with pytest.raises(PlotError, match="lacks") as caught:
        plots.plot(write(tmp_path, result), tmp_path / "plots")
    assert "\n" not in str(caught.value)
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_non_positive_sigma(tmp_path, value):
    result = synthetic()
    result["sigmas"]["dVth"][0][3][1][0] = value
    with pytest.raises(PlotError, match="zero or negative"):
        plots.plot(write(tmp_path, result), tmp_path / "plots")
    assert not (tmp_path / "plots").exists()
