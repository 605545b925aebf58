import numpy
import pytest

from vemta import characterize, sigma, spice


@pytest.fixture(scope="module")
def flop_decks(tmp_path_factory, slow_cell):
    cell, corner, header = slow_cell("sg13g2_dfrbp_1")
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
