#!/usr/bin/env bash
# Hosta record run
# One bench at one corner through signoff sim, for the make record targets: its output goes
# to build/<record>/<bench>_<corner>/, its figures and verdict to the .rec file beside it.
# Usage: record_one.sh RECORD BENCH:CORNER CONFIG [signoff sim options]
set -u
rec=$1; item=$2; cfg=$3; shift 3
b=${item%%:*}; c=${item##*:}; o=build/$rec/${b}_$c
{
  echo "== $b $c ($cfg $*)"
  if ! signoff sim "$cfg" "$b" --corner "$c" --out "$o" "$@" > "$o.txt" 2>&1; then
    echo "status = failed (signoff sim exit, see $o.txt)"
  fi
  if ! find "$o" -name run.log -o -name post.log -o -name command.log | sort | xargs grep -H -E '^[a-z0-9_]+ = [-+0-9.eE]+$'; then
    echo "status = failed (no figure printed)"
  fi
  grep -E 'FAIL|PASS|fail|pass' "$o.txt" || true
} > "$o.rec" 2>&1
