#!/usr/bin/env bash
# Runs one deck of benches/blocks at one corner outside signoff, in build/sweep_<bench>_<corner>/
# (depth 2, so the decks' ../../cells paths hold), with one ngspice thread, and records its
# figures in figures.txt there: the deck's own "name = number" lines, then those of its post
# script (benches/<bench>_post.py) where there is one. A run that crashes, times out or
# prints no figure is recorded as "status = failed (reason)" and exits 1; figures that miss
# a goal are recorded as they are (no goal is judged here).
# Usage: tools/sweep.sh BENCH CORNER     (CORNER: tt, ss_cold, ff_hot)
set -u
bench=$1; corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/blocks/$bench.sp
out=$root/build/sweep_${bench}_${corner}
[ -f "$deck" ] || { echo "sweep: no deck $deck" >&2; exit 1; }
rm -rf "$out"; mkdir -p "$out"
cd "$out"
fail() { echo "status = failed ($1)" >> figures.txt; echo "sweep $bench $corner: failed ($1)" >&2; exit 1; }
python3 "$root/tools/corner.py" "$corner" > corner.spice || fail "no corner header"
cp "$root"/benches/blocks/ota_*.sp .
# The deck as signoff would run it: its title line, the corner header, then the rest.
{ head -n 1 "$deck"; echo ".include corner.spice"; tail -n +2 "$deck"; } > run.sp
start=$(date +%s)
timeout 1800 ngspice -b run.sp > run.log 2>&1 || fail "ngspice exit $?, see run.log"
echo "# $bench at $corner, schematic, $(( $(date +%s) - start )) s of ngspice; run.log beside" > figures.txt
grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$' run.log >> figures.txt
post=$root/benches/${bench}_post.py
if [ -f "$post" ]; then
  python3 "$post" >> figures.txt 2>post.err || fail "post script: $(tail -1 post.err)"
fi
grep -qE '^[a-z0-9_]+ = ' figures.txt || fail "no figure printed"
echo "status = ran" >> figures.txt
cat figures.txt
