import pytest

from vemta import config as configuration
from vemta.kit import Kit, KitError, library_sections, loaded_sections


def settings(**kit):
    base = {"name": "ihp-sg13g2", "models": "libs.tech/ngspice/models/cornerMOSlv.lib",
            "spiceinit": "libs.tech/ngspice/.spiceinit", "nominal": "mos_tt", "mismatch": "mos_tt_mismatch"}
    base.update(kit)
    return {"kit": base}


def test_kit_sections_found():
    kit = Kit(settings())
    assert {"mos_tt", "mos_tt_mismatch", "mos_ss_mismatch", "mos_ff_mismatch", "mos_tt_stat"} <= set(kit.sections)
    assert "sg13g2_moslv_mod_mismatch.lib" in kit.sections["mos_tt_mismatch"]


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="kit 'nokit' not found"):
        Kit(settings(name="nokit"))


def test_unknown_section_fails():
    with pytest.raises(KitError, match="no section 'mos_xx_mismatch'"):
        Kit(settings(mismatch="mos_xx_mismatch"))


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit(settings())


def test_report_line_names_every_section(tmp_path):
    kit = Kit(settings())
    deck = f"title\n{kit.library_line('mos_tt')}\n{kit.library_line('mos_tt_mismatch')}\n"
    lines = kit.describe(deck)
    assert len(lines) == 2
    assert lines[0].startswith("cornerMOSlv.lib mos_tt ")
    assert "sg13g2_moslv_mismatch.lib" in lines[1]
    assert [section for _, section in loaded_sections(deck)] == ["mos_tt", "mos_tt_mismatch"]


def test_library_sections_parse(tmp_path):
    path = tmp_path / "corner.lib"
    path.write_text(".LIB one\n.include a.lib\n.ENDL one\n* .lib commented\n.lib two\n.endl two\n")
    assert library_sections(path) == {"one": ["a.lib"], "two": []}


def test_config_missing_file_fails(tmp_path):
    with pytest.raises(configuration.ConfigError, match="no such configuration"):
        configuration.load(tmp_path / "absent.toml")


def test_config_garbled_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[kit\nname = 1\n")
    with pytest.raises(configuration.ConfigError):
        configuration.load(path)


def test_config_missing_section_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text("[kit]\nname = 'ihp-sg13g2'\n")
    with pytest.raises(configuration.ConfigError, match=r"\[devices\]"):
        configuration.load(path)


def test_unknown_profile_fails():
    config = configuration.load("vemta.toml")
    with pytest.raises(configuration.ConfigError, match="unknown profile 'nightly'"):
        configuration.profile(config, "nightly")
    assert configuration.profile(config, "ci").samples == 200
    assert configuration.profile(config, "full").samples == 520


def test_seed_replaces_the_profile_seed():
    config = configuration.load("vemta.toml")
    assert configuration.profile(config, "ci", seed=31000).seed == 31000
    assert configuration.profile(config, "ci").seed == config["profile"]["ci"]["seed"]


@pytest.mark.parametrize("seed", [-1, "31000", 3.5])
def test_garbled_seed_fails(seed):
    with pytest.raises(configuration.ConfigError, match="seed"):
        configuration.profile(configuration.load("vemta.toml"), "ci", seed=seed)


def test_run_stages_follow_the_profile():
    config = configuration.load("vemta.toml")
    from vemta.cli import STAGES

    known = list(STAGES)
    assert configuration.stages(config, "ci", known)[-6:] == ["characterize", "sigma", "liberty", "proof", "verify", "report"]
    assert configuration.stages(config, "full", known) == known


@pytest.mark.parametrize("chosen", [["devices", "audit"], ["liberty", "characterize"], ["liberty", "sigma"], ["report", "liberty"], []])
def test_unknown_or_reordered_stages_fail(chosen):
    config = configuration.load("vemta.toml")
    config["profile"]["ci"]["stages"] = chosen
    with pytest.raises(configuration.ConfigError, match="stages"):
        configuration.stages(config, "ci", ["devices", "fit", "inject", "characterize", "sigma", "liberty", "verify", "report"])


def test_selection_narrows_the_profile():
    config = configuration.load("vemta.toml")
    cells, corners, _ = configuration.profile_selection(config, "full", ["sg13g2_dfrbpq_2", "sg13g2_dfrbp_2"],
                                                        ["slow_1p08V_125C"])
    assert cells == ["sg13g2_dfrbp_2", "sg13g2_dfrbpq_2"] and [corner.name for corner in corners] == ["slow_1p08V_125C"]
    cells, corners, _ = configuration.profile_selection(config, "ci")
    assert cells == ["sg13g2_dfrbp_1"] and [corner.name for corner in corners] == ["slow_1p08V_125C"]


@pytest.mark.parametrize("cells, corners, message", [
    (["sg13g2_dfrbp_2"], ["slow_1p08V_125C"], "no cell sg13g2_dfrbp_2"),
    (["sg13g2_dfrbp_1"], ["typ_1p20V_25C"], "no corner typ_1p20V_25C"),
])
def test_selection_outside_the_profile_fails(cells, corners, message):
    with pytest.raises(configuration.ConfigError, match=message):
        configuration.profile_selection(configuration.load("vemta.toml"), "ci", cells, corners)


@pytest.mark.parametrize("cells, corners", [(None, None), (["sg13g2_dfrbp_2"], None), (None, ["slow_1p08V_125C"])])
def test_fragmented_profile_needs_cells_and_corners(cells, corners):
    with pytest.raises(configuration.ConfigError, match="--cells and --corners"):
        configuration.profile_selection(configuration.load("vemta.toml"), "full", cells, corners)
