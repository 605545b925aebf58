import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from vemta import config as configuration
from vemta import fitting
from vemta.pelgrom import FitError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "fit" / "known_answer.json"


def settings(case=CASE):
    devices = dict(configuration.load(ROOT / "vemta.toml")["devices"])
    devices["known_answer"] = str(case)
    return devices


def grid(devices):
    widths = numpy.array([float(w) for w, _ in devices["grid"]])
    lengths = numpy.array([float(l) for _, l in devices["grid"]])
    return widths, lengths, fitting.propagation_geometries(devices, widths, lengths, len(widths))


def test_committed_case_is_recovered():
    devices = settings()
    result = fitting.known_answer(devices, *grid(devices))
    assert result["passed"]
    # every figure and parameter of both polarities: 4 figures x 5 coefficients and 4 + 4 + 2 parameter coefficients
    assert len(result["rows"]) == 2 * (4 * 5 + 10)
    assert min(result["separations"].values()) > 10


def test_committed_case_is_what_its_generator_writes(tmp_path):
    shutil.copy(ROOT / "vemta.toml", tmp_path / "vemta.toml")
    shutil.copytree(ROOT / "tests" / "cases" / "fit", tmp_path / "fit")
    subprocess.run([sys.executable, str(tmp_path / "fit" / "known_answer.py")], cwd=tmp_path, check=True, timeout=60)
    assert (tmp_path / "fit" / "known_answer.json").read_text() == CASE.read_text()


@pytest.mark.parametrize("ratio, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_one_percent_limit(ratio, passed):
    rows = []
    fitting.recovered({"kparw": 0.2}, {"kparw": 0.2 * ratio}, "nmos dVth", rows)
    assert rows[0]["passed"] is passed


def garbled(tmp_path, change):
    case = json.loads(CASE.read_text())
    change(case)
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda case: case["figures"]["nmos"]["dVth"].pop("sigma"), "no figures/nmos/dVth/sigma"),
    (lambda case: case["figures"]["pmos"]["dIoff"]["sigma"].pop(), "has shape"),
    (lambda case: case["figures"]["pmos"]["dIoff"]["sigma"][0].pop(), "not a table"),
    (lambda case: case["parameters"]["pmos"]["slopes"].__setitem__("dIdlin length", "steep"), "not a table"),
    (lambda case: case["figures"]["nmos"]["dVth"]["coefficients"].pop("kparl"), "states no coefficients"),
    (lambda case: case["widths"].__setitem__(0, 0.2), "not the fit's own"),
    (lambda case: case["parameters"]["nmos"]["coefficients"]["vth0"].__setitem__("tcm", 0.0), "nonzero number"),
])
def test_garbled_case_fails(tmp_path, change, message):
    devices = settings(garbled(tmp_path, change))
    with pytest.raises(FitError, match=message):
        fitting.known_answer(devices, *grid(devices))


def test_unreadable_case_fails(tmp_path):
    path = tmp_path / "case.json"
    path.write_text("{ not json")
    devices = settings(path)
    with pytest.raises(FitError, match="is not JSON"):
        fitting.known_answer(devices, *grid(devices))
    devices = settings(tmp_path / "absent.json")
    with pytest.raises(FitError, match="cannot read"):
        fitting.known_answer(devices, *grid(devices))


def patched(tmp_path, fault):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "vemta", copy / "vemta", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "--quiet", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                   check=True)
    script = ("import json, numpy\nfrom vemta import config, fitting\n"
              f"devices = dict(config.load({str(ROOT / 'vemta.toml')!r})['devices'])\n"
              f"devices['known_answer'] = {str(CASE)!r}\n"
              "widths = numpy.array([w for w, _ in devices['grid']]); lengths = numpy.array([l for _, l in devices['grid']])\n"
              "used = fitting.propagation_geometries(devices, widths, lengths, len(widths))\n"
              "result = fitting.known_answer(devices, widths, lengths, used)\n"
              "print(json.dumps([(row['where'], row['coefficient']) for row in result['rows'] if not row['passed']]))\n")
    result = subprocess.run([sys.executable, "-c", script], env={**os.environ, "PYTHONPATH": str(copy)}, cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return {tuple(row) for row in json.loads(result.stdout)}


def test_swap_fails_on_kparw_and_kparl(tmp_path):
    failed = patched(tmp_path, "kparw_kparl_swap")
    assert ("nmos dVth", "kparw") in failed and ("pmos beta", "kparl") in failed
    assert {coefficient for _, coefficient in failed} == {"kparw", "kparl"}


def test_tcm_flip_fails_on_every_pelgrom_tcm(tmp_path):
    failed = patched(tmp_path, "tcm_sign")
    assert {coefficient for _, coefficient in failed} == {"tcm"}
    # four figures and the two Pelgrom parameters of each polarity; the length keeps its own temperature term
    assert len(failed) == 12 and ("pmos length", "tcm") not in failed
