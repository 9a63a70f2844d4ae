"""The post scripts on the synthetic waveform files of tests/cases (make_cases.py), with the
answers that the generator knows; a garbled, a cut and a short file must fail."""
import json
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
EXP = json.load(open(os.path.join(CASES, "expected.json")))


def run(script, case_dir, **env):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    if case_dir is not None:
        e["SIGNOFF_DIR"] = case_dir
    e.update(env)
    r = subprocess.run([sys.executable, os.path.join("benches", script)], cwd=ROOT, env=e,
                       capture_output=True, text=True)
    out = {}
    for ln in r.stdout.splitlines():
        name, _, value = ln.partition(" = ")
        out[name.strip()] = float(value)
    return r.returncode, out, r.stderr


def test_tone_ok():
    rc, out, err = run("tone_post.py", os.path.join(CASES, "tone_ok"))
    assert rc == 0, err
    e = EXP["tone_ok"]
    assert set(out) == {"gain_error_db", "int1_swing_pct", "int1_rms_v", "int1_peak_v",
                        "int1_low_v", "power_mw", "swing_agreement_pct"}
    # the case is the ideal loop on the source's samples: the model reproduces it
    assert out["swing_agreement_pct"] < 1e-3
    for k in ("int1_swing_pct", "int1_rms_v", "power_mw"):
        assert out[k] == pytest.approx(e[k], rel=1e-4), k
    assert out["int1_peak_v"] == pytest.approx(1.31) and out["int1_low_v"] == pytest.approx(0.29)
    assert 0 <= out["gain_error_db"] < e["gain_error_db_max"]


def copy_case(tmp_path, name="tone_ok"):
    d = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), d)
    return d


def test_tone_agreement_sees_a_factor_of_two(tmp_path):
    # V1 twice as large in the record: |m - 2m| / 2m = 50%
    d = copy_case(tmp_path)
    lines = (d / "tone.dat").read_text().splitlines()
    head = lines[0].split()
    cols = [head.index("v1p"), head.index("v1n")]
    out_lines = [lines[0]]
    for ln in lines[1:]:
        f = ln.split()
        for c in cols:
            f[c] = f"{0.9 + 2 * (float(f[c]) - 0.9):.7g}"
        out_lines.append(" ".join(f))
    (d / "tone.dat").write_text("\n".join(out_lines) + "\n")
    rc, out, err = run("tone_post.py", str(d))
    assert rc == 0, err
    assert out["swing_agreement_pct"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("field, value, least", [("c1", 5.0, 2.0), ("k2", 1.0, 15.0),
                                                ("gain1", 1000.0, 0.01)])
def test_tone_agreement_follows_the_model(tmp_path, field, value, least):
    # the model's errors move its V1: C1 halved, Ci2 halved, OTA1 at 60 dB
    d = copy_case(tmp_path)
    e = json.loads((d / "errors.json").read_text())
    e[field] = value
    (d / "errors.json").write_text(json.dumps(e))
    rc, out, err = run("tone_post.py", str(d))
    assert rc == 0, err
    assert out["swing_agreement_pct"] > least


@pytest.mark.parametrize("change", ["drop", "garble", "unknown field"])
def test_tone_without_the_model_errors_fails(tmp_path, change):
    d = copy_case(tmp_path)
    path = d / "errors.json"
    if change == "drop":
        path.unlink()
    elif change == "garble":
        path.write_text(path.read_text()[:40])
    else:
        path.write_text(json.dumps({**json.loads(path.read_text()), "gain3": 1.0}))
    rc, out, err = run("tone_post.py", str(d))
    assert rc != 0 and ("model errors" in err or "no such file" in err)
    assert not out


@pytest.mark.parametrize("case,msg", [("tone_short", "truncated"),
                                      ("tone_garbled", "non-numeric"),
                                      ("tone_cut", "fields")])
def test_tone_bad_files_fail(case, msg):
    rc, out, err = run("tone_post.py", os.path.join(CASES, case))
    assert rc != 0 and msg in err and not out


def test_no_dir_or_no_file(tmp_path):
    for script in ("tone_post.py", "dc_post.py", "startup_post.py"):
        rc, out, err = run(script, None, SIGNOFF_XIN="0")
        assert rc != 0 and "SIGNOFF_DIR" in err and not out
        rc, out, err = run(script, str(tmp_path), SIGNOFF_XIN="0")
        assert rc != 0 and "no such file" in err and not out


@pytest.mark.parametrize("xin,want", [("0.5", 1.5625), ("-0.5", 98.4375), ("0", 48.4375)])
def test_dc(xin, want):
    rc, out, err = run("dc_post.py", os.path.join(CASES, "dc_ok"), SIGNOFF_XIN=xin)
    assert rc == 0, err
    assert set(out) == {"density_error_pct", "dc_offset_mv"}
    assert out["density_error_pct"] == pytest.approx(want)
    assert math.isfinite(out["dc_offset_mv"])


def test_dc_expected_matches_generator():
    e = EXP["dc_ok"]
    rc, out, _ = run("dc_post.py", os.path.join(CASES, "dc_ok"), SIGNOFF_XIN=str(e["xin"]))
    assert rc == 0 and out["density_error_pct"] == pytest.approx(e["density_error_pct"])


@pytest.mark.parametrize("xin", [None, "", "abc", "nan", "2"])
def test_dc_bad_xin(xin):
    env = {} if xin is None else {"SIGNOFF_XIN": xin}
    rc, out, err = run("dc_post.py", os.path.join(CASES, "dc_ok"), **env)
    assert rc != 0 and "XIN" in err.upper() and not out


def test_startup_ok():
    rc, out, err = run("startup_post.py", os.path.join(CASES, "startup_ok"))
    assert rc == 0, err
    e = EXP["startup_ok"]
    assert out["settle_cycles"] == e["settle_cycles"]
    assert out["cm_error_mv"] == pytest.approx(e["cm_error_mv"], abs=1e-3)


def test_startup_stuck_fails():
    rc, out, err = run("startup_post.py", os.path.join(CASES, "startup_stuck"))
    assert rc != 0 and "toggle" in err and not out


def test_startup_counts_cycles_the_clock_missed(tmp_path):
    # the same record with P1D held low for its first 10 cycles (the clock not yet running
    # during the supply ramp): the start-up time is still 30 cycles from the record's start
    src = open(os.path.join(CASES, "startup_ok", "startup.dat")).read().splitlines()
    head = src[0].split()
    col = head.index("p1d")
    out = [src[0]]
    for ln in src[1:]:
        f = ln.split()
        if float(f[0]) < 10 / 5.12e6:
            f[col] = "0"
        out.append(" ".join(f))
    (tmp_path / "startup.dat").write_text("\n".join(out) + "\n")
    rc, res, err = run("startup_post.py", str(tmp_path))
    assert rc == 0, err
    assert res["settle_cycles"] == 30
