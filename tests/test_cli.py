import json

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
