#!/usr/bin/env bash
# Build step of the planted fault cut_res (architecture, section 12; design review DR6).
# Run from the root of a copy of the project to which tests/faults/cut_res.patch has
# been applied (patch -p1). It rebuilds build/gds/mpro_stage.gds from the patched
# layout script and fails (exit 1, with a message) when the fault was not planted:
#   1. the patch is not applied to layout/mpro_stage.tcl (it does not reverse cleanly);
#   2. the Makefile rule fails, for example on a generator clamp in Magic's log (a fault
#      asked for as a smaller w draws nothing new, because the generator clamps it);
#   3. the rebuilt GDS is byte for byte the clean one. The clean layout is built by this
#      script in build/cut_res/ from the unpatched script, which it gets by reversing the
#      patch into that folder, next to a copy of layout/lib.tcl (so it needs neither git
#      nor a commit). Both builds read the same sizes, build/design/params.tcl, which
#      the Makefile writes with veering netlist. The layout script sets the GDS date
#      stamps to a fixed value, so equal geometry gives equal bytes.
# Prints both checksums. Needs PDK_ROOT, magic, make, patch and sha256sum.
set -euo pipefail

root=$(pwd)
patch_file=tests/faults/cut_res.patch
layout=layout/mpro_stage.tcl
gds=build/gds/mpro_stage.gds
log=build/gds/mpro_stage.log
params=build/design/params.tcl
scratch=build/cut_res

fail() { echo "cut_res_build: $*" >&2; exit 1; }

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in magic make patch sha256sum; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -f "$patch_file" ] || fail "no $patch_file (run from the project root)"
[ -f "$layout" ] || fail "no $layout (run from the project root)"
[ -f layout/lib.tcl ] || fail "no layout/lib.tcl (run from the project root)"

# 1. the clean script: reverse the patch into the scratch folder
rm -rf "$scratch"
mkdir -p "$scratch"
patch -R -p1 -s -f --dry-run < "$patch_file" >/dev/null 2>&1 \
    || fail "$patch_file is not applied to $layout: nothing planted"
patch -R -p1 -s -f -o "$scratch/mpro_stage.tcl" "$layout" < "$patch_file" >/dev/null \
    || fail "could not reverse $patch_file into $scratch"
cp layout/lib.tcl "$scratch/"

# 2. the patched layout, as the Makefile builds it (the rule fails on a generator clamp)
make -B "$gds" PARAMS="$params" || fail "make -B $gds failed"
[ -s "$gds" ] || fail "$gds was not written"
[ -f "$log" ] || fail "no Magic log $log"
[ -s "$params" ] || fail "make left no parameter file $params"

# 3. the clean layout from the unpatched script, built the same way
(cd "$scratch" && VEERING_PARAMS="$root/$params" magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    mpro_stage.tcl > mpro_stage.log 2>&1 < /dev/null) || fail "clean build in $scratch failed"
[ -s "$scratch/mpro_stage.gds" ] || fail "clean build wrote no $scratch/mpro_stage.gds (see $scratch/mpro_stage.log)"

patched_sum=$(sha256sum < "$gds" | cut -d' ' -f1)
clean_sum=$(sha256sum < "$scratch/mpro_stage.gds" | cut -d' ' -f1)
echo "cut_res_build: clean   $clean_sum"
echo "cut_res_build: patched $patched_sum"
[ "$patched_sum" != "$clean_sum" ] || fail "the patched GDS equals the clean one: the fault plants nothing"
echo "cut_res_build: fault planted, $gds differs from the clean build"
