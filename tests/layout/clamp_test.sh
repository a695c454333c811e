#!/usr/bin/env bash
# Clamp cases for the leaf layout rule of the Makefile, run from the project root
set -u

root=$(pwd)
work=$root/build/tests/clamp
kit_tcl=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.tcl
passed=0
failed=0

ok()  { echo "PASS $1"; passed=$((passed + 1)); }
bad() { echo "FAIL $1: $2"; failed=$((failed + 1)); }

for file in Makefile layout/lib.tcl layout/clamp_messages.txt layout/mpro_stage.tcl layout/mpro_tail.tcl tests/layout/mpro4_params.tcl; do
    if [ ! -f "$file" ]; then
        echo "clamp_test: no $file (run from the project root)"
        echo "0 passed, 1 failed"
        exit 1
    fi
done
for tool in make magic grep sed; do
    if ! command -v "$tool" >/dev/null; then
        echo "clamp_test: $tool is not on PATH"
        echo "0 passed, 1 failed"
        exit 1
    fi
done

# A case folder looks like the project root: its own layout/ with lib.tcl, the clamp
# messages and the leaf script, and its own parameter file, built by the project's
# Makefile rule.
setup() {
    local name=$1 cell=$2
    rm -rf "$work/$name"
    mkdir -p "$work/$name/layout"
    cp layout/lib.tcl layout/clamp_messages.txt "$work/$name/layout/"
    cp "layout/$cell.tcl" "$work/$name/layout/"
    cp tests/layout/mpro4_params.tcl "$work/$name/params.tcl"
}

# set a parameter in the case's copy and stop the case if the line was not there
edit() {
    local name=$1 cell=$2 param=$3 value=$4
    local script=$work/$name/layout/$cell.tcl
    sed -i -E "s/^set $param( +)[0-9.]+\$/set $param\\1$value/" "$script"
    grep -qE "^set $param +$value\$" "$script"
}

# the same for a size in the case's parameter file
edit_param() {
    local name=$1 key=$2 value=$3
    local file=$work/$name/params.tcl
    sed -i -E "s/^(set [a-z]+_params\\($key\\)) .*\$/\\1 $value/" "$file"
    grep -qxF -e "set stage_params($key) $value" -e "set tail_params($key) $value" "$file"
}

# The case's parameter file is taken as it is (-o), because the Makefile's rule for
# PARAMS would run the tool, which a case folder does not have.
build() {
    local name=$1 cell=$2
    local params=$work/$name/params.tcl
    make -s --no-print-directory -f "$root/Makefile" -C "$work/$name" \
        PARAMS="$params" -o "$params" "build/gds/$cell.gds" > "$work/$name/make.out" 2>&1
}

# must fail, name the cell and every expected message, and leave no GDS
expect_clamp() {
    local name=$1 cell=$2
    shift 2
    if build "$name" "$cell"; then
        bad "$name" "the build passed"
        return
    fi
    if [ -e "$work/$name/build/gds/$cell.gds" ]; then
        bad "$name" "the build failed but left build/gds/$cell.gds"
        return
    fi
    local message
    for message in "$@"; do
        if ! grep -E "^layout $cell: generator clamp" "$work/$name/make.out" | grep -qF "$message"; then
            bad "$name" "no clamp line with '$message' for $cell (see $work/$name/make.out)"
            return
        fi
    done
    ok "$name"
}

# must fail with every given line, and leave no GDS
expect_failure() {
    local name=$1 cell=$2
    shift 2
    if build "$name" "$cell"; then
        bad "$name" "the build passed"
        return
    fi
    if [ -e "$work/$name/build/gds/$cell.gds" ]; then
        bad "$name" "the build failed but left build/gds/$cell.gds"
        return
    fi
    local line
    for line in "$@"; do
        if ! grep -qF "$line" "$work/$name/make.out"; then
            bad "$name" "no line '$line' (see $work/$name/make.out)"
            return
        fi
    done
    ok "$name"
}

expect_pass() {
    local name=$1 cell=$2
    if ! build "$name" "$cell"; then
        bad "$name" "the build failed (see $work/$name/make.out)"
    elif [ ! -s "$work/$name/build/gds/$cell.gds" ]; then
        bad "$name" "no build/gds/$cell.gds"
    elif grep -qE "^layout $cell: generator clamp" "$work/$name/make.out"; then
        bad "$name" "a clamp was reported"
    else
        ok "$name"
    fi
}

