import numpy
import pytest

from vemta import raw, spice

DIVIDER = """* divider {value}
v1 in 0 1
r1 in mid 1k
r2 mid 0 {value}
.control
set num_threads=1
set filetype=binary
op
write out.raw
.endc
.end
"""


def measure_mid(path, task):
    return {"mid": raw.read(path)[0].data["v(mid)"]}


def test_simulate_reads_raw_and_counts_time(kit, tmp_path):
    path, seconds = spice.simulate(DIVIDER.format(value="1k"), tmp_path / "run", kit)
    assert raw.read(path)[0].data["v(mid)"][0] == pytest.approx(0.5)
    assert seconds >= 0
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_broken_deck_fails_with_deck_and_log(kit, tmp_path):
    deck = DIVIDER.format(value="1k").replace("r2 mid 0 1k", "x2 mid 0 no_such_subckt")
    with pytest.raises(spice.SimulationError) as caught:
        spice.simulate(deck, tmp_path / "run", kit)
    text = str(caught.value)
    assert "deck.sp" in text and "run.log" in text


def test_deck_without_raw_fails(kit, tmp_path):
    deck = DIVIDER.format(value="1k").replace("write out.raw", "")
    with pytest.raises(spice.SimulationError, match="wrote no out.raw"):
        spice.simulate(deck, tmp_path / "run", kit)


def tasks_for(values, tmp_path):
    return [{"key": f"k{index}", "deck": DIVIDER.format(value=value), "label": f"r2 = {value}",
             "cache": str(tmp_path / "cache" / f"k{index}.npz")} for index, value in enumerate(values)]


def test_pool_resumes_from_cache(kit, tmp_path):
    tasks = tasks_for(["1k", "3k"], tmp_path)
    spice.save_atomic(tasks[0]["cache"], {"mid": numpy.array([0.25]), "core_seconds": numpy.array(0.0)})
    results, counts = spice.run_all("test", tasks, kit, measure_mid, tmp_path / "work", 2)
    assert counts["cached"] == 1 and counts["simulated"] == 1
    # the cached value is taken as it was written, not simulated again
    assert results[0]["mid"][0] == 0.25
    assert results[1]["mid"][0] == pytest.approx(0.75)
    assert not list((tmp_path / "cache").glob(".*.tmp"))


def test_pool_failure_stops_stage_and_keeps_nothing(kit, tmp_path):
    tasks = tasks_for(["1k", "1k"], tmp_path)
    tasks[1]["deck"] = tasks[1]["deck"].replace("r2 mid 0 1k", "r2 mid 0")
    with pytest.raises(spice.SimulationError):
        spice.run_all("test", tasks, kit, measure_mid, tmp_path / "work", 2)
    assert not (tmp_path / "cache" / "k1.npz").exists()


def test_failed_run_in_the_pool_keeps_its_own_deck_and_log(kit, tmp_path):
    # one worker runs the broken deck and then a good one, which must not overwrite what is kept
    tasks = tasks_for(["1k", "1k"], tmp_path)
    tasks[0]["deck"] = tasks[0]["deck"].replace("r2 mid 0 1k", "r2 mid 0")
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_all("test", tasks, kit, measure_mid, tmp_path / "work", 1)
    kept = tmp_path / "work" / "failed" / "k0"
    assert str(kept / "deck.sp") in str(caught.value) and tasks[0]["label"] in str(caught.value)
    assert (kept / "deck.sp").read_text() == tasks[0]["deck"]
    assert (kept / "run.log").is_file()


def failing_measure(path, task):
    raise ValueError("no crossing")


def test_measurement_failure_keeps_deck_and_log(kit, tmp_path):
    tasks = tasks_for(["1k"], tmp_path)
    with pytest.raises(spice.SimulationError, match="no crossing"):
        spice.run_all("test", tasks, kit, failing_measure, tmp_path / "work", 1)
    assert (tmp_path / "work" / "failed" / "k0" / "deck.sp").is_file()
    assert (tmp_path / "work" / "failed" / "k0" / "run.log").is_file()
    assert not (tmp_path / "cache" / "k0.npz").exists()


def test_core_seconds_against_wall_time(kit, tmp_path):
    import time

    deck = DIVIDER.format(value="1k").replace("op\n", "dc v1 0 1 1e-5\n")
    started = time.monotonic()
    _, seconds = spice.simulate(deck, tmp_path / "run", kit)
    wall = time.monotonic() - started
    # one thread: processor time may not exceed the wall time, and the sweep keeps it busy most of that time
    assert 0.5 * wall < seconds <= wall * 1.05


RECOVERED = """Warning: singular matrix:  check nodes xcell.net12 and vvss#branch

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


def test_singular_matrix_that_stepping_resolves_is_no_error():
    assert spice.log_errors(RECOVERED) == []
    assert spice.log_errors(RECOVERED + "Reference value : 1e-9 Warning: singular matrix:  check nodes a and b\n"
                            "Note: Dynamic gmin stepping completed\n") == []


def test_singular_matrix_left_unresolved_is_an_error():
    text = RECOVERED + "Warning: singular matrix:  check nodes xcell.net3 and vvss#branch\nNote: Starting source stepping\n"
    assert spice.log_errors(text) == ["Warning: singular matrix:  check nodes xcell.net3 and vvss#branch"]
    assert spice.log_errors("Warning: singular matrix: check nodes a and b\n") != []


def test_other_errors_stand_beside_a_resolved_singular_matrix():
    assert spice.log_errors(RECOVERED + "Error: timestep too small\n") == ["Error: timestep too small"]

