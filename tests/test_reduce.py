"""Tests of tools/reduce_caps.py: parallel capacitors summed, small couplings moved to
ground with their value kept on each net, supplies and large couplings kept, and what it
refuses."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import reduce_caps as rc  # noqa: E402

NET = """* cell, merged
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 w=5 l=1
C0 A B 0.5f
C1 B A 0.7f
C2 A G 5e-17
C3 G VDD 2e-17
C4 G VSS 1e-15
C5 VSS B 3e-16
.ends cell
"""


def caps(text):
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Cc":
            out[tuple(f[1:3])] = rc.farads(f[3])
    return out


def test_farads_reads_prefixes():
    assert rc.farads("1.5e-15") == pytest.approx(1.5e-15)
    assert rc.farads("2.3f") == pytest.approx(2.3e-15)
    assert rc.farads("0.1p") == pytest.approx(1e-13)
    assert rc.farads("4fF") == pytest.approx(4e-15)


def test_farads_refuses_garbage():
    with pytest.raises(rc.ReduceError):
        rc.farads("big")


def test_sums_parallel_and_grounds_small():
    text, summary = rc.reduce_netlist(NET, 1e-16)
    c = caps(text)
    # C0 and C1 in parallel, kept as one coupling of 1.2 fF
    assert c[("A", "B")] == pytest.approx(1.2e-15)
    # C2 under 0.1 fF moves to ground on both of its nets
    assert ("A", "G") not in c
    assert c[("A", "VSS")] == pytest.approx(5e-17)
    assert c[("G", "VSS")] == pytest.approx(1e-15 + 5e-17)
    # a capacitor to a supply is kept whatever its value
    assert c[("G", "VDD")] == pytest.approx(2e-17)
    assert c[("B", "VSS")] == pytest.approx(3e-16)
    assert "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=5 l=1" in text
    assert summary == [(6, 5, 2, 1)]


def test_keeps_total_capacitance_of_each_net():
    text, _ = rc.reduce_netlist(NET, 1e-15)
    c = caps(text)
    total = lambda net, cc: sum(v for k, v in cc.items() if net in k)  # noqa: E731
    before = caps(NET)
    before_a = sum(v for k, v in before.items() if "A" in k)
    assert total("A", c) == pytest.approx(before_a)


def test_refuses_a_subckt_without_vss():
    with pytest.raises(rc.ReduceError):
        rc.reduce_netlist(".subckt cell A B\nC0 A B 1f\n.ends cell\n", 1e-16)


def test_refuses_continued_capacitor_lines():
    with pytest.raises(rc.ReduceError):
        rc.reduce_netlist(".subckt cell A VSS\nC0 A VSS\n+ 1f\n.ends cell\n", 1e-16)


def test_refuses_an_open_subckt():
    with pytest.raises(rc.ReduceError):
        rc.reduce_netlist(".subckt cell A VSS\nC0 A VSS 1f\n", 1e-16)
