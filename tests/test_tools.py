"""Tests of the table tools' own helpers (tools/gmid.py, tools/delay.py, tools/ron.py): the
gm/ID look-up, the crossing finder, the on-resistance from a current, and the failure of a
broken simulation (one short ngspice run)."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import delay  # noqa: E402
import gmid  # noqa: E402
import ron  # noqa: E402


def rows(gm_ids, l=1.0):
    return [{"l_um": l, "vgs_v": 0.1 * k, "gm_id": g, "id_w_a_um": 1e-6 * k}
            for k, g in enumerate(gm_ids)]


def test_at_gmid_interpolates():
    r = rows([25, 20, 15, 10, 5])
    assert gmid.at_gmid(r, 1.0, 12.5, "id_w_a_um") == pytest.approx(2.5e-6)
    assert gmid.at_gmid(list(reversed(r)), 1.0, 12.5, "vgs_v") == pytest.approx(0.25)


def test_at_gmid_takes_crossing_nearest_strong_inversion():
    r = rows([25, 14, 16, 10, 5])  # a kink: 15 crossed three times
    assert gmid.at_gmid(r, 1.0, 15, "vgs_v") == pytest.approx(0.2 + 0.1 * 1 / 6)


def test_at_gmid_missing():
    with pytest.raises(gmid.SimError, match="no rows"):
        gmid.at_gmid(rows([20, 10]), 2.0, 15, "vgs_v")
    with pytest.raises(gmid.SimError, match="not reached"):
        gmid.at_gmid(rows([20, 10]), 1.0, 30, "vgs_v")


def test_crossing_direction_and_interpolation():
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]
    assert delay.crossing(t, v, 0.5, True, -1) == pytest.approx(0.5)
    assert delay.crossing(t, v, 0.5, False, -1) == pytest.approx(1.5)
    assert delay.crossing(t, v, 0.25, True, 1.0) == pytest.approx(2.25)
    with pytest.raises(gmid.SimError, match="no rising"):
        delay.crossing(t, v, 0.5, True, 3.5)


def test_unknown_corner_fails():
    with pytest.raises(gmid.SimError):
        gmid.header("nokit_corner")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    data = tmp_path / "bad.dat"
    deck.write_text("broken deck\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\n"
                    "dc V1 0 1 0.1\nwrdata " + str(data) + " v(nonexistent)\n.endc\n.end\n")
    with pytest.raises(gmid.SimError):
        gmid.run_deck(str(deck), str(data), 11)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_short_data_fails(tmp_path):
    deck = tmp_path / "short.sp"
    data = tmp_path / "short.dat"
    deck.write_text("short deck\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\n"
                    "set wr_singlescale\nset wr_vecnames\ndc V1 0 1 0.1\nwrdata " + str(data)
                    + " v(a)\n.endc\n.end\n")
    assert len(gmid.run_deck(str(deck), str(data), 11)[1]) == 11
    with pytest.raises(gmid.SimError, match="expected"):
        gmid.run_deck(str(deck), str(data), 50)


def test_ron_from_current_both_signs():
    assert ron.ron(1e-6) == pytest.approx(1000.0)
    assert ron.ron(-2e-6) == pytest.approx(500.0)


@pytest.mark.parametrize("bad", [0.0, float("nan"), float("inf"), "x", None])
def test_ron_refuses_no_current(bad):
    with pytest.raises(gmid.SimError):
        ron.ron(bad)
