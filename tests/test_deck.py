"""Tests of tools/deck.py: block decks assembled and run inside a command bench."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import deck  # noqa: E402

NETLIST = """* cells
.subckt hosta_int1 VDD VSS A B
M1 xota_tail A VSS VSS nfet
C1 xota_cmc B 1f
.ends
.subckt hosta_int2 VDD VSS A B
XOTA A B hosta_ota2
.ends
"""


@pytest.fixture()
def tree(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches" / "blocks").mkdir(parents=True)
    (tmp_path / "cells" / "hosta_int1.sp").write_text(".subckt hosta_int1 VDD VSS A B\n.ends\n")
    (tmp_path / "cells" / "hosta_ota.sp").write_text("* ota\n.subckt hosta_ota A B\n.ends\n")
    (tmp_path / "benches" / "blocks" / "fix.sp").write_text("* fixture\nR1 a 0 1k\n.end\n")
    (tmp_path / "benches" / "t.sp").write_text(
        "Title line\n.include ../cells/hosta_int1.sp\n.include ../cells/hosta_ota.sp\n"
        ".include blocks/fix.sp\n.param xin = 0\n.param keep = 1\nXINT1 vdd 0 a b\n+ hosta_int1\nXINT2 vdd 0 a b hosta_int2\n"
        ".control\nlet t = v(xint1.xota.tail) + v(xint2.xota.cmc) + v(xint1.xota.f$s)\n"
        ".endc\n.end\n")
    (tmp_path / "net.spice").write_text(NETLIST)
    (tmp_path / "head.spice").write_text(".param vdd=1.8\n")
    return tmp_path


def test_assemble_drops_listed_cells_and_inlines_the_rest(tree):
    out = deck.assemble(str(tree / "benches" / "t.sp"), str(tree / "head.spice"),
                        str(tree / "net.spice"), str(tree / "run.sp"), {"xin": 0.5})
    lines = open(out).read().splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == f".include {tree / 'head.spice'}"
    assert lines[2] == f".include {tree / 'net.spice'}"
    assert lines[3] == ".param xin=0.5"
    text = "\n".join(lines)
    assert ".subckt hosta_int1" not in text          # the netlist holds it
    assert ".subckt hosta_ota A B" in text            # not in the netlist: inlined
    assert "R1 a 0 1k" in text
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert ".param xin = 0" not in text and ".param keep = 1" in text


def test_assemble_points_probes_at_extracted_nets_only(tree):
    out = deck.assemble(str(tree / "benches" / "t.sp"), str(tree / "head.spice"),
                        str(tree / "net.spice"), str(tree / "run.sp"))
    text = open(out).read()
    assert "v(xint1.xota_tail)" in text and "v(xint1.xota_f$s)" in text
    assert "v(xint2.xota.cmc)" in text                # int2 is hierarchical: unchanged


def test_assemble_fails_on_a_missing_include(tree):
    (tree / "benches" / "t.sp").write_text("T\n.include blocks/none.sp\n.end\n")
    with pytest.raises(deck.DeckError):
        deck.assemble(str(tree / "benches" / "t.sp"), str(tree / "head.spice"),
                      str(tree / "net.spice"), str(tree / "run.sp"))


def test_figures_and_need():
    found = deck.figures("x\ndc_gain_db = 66.5\n# c = 1\nbad = 1.2.3\npm_deg = -4e1\n"
                         "dc_gain_db = 67\nvn_v2 = 4.1E-11\n")
    assert found == {"dc_gain_db": 67.0, "pm_deg": -40.0, "vn_v2": 4.1e-11}
    assert deck.need(found, ["pm_deg"], "t") == [-40.0]
    with pytest.raises(deck.DeckError):
        deck.need(found, ["pm_deg", "tau_ns"], "t")


def test_run_needs_the_signoff_files(tree, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(deck.DeckError):
        deck.run(str(tree / "benches" / "t.sp"), str(tree / "w"))


def test_run_fails_when_the_deck_fails(tree):
    (tree / "benches" / "q.sp").write_text(
        "Q\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"x_v = 1\"\n"
        "echo \"ERROR: q: deliberate\"\nquit 1\n.endc\n.end\n")
    with pytest.raises(deck.DeckError):
        deck.run(str(tree / "benches" / "q.sp"), str(tree / "w"), str(tree / "head.spice"),
                 str(tree / "net.spice"))
    (tree / "benches" / "r.sp").write_text(
        "R\nR1 a 0 1k\nV1 a 0 {vdd}\n.control\nop\nlet i = -i(V1)*1e3\necho \"i_ma = $&i\"\n"
        ".endc\n.end\n")
    found, _ = deck.run(str(tree / "benches" / "r.sp"), str(tree / "w"), str(tree / "head.spice"),
                        str(tree / "net.spice"))
    assert found["i_ma"] == pytest.approx(1.8)


def test_command_bench_prints_figures_and_fails_plainly(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert deck.command_bench("x", lambda work, temp: []) == 2
    monkeypatch.setenv("SIGNOFF_DIR", "/nowhere")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert deck.command_bench("x", lambda work, temp: [("t_c", temp), ("n", 2.5)]) == 0
    assert capsys.readouterr().out.splitlines() == ["t_c = -40", "n = 2.5"]

    def broken(work, temp):
        raise deck.DeckError("tone: ngspice exit 1")
    assert deck.command_bench("x", broken) == 1
    assert "tone: ngspice exit 1" in capsys.readouterr().err

    def other(work, temp):
        raise KeyError("k")
    assert deck.command_bench("x", other, (KeyError,)) == 1
