#!/usr/bin/env bash
# make design: size -> netlist -> leaves -> tile -> extract -> route load, until the sizes stop changing
set -uo pipefail

design=designs/mpro4/design.toml
route=designs/mpro4/route.toml
work=build/design/loop
rounds=3
veering=target/release/veering

die() { echo "design: $*"; exit 1; }
run() { "$@" || die "failed: $*"; }

# the sizes, without the figures the sizer prints beside them
sizes() { sed -n '/^\[stage\]/,/^\[figures\]/p' "$1"; }

# Measures the route load of the block extracted in folder $1 into $2/route.toml and sizes
# again from it into $2/next.toml; true when the committed design's sizes stand.
settled() {
  run python3 layout/route_load.py "$1/mpro4.spice" "$1/mpro_stage.spice" cells/mpro4.spice --write "$2/route.toml"
  run $veering size --route "$2/route.toml" --out "$2/next.toml" > /dev/null
  cmp -s <(sizes "$design") <(sizes "$2/next.toml")
}

# --closure NETLISTS: the committed sizes against a sign-off's extraction, nothing redrawn
if [ "${1:-}" = "--closure" ]; then
  [ -n "${2:-}" ] || die "--closure needs the folder of the extracted netlists"
  closure=build/design/closure
  mkdir -p "$closure"
  settled "$2" "$closure"
  stands=$?
  echo "route-closure: c_route_ff committed $(sed -n 's/^c_route_ff = //p' "$route") fF, extracted $(sed -n 's/^c_route_ff = //p' "$closure/route.toml") fF"
  [ $stands -eq 0 ] || die "the extracted block's route load gives other sizes than $design (run make design)"
  echo "route-closure: the committed sizes are the sizer's for the drawn routes"
  exit 0
fi

rm -rf "$work"
mkdir -p "$work"
used=""
[ -f "$route" ] && used="$route"

converged=""
for round in $(seq 1 $rounds); do
  echo "design: round $round, c_route_ff from ${used:-the target}"
  run $veering size ${used:+--route "$used"}
  run $veering netlist > /dev/null
  make -s --no-print-directory layout > "$work/layout_$round.log" 2>&1 || { tail -20 "$work/layout_$round.log"; die "make layout failed in round $round"; }
  grep -E '^tile: (main|forward) routes|^tile: mpro4 ' "$work/layout_$round.log"
  signoff extract signoff/mpro4.toml mpro4 mpro_stage > "$work/extract_$round.log" 2>&1 \
    || { tail -20 "$work/extract_$round.log"; die "signoff extract failed in round $round"; }
  mkdir -p "$work/round_$round"
  if settled build/extracted "$work/round_$round"; then
    converged=$round
    break
  fi
  echo "design: round $round moved the sizes:"
  diff <(sizes "$design") <(sizes "$work/round_$round/next.toml") | grep '^[<>]'
  used="$work/round_$round/route.toml"
done
[ -n "$converged" ] || die "the trim did not settle in $rounds rounds"

# The committed route load is the one measured on the committed layout, and the design file
# is sized from it; the sizes are those just drawn, so the layout stands.
run cp "$work/round_$converged/route.toml" "$route"
run $veering size --route "$route"
run $veering netlist > /dev/null
echo "design: the sizes settled in round $converged, c_route_ff $(sed -n 's/^c_route_ff = //p' "$route") fF"

# frequency: extracted mpro4's rails against ring4's at tt, 27 C, 1.8 V
point="--corner tt --at vdd=1.8 --at temp=27"
signoff sim signoff/mpro4.toml tune $point --out "$work/tune" > "$work/tune.log" 2>&1 \
  || { tail -20 "$work/tune.log"; die "tune on extracted mpro4 failed"; }
signoff sim signoff/mpro_stage.toml ring4 $point --out "$work/ring4" > "$work/ring4.log" 2>&1 \
  || { tail -20 "$work/ring4.log"; die "ring4 failed"; }
# signoff sim names the folder by the values given (temp_27.0)
tune_run=$(ls -d "$work"/tune/spec/tune/tt_temp_27*_vdd_1.8 2>/dev/null)
ring4_run=$(ls -d "$work"/ring4/spec/ring4/tt_temp_27*_vdd_1.8 2>/dev/null)
[ -n "$tune_run" ] && [ -n "$ring4_run" ] || die "no tune or ring4 run folder at tt, 27 C, 1.8 V under $work"
run python3 benches/rails_match.py "$tune_run" "$ring4_run"
echo "design: done ($design, $route, cells/)"
