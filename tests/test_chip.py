import pytest

from omegapole import chip
from omegapole.kit import KitError

from conftest import CASES, ROOT


def test_first_chip_loads_with_the_locked_corners():
    uc1 = chip.load(ROOT / "chips" / "uc1.toml", ROOT)
    assert uc1.kit == "ihp-sg13g2"
    assert uc1.ibias == pytest.approx(5e-6)
    assert uc1.cl == pytest.approx(100e-12)
    assert [c.name for c in uc1.corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert uc1.corner("ss_hot").vin == 3.0 and uc1.corner("ss_hot").temp == 85


def test_missing_chip_file_fails():
    with pytest.raises(chip.ChipError, match="not found"):
        chip.load(CASES / "chips" / "absent.toml", ROOT)


def test_garbled_chip_file_fails():
    with pytest.raises(chip.ChipError):
        chip.load(CASES / "chips" / "garbled.toml", ROOT)


def test_missing_section_fails():
    with pytest.raises(chip.ChipError, match=r"\[output\]"):
        chip.load(CASES / "chips" / "no_output.toml", ROOT)


def test_text_where_a_number_belongs_fails():
    with pytest.raises(chip.ChipError, match="vout_v"):
        chip.load(CASES / "chips" / "text_value.toml", ROOT)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        chip.load(CASES / "chips" / "wrong_kit.toml", ROOT)


def test_unknown_corner_name_fails():
    uc1 = chip.load(ROOT / "chips" / "uc1.toml", ROOT)
    with pytest.raises(chip.ChipError, match="sf_hot"):
        uc1.corner("sf_hot")
