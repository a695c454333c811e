#!/usr/bin/env bash
# Cases for the half_tail fault's build step, run from the project root
set -u

root=$(pwd)
work=$root/build/tests/half_tail_build
passed=0
failed=0

ok()  { echo "PASS $1"; passed=$((passed + 1)); }
bad() { echo "FAIL $1: $2"; failed=$((failed + 1)); }

for tool in make magic patch cargo git; do
    if ! command -v "$tool" >/dev/null; then
        echo "half_tail_build_test: $tool is not on PATH"
        echo "0 passed, 1 failed"
        exit 1
    fi
done

# A case is a copy of the tracked files with the fault's patch applied and one more
# edit. The copies share this project's cargo target folder through a link.
run_case() {
    local name=$1 edit=$2 want=$3
    local copy=$work/$name
    rm -rf "$copy"
    mkdir -p "$copy"
    git ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$copy")
    ln -s "$root/target" "$copy/target"
    (cd "$copy" && patch -p1 -s < tests/faults/half_tail.patch) || { bad "$name" "the patch does not apply"; return; }
    if [ -n "$edit" ]; then
        (cd "$copy" && eval "$edit") || { bad "$name" "the case's edit failed"; return; }
    fi
    local log=$copy/build.log
    (cd "$copy" && bash tests/faults/half_tail_build.sh) > "$log" 2>&1
    local rc=$?
    if [ "$want" = pass ]; then
        if [ $rc -eq 0 ]; then ok "$name"; else bad "$name" "build failed: $(tail -1 "$log")"; fi
    elif [ $rc -ne 0 ] && grep -q "$want" "$log"; then
        ok "$name"
    else
        bad "$name" "want a failure naming '$want', got rc $rc: $(tail -1 "$log")"
    fi
}

# the fault as planted
run_case clean "" pass
# a bias that moved with the patch (a divider length in the design file, which the
# bias layout can still draw)
run_case bias_moved "sed -i '/^\[bias.res_l_um\]/,/^\[/ s/^XR1 = 1.28$/XR1 = 1.5/' designs/mpro4/design.toml" "the fault moved the bias"
# a schematic that the patched design file does not give
run_case tail_schematic_differs "sed -i 's/^XTS ts vtail vss vss \(.*\) L=1.5 /XTS ts vtail vss vss \1 L=1 /' cells/mpro_tail.spice" "is not what veering netlist writes"

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
