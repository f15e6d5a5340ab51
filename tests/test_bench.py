import re
from pathlib import Path

import pytest

from bidiramp import bench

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


# thermal nodesets of the bench fixture

def schematic_npn_units(cell):
    """Instance names of the npn13G2 units in a leaf schematic, buses expanded."""
    names = []
    for line in (ROOT / "xschem" / f"{cell}.sch").read_text().splitlines():
        if not line.startswith("C {sg13g2_pr/npn13G2.sym}"):
            continue
        name = re.search(r"\bname=(\S+)", line).group(1)
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if bus:
            stem, first, last = bus.group(1), int(bus.group(2)), int(bus.group(3))
            step = 1 if last >= first else -1
            names += [f"x{stem}[{index}]".lower() for index in range(first, last + step, step)]
        else:
            names.append(f"x{name}".lower())
    return names


def subcircuit_instances():
    """Subcircuit instances of the macro files, as {parent: [(instance, cell)]}."""
    instances = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        parent = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                parent = words[1].lower()
                instances.setdefault(parent, [])
            elif words[0].lower() == ".ends":
                parent = None
            elif parent and words[0][0] in "xX":
                cell = [word for word in words[1:] if "=" not in word][-1].lower()
                instances[parent].append((words[0].lower(), cell))
    return instances


def thermal_nodes(path, cell, instances):
    leaf = ROOT / "xschem" / f"{cell}.sch"
    if leaf.is_file():
        return {f"{path}.{unit}.t" for unit in schematic_npn_units(cell)}
    nodes = set()
    for instance, child in instances.get(cell, []):
        nodes |= thermal_nodes(f"{path}.{instance}", child, instances)
    return nodes


def test_fixture_starts_every_npn13g2_cold():
    expected = thermal_nodes("xdut", "bidiramp", subcircuit_instances())
    assert expected, "no npn13G2 unit found below the macro"

    text = (ROOT / "benches" / "fixture.spice").read_text().lower()
    listed = re.findall(r"v\(([^)]+\.t)\)=0\b", text)
    assert len(listed) == len(set(listed)), "a thermal node is listed twice"

    missing = sorted(expected - set(listed))
    extra = sorted(set(listed) - expected)
    assert not missing, f"benches/fixture.spice lacks .nodeset v(NODE)=0 for {missing}"
    assert not extra, f"benches/fixture.spice names thermal nodes that no unit has: {extra}"
