import json
from pathlib import Path

from vemta import cli


def test_manifest_keeps_the_runs_of_earlier_parts(tmp_path):
    cli.update_manifest(tmp_path, "full", "sigma", {"core_seconds": 1, "runs": {"slow/cell_a": {"core_seconds": 1}}})
    cli.update_manifest(tmp_path, "full", "sigma", {"core_seconds": 2, "runs": {"slow/cell_b": {"core_seconds": 2}}})
    cli.update_manifest(tmp_path, "full", "sigma", {"core_seconds": 3, "runs": {"slow/cell_a": {"core_seconds": 3}}})
    stage = json.loads(cli.manifest_path(tmp_path, "full").read_text())["stages"]["sigma"]
    # the newest run of a part replaces its older one, and the totals are the last invocation's
    assert stage["runs"] == {"slow/cell_a": {"core_seconds": 3}, "slow/cell_b": {"core_seconds": 2}}
    assert stage["core_seconds"] == 3


def test_stage_without_runs_is_replaced(tmp_path):
    cli.update_manifest(tmp_path, "ci", "fit", {"passed": False})
    cli.update_manifest(tmp_path, "ci", "fit", {"passed": True})
    assert json.loads(cli.manifest_path(tmp_path, "ci").read_text())["stages"]["fit"] == {"passed": True}


def test_rebuild_of_a_profile_without_fragments_fails(capsys):
    for command in ("power", "constraints"):
        assert cli.main(["--build", "build/none", command, "--profile", "ci"]) == 2
        assert "writes no fragments" in capsys.readouterr().err


def test_rebuild_of_a_missing_fragment_fails(tmp_path, capsys):
    text = Path("vemta.toml").read_text().replace('fragments = "lib"', f'fragments = "{tmp_path}"')
    config = tmp_path / "vemta.toml"
    config.write_text(text)
    assert cli.main(["--config", str(config), "--build", str(tmp_path / "build"), "constraints", "--cells",
                     "sg13g2_dfrbp_1", "--corners", "slow_1p08V_125C"]) == 2
    assert "no fragment to rebuild" in capsys.readouterr().err
