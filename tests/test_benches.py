import re
from pathlib import Path

import pytest

from coquina import model, trim

ROOT = Path(__file__).resolve().parents[1]
BENCHES = sorted(path.name for path in (ROOT / "benches").iterdir() if path.suffix in (".sp", ".inc"))

# the supply source, the bond's ground and the off-chip RF source alone reach the bench ground
GROUNDED = re.compile(r"^(vsupply\w*|lground|vrf\w*|rrf)$")

INNER_LET = re.compile(r"^let \w+ = (.*)$")
INNER_NODE = re.compile(r"\bv\((xdut\.[\w.]+)\)")


def circuit_lines(text):
    """Element lines outside .control, with continuations joined."""
    lines, inside = [], False
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if line.lower().startswith(".control"):
            inside = True
        elif line.lower().startswith(".endc"):
            inside = False
        elif line.startswith("+") and lines and not inside:
            lines[-1] += " " + line[1:].strip()
        elif line and not inside and line[0] not in "*.":
            lines.append(line)
    return lines


def nodes(words):
    kind = words[0][0].lower()
    if kind in "rclvi":
        return words[1:3]
    if kind in "eg":
        return words[1:5]
    if kind == "x":
        ports = [word for word in words[1:] if "=" not in word]
        return ports[:-1]
    raise ValueError(f"no rule for the nodes of {words[0]}")


def grounded(text):
    return [line.split()[0] for line in circuit_lines(text) if "0" in nodes(line.split())]


def unreferenced(text):
    """Control lets that read one node inside the IP without its vss."""
    lets = [match.group(1) for match in map(INNER_LET.match, text.splitlines()) if match]
    return [expression for expression in lets
            if len(INNER_NODE.findall(expression)) == 1 and not expression.endswith("- v(vss)")]


@pytest.mark.parametrize("bench", BENCHES)
def test_only_the_bond_and_rf_source_reach_the_bench_ground(bench):
    elements = grounded((ROOT / "benches" / bench).read_text())
    assert [name for name in elements if not GROUNDED.match(name.lower())] == []


def test_ground_rule_catches_an_element_on_the_bench_ground():
    text = "vsupply vdd_source 0 {vdd}\niref 0 ibias 100u\nxrload outp outn 0 rppd w=1u l=38.65u\n"
    assert grounded(text) == ["vsupply", "iref", "xrload"]
    assert grounded("etrim2 trim2_source vss vdd 0 {floor(code/4)}\n") == ["etrim2"]


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_reads_inner_nodes_against_vss(bench):
    assert unreferenced((ROOT / "benches" / bench).read_text()) == []


def test_model_and_trim_decks_read_inner_nodes_against_vss():
    rx_file = ROOT / "spice" / "rx.spice"
    rf_deck = model.rf_deck("header.spice", "cells.spice", rx_file)
    for deck in (rf_deck, model.cp_deck("header.spice", "cells.spice", rx_file),
                 trim.deck_text("header.spice", "cells.spice")):
        assert unreferenced(deck) == []
    assert "let port = v(rfin)\n" in rf_deck and "let cg_source = v(rfin) - v(vss)\n" in rf_deck


def test_cp_probes_return_to_vss():
    deck = model.cp_deck("header.spice", "cells.spice", ROOT / "spice" / "rx.spice")
    probes = re.findall(r"^iprobe_\w (\S+) xdut\.gm_out\w ", deck, re.MULTILINE)
    assert probes == ["vss", "vss"]


def test_reference_rule_catches_a_bare_inner_node():
    text = ("let tank_p = v(xdut.lna_outp)\n"
            "let tank = v(xdut.lna_outp) - v(xdut.lna_outn)\n"
            "let gate_p = v(xdut.xcore.xquad.gate_p) - v(vss)\n"
            "let port = v(rfin)\n")
    assert unreferenced(text) == ["v(xdut.lna_outp)"]
