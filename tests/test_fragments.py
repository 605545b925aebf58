import json
from pathlib import Path

import pytest

from vemta import cli, liberty

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = "slow_1p08V_125C"
CELL = "sg13g2_dfrbp_1"


def full_profile(tmp_path):
    # the repository's configuration with its fragments written below tmp_path
    config = tmp_path / "vemta.toml"
    text = (ROOT / "vemta.toml").read_text()
    assert text.count('fragments = "lib"') == 1
    config.write_text(text.replace('fragments = "lib"', f'fragments = "{tmp_path / "lib"}"'))
    build = tmp_path / "build"
    for folder, case in (("characterize", "sg13g2_dfrbp_1.json"), ("sigma", "sigma_sg13g2_dfrbp_1.json")):
        (build / folder / CORNER).mkdir(parents=True)
        (build / folder / CORNER / f"{CELL}.json").write_bytes((CASES / case).read_bytes())
    return config, build


def test_full_profile_writes_a_fragment_and_assembles_the_corner(tmp_path, kit):
    config, build = full_profile(tmp_path)
    status = cli.main(["--config", str(config), "--build", str(build), "liberty", "--profile", "full",
                       "--cells", CELL, "--corners", CORNER])
    assert status == 0
    fragment = tmp_path / "lib" / CORNER / f"{CELL}.lib"
    assembled = tmp_path / "lib" / f"{CORNER}.lib"
    assert [cell.names for cell in liberty.read_library(fragment).groups("cell")] == [[CELL]]
    assert [cell.names for cell in liberty.read_library(assembled).groups("cell")] == [[CELL]]
    assert assembled.read_text().count("ocv_sigma_cell_rise (") == fragment.read_text().count("ocv_sigma_cell_rise (") > 0
    manifest = json.loads((build / "runs" / "full" / "manifest.json").read_text())
    summary = fragment.with_suffix(".sigma.json")
    assert manifest["stages"]["liberty"]["libraries"] == [str(fragment), str(summary), str(assembled)]

    # the audit's summary beside the fragment: every table written, with the case's transistor shares
    found = json.loads(summary.read_text())
    assert found["cell"] == CELL and found["corner"] == CORNER and found["run"] == "tests"
    q = found["arcs"][0]
    assert q["tables"]["cell_rise"]["written"] and q["tables"]["cell_rise"]["top"][3][2] == [
        ["X26", 0.53], ["X5", 0.2], ["X21", 0.12]]


def test_full_profile_without_a_selection_fails(tmp_path, capsys):
    config, build = full_profile(tmp_path)
    status = cli.main(["--config", str(config), "--build", str(build), "liberty", "--profile", "full"])
    assert status == 2 and "--cells and --corners" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("cells, corners, message", [("sg13g2_nokit_1", CORNER, "no cell sg13g2_nokit_1"),
                                                     (CELL, "nokit_corner", "no corner nokit_corner")])
def test_selection_outside_the_full_profile_fails(tmp_path, capsys, cells, corners, message):
    config, build = full_profile(tmp_path)
    status = cli.main(["--config", str(config), "--build", str(build), "liberty", "--profile", "full",
                       "--cells", cells, "--corners", corners])
    assert status == 2 and message in capsys.readouterr().err
