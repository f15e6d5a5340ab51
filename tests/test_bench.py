import re
from pathlib import Path

import pytest

from bidiramp import bench, hierarchy

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "bench"
EXPECTED = ["nf_fwd_db", "nf_rev_db"]


def test_figures_read_once_each():
    figures = bench.read_figures(CASES / "good.log", EXPECTED)
    assert figures == {"nf_fwd_db": 4.62816, "nf_rev_db": 4.71}


@pytest.mark.parametrize("case, message", [
    ("missing.log", "no value printed for nf_rev_db"),
    ("twice.log", "printed twice"),
    ("garbled.log", "is not a number"),
    ("not_finite.log", "is not finite"),
])
def test_bad_logs_fail(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_figures(CASES / case, EXPECTED)


def test_missing_log_fails():
    with pytest.raises(OSError):
        bench.read_figures(CASES / "no_such.log", EXPECTED)


def test_windows_in_order_with_units():
    text = (CASES / "deck.cir").read_text()
    expected = [
        (10e-9, 40e-9, "rev", True),
        (40e-9, 70e-9, "fwd", True),
        (70e-9, 100e-9, "rev", False),
    ]
    found = bench.windows(text)
    assert [window[2:] for window in found] == [window[2:] for window in expected]
    for (edge, end, *_), (edge_expected, end_expected, *_) in zip(found, expected):
        assert edge == pytest.approx(edge_expected, rel=1e-12)
        assert end == pytest.approx(end_expected, rel=1e-12)
    assert bench.deck_option(text, "figures") == ["gain_db"]
    assert bench.deck_option(text, "waveform") == []


def test_compose_puts_header_first_and_code_last(tmp_path):
    text = (CASES / "deck.cir").read_text()
    composed = bench.compose(text, Path("/run/header.spice"), Path("/run/cells.spice"),
                             Path("/project"), 13)
    lines = composed.splitlines()
    assert lines[0] == "* test deck for the bench runner"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".include /project/spice/bidiramp.spice" in lines
    # the trimmed code must come after the deck's own .param line to win
    assert lines.index(".param code=13") > lines.index(".param code=8 dir=1")
    assert lines[-1] == ".end"
    assert lines.count(".end") == 1


def test_compose_without_code_keeps_the_deck_value():
    text = (CASES / "deck.cir").read_text()
    composed = bench.compose(text, Path("/h"), Path("/c"), Path("/p"), None)
    assert ".param code=8 dir=1" in composed
    assert "code=13" not in composed


def test_missing_deck_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no deck"):
        bench.run_bench(tmp_path / "none.cir", tmp_path, tmp_path / "h", tmp_path / "c",
                        tmp_path, trimmed=False)


def test_deck_without_figures_fails(tmp_path):
    deck = tmp_path / "empty.cir"
    deck.write_text("* nothing to print\n.end\n")
    with pytest.raises(bench.BenchError, match="names no figures"):
        bench.run_bench(deck, tmp_path, tmp_path / "h", tmp_path / "c", tmp_path, trimmed=False)


def test_command_without_netlist_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main([str(CASES / "deck.cir")]) == 1
    assert "no cell netlist" in capsys.readouterr().err


# units and inner nets of the macro, as the bench runner and trim picker see them

HIERARCHY = Path(__file__).parent / "cases" / "hierarchy"
TOP = ("xdut", "bidiramp")


def cells(*names):
    return [HIERARCHY / name for name in names]


def test_every_unit_of_a_schematic_core_starts_cold():
    lines = hierarchy.thermal_nodesets(cells("schematic.spice", "macro.spice"), TOP)
    assert lines == [
        ".nodeset v(xdut.xcore.xbias.xqr[1].t)=0",
        ".nodeset v(xdut.xcore.xbias.xqr[0].t)=0",
        ".nodeset v(xdut.xcore.xstagef.xq0.t)=0",
        ".nodeset v(xdut.xcore.xstagef.xq1.t)=0",
        ".nodeset v(xdut.xcore.xstager.xq0.t)=0",
        ".nodeset v(xdut.xcore.xstager.xq1.t)=0",
    ]


def test_every_unit_of_an_extracted_core_starts_cold():
    lines = hierarchy.thermal_nodesets(cells("extracted.spice", "macro.spice"), TOP)
    assert lines == [".nodeset v(xdut.xcore.x0.t)=0", ".nodeset v(xdut.xcore.x1.t)=0",
                     ".nodeset v(xdut.xcore.x3.t)=0"]


def test_core_flat_only_when_extracted():
    assert hierarchy.core_is_flat(cells("extracted.spice", "macro.spice"), "core_cell")
    assert not hierarchy.core_is_flat(cells("schematic.spice", "macro.spice"), "core_cell")


def test_inner_probes_renamed_for_an_extracted_core():
    line = "let vbf = v(xdut.xcore.xstagef.base) - v(xdut.emf) + i(l.xdut.xlef.l1)"
    assert hierarchy.flatten_probes(line) == (
        "let vbf = v(xdut.xcore.xstagef_base) - v(xdut.emf) + i(l.xdut.xlef.l1)")
    assert hierarchy.flatten_probes("v(xdut.xcore.vreff)") == "v(xdut.xcore.vreff)"
    device = "@q.xdut.xcore.xstagef.xq0.qnpn13g2[ic]"
    assert hierarchy.flatten_probes(device) == device


def test_stage_units_found_by_their_emitter_net():
    schematic = cells("schematic.spice", "macro.spice")
    assert hierarchy.units_with_emitter(schematic, "emf", TOP) == [
        "xdut.xcore.xstagef.xq0", "xdut.xcore.xstagef.xq1"]
    assert hierarchy.units_with_emitter(schematic, "EMR", TOP) == [
        "xdut.xcore.xstager.xq0", "xdut.xcore.xstager.xq1"]
    assert hierarchy.units_with_emitter(cells("extracted.spice", "macro.spice"), "emr", TOP) == [
        "xdut.xcore.x1"]


def test_stage_tokens_expand_to_vectors_and_sums():
    text = "save {units emf ic}\nlet i_f = {sum emf ic}"
    expanded = hierarchy.expand_stage_tokens(text, cells("schematic.spice", "macro.spice"), TOP)
    assert expanded == (
        "save @q.xdut.xcore.xstagef.xq0.qnpn13g2[ic] @q.xdut.xcore.xstagef.xq1.qnpn13g2[ic]\n"
        "let i_f = (@q.xdut.xcore.xstagef.xq0.qnpn13g2[ic] + @q.xdut.xcore.xstagef.xq1.qnpn13g2[ic])")


def test_emitter_net_without_units_fails():
    with pytest.raises(hierarchy.HierarchyError, match="no npn13G2 unit has its emitter on rfb"):
        hierarchy.units_with_emitter(cells("extracted.spice", "macro.spice"), "rfb", TOP)


def test_macro_missing_from_the_cells_fails():
    with pytest.raises(hierarchy.HierarchyError, match="no subcircuit bidiramp"):
        hierarchy.npn_units(cells("schematic.spice"), TOP)


def test_subcircuit_defined_twice_fails():
    with pytest.raises(hierarchy.HierarchyError, match="defined twice"):
        hierarchy.subcircuits(cells("schematic.spice", "schematic.spice"))


def test_real_macro_has_every_unit_of_the_schematics():
    units = hierarchy.npn_units([ROOT / "spice" / "bidiramp.spice", ROOT / "spice" / "bda_core.spice"]
                                + [ROOT / "build" / "xschem" / f"{cell}.spice"
                                   for cell in ("bda_ctrl", "bda_bias", "bda_header", "bda_stage")])
    schematic = 0
    for cell in ("bda_stage", "bda_bias"):
        for line in (ROOT / "xschem" / f"{cell}.sch").read_text().splitlines():
            if line.startswith("C {sg13g2_pr/npn13G2.sym}"):
                name = re.search(r"\bname=(\S+)", line).group(1)
                bus = re.fullmatch(r"\w+\[(\d+):(\d+)\]", name)
                count = abs(int(bus.group(1)) - int(bus.group(2))) + 1 if bus else 1
                schematic += count * (2 if cell == "bda_stage" else 1)
    assert len(units) == schematic
