"""Model headers of the crossed corners."""

import pytest

from bidiramp import corners

# MOS, resistor, capacitor, HBT, temperature, supply
CROSSED = {
    "slow_cold_high_supply": ("ss", "wcs", "wcs", "wcs", -40, 1.575),
    "fast_hot_low_supply": ("ff", "bcs", "bcs", "bcs", 85, 1.425),
    "slow_transistors_fast_passives": ("ss", "bcs", "bcs", "wcs", 27, 1.5),
    "slow_transistors_fast_passives_cold_low_supply": ("ss", "bcs", "bcs", "wcs", -40, 1.425),
    "fast_transistors_slow_passives": ("ff", "wcs", "wcs", "bcs", 27, 1.5),
    "fast_transistors_slow_passives_hot_high_supply": ("ff", "wcs", "wcs", "bcs", 85, 1.575),
}


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    return folder


def test_every_crossed_corner_is_listed():
    assert sorted(corners.CROSSED_CORNERS) == sorted(CROSSED)
    assert not set(corners.CROSSED_CORNERS) & set(corners.CORNERS)


@pytest.mark.parametrize("name", sorted(CROSSED))
def test_crossed_header(name, models):
    mos, resistor, capacitor, hbt, temperature, supply = CROSSED[name]
    lines = corners.header_text(name, pdk_root=models.parents[3]).splitlines()
    assert f".lib {models / 'cornerMOSlv.lib'} mos_{mos}" in lines
    assert f".lib {models / 'cornerMOShv.lib'} mos_{mos}" in lines
    assert f".lib {models / 'cornerRES.lib'} res_{resistor}" in lines
    assert f".lib {models / 'cornerCAP.lib'} cap_{capacitor}" in lines
    assert f".lib {models / 'cornerHBT.lib'} hbt_{hbt}" in lines
    assert f".temp {temperature:g}" in lines
    assert f".param vdd={supply:g}" in lines
    assert len([line for line in lines if line.startswith(".lib")]) == 6
    assert not any(line.startswith(".option seed") for line in lines)


def test_locked_corners_unchanged(models):
    lines = corners.header_text("slow", pdk_root=models.parents[3]).splitlines()
    assert f".lib {models / 'cornerRES.lib'} res_wcs" in lines
    assert ".temp -40" in lines
    assert ".param vdd=1.425" in lines


def test_unknown_corner_fails(models):
    with pytest.raises(ValueError, match="unknown corner 'slow_hot'"):
        corners.header_text("slow_hot", pdk_root=models.parents[3])
