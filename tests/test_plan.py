"""Main target's plan"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plan_check  # noqa: E402


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_tone_builds_the_extraction():
    assert plan_check.main() == 0


def test_tone_on_deps_alone_is_caught(tmp_path):
    with open(os.path.join(ROOT, "Makefile")) as f:
        text = f.read()
    assert "\ntone: extract\n" in text
    slip = tmp_path / "Makefile"
    slip.write_text(text.replace("\ntone: extract\n", "\ntone: deps\n"))
    assert plan_check.main(makefile=str(slip)) == 1


def test_config_without_extraction_fails(tmp_path):
    config = tmp_path / "none.toml"
    config.write_text('[[cell]]\nname = "hosta_int2"\n')
    assert plan_check.main(config=str(config)) == 1


def test_path_must_stand_as_a_word():
    plan = "python3 tools/merge_fingers.py a.spice build/extracted/x_merged.spice.bak\n"
    assert plan_check.missing(plan, ["build/extracted/x_merged.spice"]) == \
        ["build/extracted/x_merged.spice"]
    assert plan_check.missing("cp a build/extracted/x_merged.spice\n",
                              ["build/extracted/x_merged.spice"]) == []