rm -rf "$work"
mkdir -p "$work"

# clean scripts
setup stage_clean mpro_stage
expect_pass stage_clean mpro_stage
setup tail_clean mpro_tail
expect_pass tail_clean mpro_tail

# A trim below the MIM's 2.0 um never reaches the generator, because the stage script
# refuses it first. The rule must still fail and show the script's line.
setup trim_1.9 mpro_stage
if edit_param trim_1.9 cap_w 1.9 && edit_param trim_1.9 cap_l 1.9; then
    expect_failure trim_1.9 mpro_stage "mpro_stage: stage_params(cap_w) = 1.9 um, the layout needs at least 2 um" \
        "layout mpro_stage: magic failed (rc 1)"
else
    bad trim_1.9 "could not set cap_w and cap_l in the copy"
fi

setup trim_1.99 mpro_stage
if edit_param trim_1.99 cap_w 1.99; then
    expect_failure trim_1.99 mpro_stage "mpro_stage: stage_params(cap_w) = 1.99 um, the layout needs at least 2 um" \
        "layout mpro_stage: magic failed (rc 1)"
else
    bad trim_1.99 "could not set cap_w in the copy"
fi

setup trim_2.0 mpro_stage
if edit_param trim_2.0 cap_w 2.0 && edit_param trim_2.0 cap_l 2.0; then
    expect_pass trim_2.0 mpro_stage
else
    bad trim_2.0 "could not set cap_w and cap_l in the copy"
fi

# Loads off the only width of res_high_po_0p35 (0.35 um). The stage's own size check
# cannot see these, because it expects 0.35 um and the generator draws 0.35 um.
setup load_0.34 mpro_stage
if edit load_0.34 mpro_stage res_w 0.34; then
    expect_clamp load_0.34 mpro_stage "Resistor width must be >= 0.350 um"
else
    bad load_0.34 "could not set res_w in the copy"
fi

setup load_0.36 mpro_stage
if edit load_0.36 mpro_stage res_w 0.36; then
    expect_clamp load_0.36 mpro_stage "Resistor width must be <= 0.350 um"
else
    bad load_0.36 "could not set res_w in the copy"
fi

# PMOS mirror length below pfet_01v8_lvt's 0.35 um, refused by the tail script (0.45 um)
setup pmos_l_0.3 mpro_tail
if edit_param pmos_l_0.3 pm_l 0.3; then
    expect_failure pmos_l_0.3 mpro_tail "mpro_tail: tail_params(pm_l) = 0.3 um, the layout needs at least 0.45 um" \
        "layout mpro_tail: magic failed (rc 1)"
else
    bad pmos_l_0.3 "could not set pm_l in the copy"
fi

# broken inputs
setup no_messages mpro_stage
: > "$work/no_messages/layout/clamp_messages.txt"
expect_failure no_messages mpro_stage "layout mpro_stage: no messages in"

setup cut_script mpro_stage
head -n 60 layout/mpro_stage.tcl > "$work/cut_script/layout/mpro_stage.tcl"
expect_failure cut_script mpro_stage "layout mpro_stage: magic failed"

setup no_lib mpro_stage
rm "$work/no_lib/layout/lib.tcl"
expect_failure no_lib mpro_stage "No rule to make target 'build/gds/mpro_stage.gds'"

# The list must hold every "must be" and "can't be" message the kit's generator Tcl
# prints, up to its first variable, and nothing else.
if [ ! -f "$kit_tcl" ]; then
    bad kit_messages "no $kit_tcl"
else
    grep -oE 'puts +(-nonewline +)?stderr +"[^"]*(must be|can.t be)[^"]*"' "$kit_tcl" \
        | sed -E 's/^puts +(-nonewline +)?stderr +"//; s/"$//; s/\$.*$//; s/ +$//' \
        | sort -u > "$work/kit_messages.txt"
    sort -u layout/clamp_messages.txt > "$work/listed_messages.txt"
    if [ ! -s "$work/kit_messages.txt" ]; then
        bad kit_messages "no messages found in $kit_tcl"
    elif ! diff "$work/kit_messages.txt" "$work/listed_messages.txt" > "$work/messages.diff"; then
        bad kit_messages "layout/clamp_messages.txt differs from the kit (< kit, > list, see $work/messages.diff)"
    else
        ok "kit_messages ($(wc -l < "$work/kit_messages.txt") messages)"
    fi
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
