import numpy
import pytest

from vemta import report


def test_temperature_relations_by_hand(tmp_path):
    temperatures = [27.0, 75.0, 125.0, 100.0, -40.0]
    kelvin = numpy.array(temperatures) + 273.15
    # Vth falls 0.8 mV/K from 0.45 V at 27 C; mobility falls as T^-1.5
    vth = 0.45 - 0.8e-3 * (numpy.array(temperatures) - 27.0)
    mobility = (kelvin / 300.15) ** -1.5
    ilinear = 1e-4 * mobility * (1.2 - vth)
    shape = (5, 2, 1, 1)
    (tmp_path / "devices").mkdir()
    numpy.savez(tmp_path / "devices" / "nominal.npz", vth=numpy.broadcast_to(vth[:, None, None, None], shape),
                ilinear=numpy.broadcast_to(ilinear[:, None, None, None], shape))
    rows = report.temperature_relations(tmp_path, {"temperatures": temperatures, "widths": [1.0], "lengths": [1.0]}, 27.0, 1.2)
    assert rows[0]["kappa"] == pytest.approx(0.8e-3, rel=1e-9)
    assert rows[0]["m"] == pytest.approx(1.5, rel=1e-9)
    assert rows[0]["dIdsat"] == pytest.approx(-0.8e-3 / 0.75, rel=1e-9)


def test_missing_result_fails(tmp_path):
    with pytest.raises(report.ReportError, match="run 'vemta fit' first"):
        report.devices({}, tmp_path, "ci", tmp_path / "out.md")


def test_garbled_result_fails(tmp_path):
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "result.json").write_text("{not json")
    with pytest.raises(report.ReportError, match="not JSON"):
        report.devices({}, tmp_path, "ci", tmp_path / "out.md")
