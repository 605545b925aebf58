import subprocess
from pathlib import Path

import numpy
import pytest

from vemta import characterize, sigma, spice
from vemta import config as configuration


@pytest.fixture(scope="module")
def flop_decks(kit, tmp_path_factory):
    config = configuration.load("vemta.toml")
    settings = dict(configuration.characterize_settings(config))
    netlist = Path(settings["netlist"].format(cell="sg13g2_dfrbp_1"))
    if not netlist.is_file():
        folder = tmp_path_factory.mktemp("extracted")
        subprocess.run(["signoff", "extract", "signoff/lib_ci.toml", "sg13g2_dfrbp_1", "--to", str(folder)], check=True,
                       capture_output=True)
        settings["netlist"] = str(folder / "{cell}.spice")
    corner = configuration.corners(config)["slow_1p08V_125C"]
    header = characterize.read_header(kit.root / settings["liberty"].format(header=corner.header))
    cell = characterize.find_cell(kit, settings, "sg13g2_dfrbp_1")
    return sigma.Decks(cell, corner, header, tmp_path_factory.mktemp("build"), "test"), corner


def test_a_kit_sample_keeps_its_devices_in_a_deck_of_its_own(flop_decks, kit, tmp_path):
    decks, corner = flop_decks
    first, peak = [0.06, 0.009], [2.0, 0.002]
    tasks = [decks.sample(corner.mismatch, 0, 72000, [first, peak]), decks.sample(corner.mismatch, 0, 72000, [peak]),
             decks.sample(corner.mismatch, 1, 72001, [peak]), decks.sample(corner.section, 0, 72000, [peak])]
    results, _ = spice.run_all("sample decks", tasks, kit, characterize.measure_any, tmp_path, 1)
    together, alone, other_seed, nominal = (result["values"] for result in results)

    # the same seed gives the same draw at the peak point, whether or not the deck steps another point first
    assert numpy.allclose(together[1], alone[0], rtol=1e-6, atol=1e-9)

    # another seed moves the delays by about a sigma (tens of ps at 2 ns) and the nominal cell by as much
    delays = [column for column in range(alone.shape[1]) if column % 3 == 0]
    assert numpy.max(numpy.abs(other_seed[0, delays] - alone[0, delays])) > 1e-3
    assert numpy.max(numpy.abs(nominal[0, delays] - alone[0, delays])) > 1e-3
