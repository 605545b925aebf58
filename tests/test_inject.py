import pytest

from vemta import config as configuration
from vemta import inject, mismatch
from vemta.kit import Kit
from vemta.pelgrom import FitError


def test_truncation_factor_is_taken_out():
    assert inject.truncation_error(mismatch.TRUNCATED_SIGMA * 2.0, 0.0, 2.0, 0.0)[0] == pytest.approx(0.0, abs=1e-12)
    # a model that realizes the full sigma reads 1 / 0.98658 - 1 high
    assert inject.truncation_error(1.0, 0.0, 1.0, 0.0)[0] == pytest.approx(0.0136, abs=2e-4)


def test_error_combines_both_standard_errors():
    error = inject.truncation_error(mismatch.TRUNCATED_SIGMA, 0.03 * mismatch.TRUNCATED_SIGMA, 1.0, 0.04)[1]
    assert error == pytest.approx(0.05, rel=1e-9)


def test_sample_deck_applies_the_include_to_every_transistor(tmp_path):
    config = configuration.load("vemta.toml")
    include = tmp_path / "mismatch.lib"
    include.write_text("* stand-in\n")
    text, plan = inject.sample_deck(config, Kit(config), include, 0, 7)
    transistors = 2 * 2 * plan.pairs
    assert text.count("vemta_vth0_nmos(0.42, 0.13, vemta_temp)") == transistors // 2
    assert text.count("vemta_beta_pmos(0.42, 0.13, vemta_temp)") == transistors // 2
    assert text.count("\nvdvth_") == transistors
    assert text.count("{vemta_length_nmos(vemta_temp) * ") == transistors // 2
    assert text.count("{vemta_length_pmos(vemta_temp) * ") == transistors // 2
    assert text.count("\n.param dlen_") == transistors
    assert text.count(" + dlen_") == transistors

    # the draw's rows go to the gate offset, beta and length, in transistor order
    _, _, listed, _ = inject.rewritten(config)
    draws = mismatch.draw(3 * transistors, 7).reshape(3, transistors)
    for k in (0, transistors - 1):
        item = listed[k]
        polarity = item.polarity
        assert f".param {item.dvth} = {{vemta_vth0_{polarity}(0.42, 0.13, vemta_temp) * {draws[0, k]:.12g}}}" in text
        assert f".param {item.wfac} = {{1 + vemta_beta_{polarity}(0.42, 0.13, vemta_temp) * {draws[1, k]:.12g}}}" in text
        assert f".param {item.dlen} = {{vemta_length_{polarity}(vemta_temp) * {draws[2, k]:.12g}}}" in text
    assert f".include {include.resolve()}" in text
    assert "alterparam vemta_temp = $temperature" in text
    again, _ = inject.sample_deck(config, Kit(config), include, 0, 7)
    other, _ = inject.sample_deck(config, Kit(config), include, 0, 8)
    assert again == text and other != text


def test_missing_model_fails(tmp_path):
    config = configuration.load("vemta.toml")
    profile = configuration.profile(config, "ci")
    with pytest.raises(FitError, match="run 'vemta fit' first"):
        inject.run(config, Kit(config), profile, tmp_path, 1)
