"""The wide-line space check (the kit's Mn.e) on small layouts drawn here, and on the core."""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from bidiramp import wide_space

ROOT = Path(__file__).resolve().parents[1]
DBU = 0.001
METAL2 = (10, 0)
METAL3 = (30, 0)


def box(x1, y1, x2, y2):
    return kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def write(path, shapes, layer=METAL2):
    """a GDS with one top cell holding the boxes, each (x1, y1, x2, y2) in um, on layer"""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    index = layout.layer(*layer)
    for shape in shapes:
        top.shapes(index).insert(box(*shape))
    layout.write(str(path))
    return path


def lines(gap, width_a=1.0, width_b=1.0, run=3.0):
    """two horizontal lines gap apart, the upper one run long and the lower one longer"""
    return [(0.0, 0.0, run + 2.0, width_a), (1.0, width_a + gap, 1.0 + run, width_a + gap + width_b)]


def count(path):
    return sum(len(places) for places in wide_space.check(path)[1].values())


def test_rule_and_layers_come_from_the_kit():
    assert wide_space.kit_rule() == (0.24, 0.39, 1.0)
    assert wide_space.kit_layers() == {"metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
                                       "metal5": (67, 0)}


@pytest.mark.parametrize("shapes, expected", [
    (lines(0.23), 1),                                 # two wide lines
    (lines(0.24), 0),                                 # at the rule's space
    (lines(0.23, width_b=0.2), 1),                    # one wide line is enough
    (lines(0.23, width_a=0.39, width_b=0.39), 0),     # 0.39 um is not wider than 0.39 um
    (lines(0.23, width_a=0.395, width_b=0.2), 1),     # one grid step wider is
    (lines(0.23, run=1.0), 0),                        # a run of 1.0 um is not more than 1.0 um
    (lines(0.23, run=1.1), 1),
])
def test_spaces_beside_wide_lines(tmp_path, shapes, expected):
    assert count(write(tmp_path / "case.gds", shapes)) == expected


def test_space_reported_with_its_metal_place_and_figure(tmp_path):
    rule, found = wide_space.check(write(tmp_path / "case.gds", lines(0.23), layer=METAL3))
    assert rule == (0.24, 0.39, 1.0)
    assert found["metal2"] == []
    [(x, y, space)] = found["metal3"]
    assert (x, y, space) == pytest.approx((2.5, 1.115, 0.23))


def test_main_exits_one_on_a_violation_and_zero_without(tmp_path, capsys):
    assert wide_space.main([str(write(tmp_path / "bad.gds", lines(0.23)))]) == 1
    out = capsys.readouterr().out
    assert "M2.e: 1 spaces under 0.24 um" in out
    assert out.splitlines()[-1].startswith("wide-line space FAIL: 1 violations")
    assert wide_space.main([str(write(tmp_path / "good.gds", lines(0.24)))]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("wide-line space PASS: 0 violations")


@pytest.mark.parametrize("make", [
    lambda tmp: tmp / "missing.gds",                                   # no file
    lambda tmp: write(tmp / "no_metal.gds", [(0, 0, 5, 5)], layer=(8, 0)),  # Metal1 only
])
def test_main_exits_two_when_it_cant_run(tmp_path, capsys, make):
    assert wide_space.main([str(make(tmp_path))]) == 2
    assert "can't run" in capsys.readouterr().out


def test_main_exits_two_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert wide_space.main([str(write(tmp_path / "good.gds", lines(0.24)))]) == 2
    assert "can't run" in capsys.readouterr().out


def test_core_drawn_with_strips_at_the_emitter_pads_fails(tmp_path):
    """The planted fault: the core's layout script, patched to start its strips 1.0 um from the
    emitters, drawn by Magic in a copy"""
    if not shutil.which("magic"):
        pytest.fail("magic is not on PATH")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/strips_at_emitter_pad.patch")],
                   cwd=tmp_path, check=True)
    (tmp_path / "build/layout").mkdir(parents=True)
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/bda_core.tcl"],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=300)
    _, found = wide_space.check(tmp_path / "build/layout/bda_core.gds")
    assert found["metal2"], "no M2.e space found in the patched core"
    assert all(0.21 <= space < 0.24 for _, _, space in found["metal2"])
    assert not any(found[metal] for metal in ("metal3", "metal4", "metal5"))
