import subprocess
from pathlib import Path

import pytest

from vemta import characterize
from vemta import config as configuration
from vemta.kit import Kit


@pytest.fixture(scope="module")
def kit():
    return Kit(configuration.load("vemta.toml"))


@pytest.fixture(scope="module")
def slow_cell(kit, tmp_path_factory):
    """A kit cell on its layout extracted with capacitors, the slow corner and that corner's shipped header."""
    def made(name, configuration_file="signoff/lib_ci.toml"):
        config = configuration.load("vemta.toml")
        settings = dict(configuration.characterize_settings(config))
        if not Path(settings["netlist"].format(cell=name)).is_file():
            folder = tmp_path_factory.mktemp("extracted")
            subprocess.run(["signoff", "extract", configuration_file, name, "--to", str(folder)], check=True,
                           capture_output=True)
            settings["netlist"] = str(folder / "{cell}.spice")
        corner = configuration.corners(config)["slow_1p08V_125C"]
        header = characterize.read_header(kit.root / settings["liberty"].format(header=corner.header))
        return characterize.find_cell(kit, settings, name), corner, header

    return made


def answered(process, rows):
    """A characterisation process driven to its end, with rows(task) standing in for each deck's result."""
    tasks = next(process)
    try:
        while True:
            tasks = process.send([rows(task) for task in tasks])
    except StopIteration as stop:
        return stop.value
