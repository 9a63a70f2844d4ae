#!/usr/bin/env python3
"""Main target's plan"""
import os
import re
import subprocess
import sys
import tomllib


def named_netlists(config):
    """The extracted netlists that a configuration's cells name ({cell} filled in)."""
    with open(config, "rb") as f:
        cells = tomllib.load(f).get("cell", [])
    return [c["extracted"].replace("{cell}", c["name"]) for c in cells if "extracted" in c]


def missing(plan, paths):
    """The paths that no command of a make plan names."""
    return [p for p in paths if not re.search(rf"(^|\s){re.escape(p)}(\s|$)", plan, re.M)]


def main(config="signoff/hosta.toml", target="tone", makefile="Makefile"):
    # Ask make for the target's plan without running it
    run = subprocess.run(["make", "-n", "-f", makefile, target], capture_output=True, text=True)
    if run.returncode != 0:
        print(f"plan_check: make -n {target} failed: {run.stderr.strip()}", file=sys.stderr)
        return 1
    paths = named_netlists(config)
    if not paths:
        print(f"plan_check: {config} names no extracted netlist", file=sys.stderr)
        return 1
    print(f"plan_check: make {target} must build {', '.join(paths)}", file=sys.stderr)
    lost = missing(run.stdout, paths)
    for p in lost:
        print(f"plan_check: make {target} does not build {p}, which {config} simulates")
    return 1 if lost else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
