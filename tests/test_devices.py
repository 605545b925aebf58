import copy

import numpy
import pytest

from vemta import config as configuration
from vemta import devices, parameters, raw, spice
from vemta.kit import Kit


@pytest.fixture(scope="module")
def small():
    config = copy.deepcopy(configuration.load("vemta.toml"))
    config["devices"].update(grid=[[10.0, 1.0]], held_out=[0.42, 0.13], pairs=1,
                             fit_temperatures=[27], held_out_temperatures=[125])
    return config


@pytest.fixture(scope="module")
def simulated(small, tmp_path_factory):
    kit = Kit(small)
    text = devices.deck(small, kit, kit.nominal, "test", 1)
    folder = tmp_path_factory.mktemp("pairs")
    path, _ = spice.simulate(text, folder, kit)
    plan = devices.layout(small)
    measured = devices.measure(path, {"layout": plan.__dict__})
    return raw.read(path), measured


def hand_threshold(gate, current, target):
    for k in range(1, gate.size):
        if current[k - 1] < target <= current[k]:
            share = (numpy.log10(target) - numpy.log10(current[k - 1])) / (numpy.log10(current[k]) - numpy.log10(current[k - 1]))
            return gate[k - 1] + share * (gate[k] - gate[k - 1])
    raise AssertionError("no crossing")


@pytest.mark.parametrize("polarity, index", [("nmos", 0), ("pmos", 1)])
def test_vth_against_hand_calculation(simulated, polarity, index):
    plots, measured = simulated
    sweep = plots[0]
    current = numpy.abs(sweep.data[f"i(v{polarity[0]}0_0)"])
    hand = hand_threshold(sweep.data["v(v-sweep)"], current, 100e-9 * 10.0 / 1.0)
    assert measured["vth"][0, index, 0, 0] == pytest.approx(hand, abs=1e-6)


def test_polarities_differ_as_the_kit_does(simulated):
    _, measured = simulated
    nmos, pmos = measured["vth"][0, 0, 0, 0], measured["vth"][0, 1, 0, 0]
    # long wide devices: nmos near 0.19 V, pmos near 0.37 V at 27 C
    assert 0.1 < nmos < 0.3 and 0.3 < pmos < 0.45
    # Vth falls with temperature for both
    assert measured["vth"][1, 0, 0, 0] < nmos and measured["vth"][1, 1, 0, 0] < pmos


def test_currents_taken_at_their_biases(simulated):
    plots, measured = simulated
    corners = plots[1]
    for index, polarity in enumerate(("nmos", "pmos")):
        current = numpy.abs(corners.data[f"i(v{polarity[0]}0_0)"])
        assert measured["ioff"][0, index, 0, 0] == current[0]
        assert measured["idsat"][0, index, 0, 0] == current[1]
        assert measured["idsat"][0, index, 0, 0] > 1e3 * measured["ioff"][0, index, 0, 0]


def test_nominal_pairs_match(simulated):
    _, measured = simulated
    figures = devices.pair_figures(*(measured[name] for name in devices.MEASURED))
    assert set(figures) == set(devices.FIGURES)
    for values in figures.values():
        assert numpy.all(numpy.abs(values) < 1e-9)


def test_pair_figures_by_hand():
    vth = numpy.array([0.40, 0.39])
    idsat = numpy.array([110e-6, 90e-6])
    ilinear = numpy.array([21e-6, 19e-6])
    figures = devices.pair_figures(vth, ilinear, idsat, idsat)
    assert figures["dVth"][0] == pytest.approx(10.0)
    assert figures["dIdlin"][0] == pytest.approx(10.0)
    assert figures["dIdsat"][0] == pytest.approx(20.0)


def test_idlin_is_the_last_point_of_the_threshold_sweep(small, simulated):
    plots, measured = simulated
    sweep = plots[0]
    assert sweep.data["v(v-sweep)"][-1] == pytest.approx(small["devices"]["vdd"])
    for index, polarity in enumerate(("nmos", "pmos")):
        current = numpy.abs(sweep.data[f"i(v{polarity[0]}0_0)"])
        assert measured["ilinear"][0, index, 0, 0] == current[-1]
        # the linear-region current at 50 mV lies well below the saturation current
        assert measured["ilinear"][0, index, 0, 0] < 0.5 * measured["idsat"][0, index, 0, 0]


@pytest.fixture(scope="module")
def slopes(small, tmp_path_factory):
    kit = Kit(small)
    folder = tmp_path_factory.mktemp("sensitivity")
    path, _ = spice.simulate(devices.sensitivity_deck(small, kit, 1), folder, kit)
    measured = devices.measure_sensitivity(path, {"layout": devices.layout(small).__dict__})
    return parameters.sensitivities({**measured, "offset_step": devices.OFFSET_STEP,
                                     "width_step": devices.WIDTH_STEP, "length_step": devices.LENGTH_STEP})


def test_sensitivity_deck_steps_the_length(small):
    text = devices.sensitivity_deck(small, Kit(small), 1)
    # geometry 1 is the held-out 0.42/0.13 um; variants 5 and 6 are the length steps
    assert "xn1_5 n1_5 gate_n1_5 0 0 sg13_lv_nmos w=0.42u l=0.132u" in text
    assert "xp1_6 p1_6 gate_p1_6 vdd vdd sg13_lv_pmos w=0.42u l=0.128u" in text


def test_simulated_sensitivities_have_the_expected_sense(slopes):
    # [T, P, G]: 27 C, both polarities, the held-out 0.42/0.13 um device
    for p in (0, 1):
        # a gate offset moves Vth by itself, and lowers both currents
        assert slopes[("dVth", "vth0")][0, p, 1] == pytest.approx(1.0, abs=0.02)
        assert slopes[("dIdlin", "vth0")][0, p, 1] < 0 and slopes[("dIdsat", "vth0")][0, p, 1] < 0
        # a width change raises both currents by about as much
        assert slopes[("dIdlin", "beta")][0, p, 1] == pytest.approx(1.0, abs=0.15)
    # a longer pmos carries less linear current; at 1 um a length step does almost nothing
    assert slopes[("dIdlin", "length")][0, 1, 1] < -0.2
    assert abs(slopes[("dIdlin", "length")][0, 1, 0]) < 0.25 * abs(slopes[("dIdlin", "length")][0, 1, 1])


def test_wrong_plot_count_fails(small, simulated, tmp_path):
    kit = Kit(small)
    text = devices.deck(small, kit, kit.nominal, "test", 1).replace("foreach temperature 27 125", "foreach temperature 27")
    path, _ = spice.simulate(text, tmp_path, kit)
    with pytest.raises(devices.MeasurementError, match="2 plots, expected 4"):
        devices.measure(path, {"layout": devices.layout(small).__dict__})


def test_truncated_raw_fails(small, tmp_path):
    kit = Kit(small)
    path, _ = spice.simulate(devices.deck(small, kit, kit.nominal, "test", 1), tmp_path, kit)
    path.write_bytes(path.read_bytes()[:-7])
    with pytest.raises(raw.RawError, match="truncated"):
        devices.measure(path, {"layout": devices.layout(small).__dict__})


def test_geometry_must_be_positive(small):
    config = copy.deepcopy(small)
    config["devices"]["grid"] = [[0.0, 0.13]]
    with pytest.raises(ValueError, match="not positive"):
        devices.layout(config)
