#!/usr/bin/env bash
# Small leaves of the tiler (vias, guard segments, dummy strip): sizes, DRC and abutment,
# run from the project root
set -u

root=$(pwd)
work=$root/build/tests/small_leaves
magicrc=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc
leaves="mpro_via1 mpro_via2 mpro_via3 mpro_guard mpro_guardv mpro_dummy"
passed=0
failed=0

ok()  { echo "PASS $1"; passed=$((passed + 1)); }
bad() { echo "FAIL $1: $2"; failed=$((failed + 1)); }

stop() {
    echo "small_leaves_test: $1"
    echo "0 passed, 1 failed"
    exit 1
}

for file in Makefile layout/lib.tcl layout/clamp_messages.txt tests/layout/small_leaves_abut.tcl; do
    [ -f "$file" ] || stop "no $file (run from the project root)"
done
for leaf in $leaves; do
    [ -f "layout/$leaf.tcl" ] || stop "no layout/$leaf.tcl"
done
for tool in make magic grep sed; do
    command -v "$tool" >/dev/null || stop "$tool is not on PATH"
done
[ -f "$magicrc" ] || stop "no $magicrc (PDK_ROOT)"

# The count of the last line "NAME: magic drc(full) errors: N" in a log, or status 1
# when there is no such line or N is no whole number.
drc_count() {
    local name=$1 log=$2
    local line
    line=$(grep -E "^$name: magic drc\\(full\\) errors:" "$log" | tail -n 1)
    [ -n "$line" ] || return 1
    line=${line#"$name: magic drc(full) errors:"}
    line=${line# }
    [[ $line =~ ^[0-9]+$ ]] || return 1
    echo "$line"
}

# A case folder looks like the project root, with its own layout/ and parameter file,
# and builds through the project's Makefile rule. The sizes are the plan's.
setup() {
    local name=$1
    rm -rf "$work/$name"
    mkdir -p "$work/$name/layout" "$work/$name/tests/layout"
    cp layout/lib.tcl layout/clamp_messages.txt "$work/$name/layout/"
    for leaf in $leaves; do cp "layout/$leaf.tcl" "$work/$name/layout/"; done
    cp tests/layout/small_leaves_abut.tcl "$work/$name/tests/layout/"
    cat > "$work/$name/params.tcl" <<'EOF'
set tile_params(guard_w) 0.5
set tile_params(guard_len) 5.0
set tile_params(dummy_h) 1.6
set tile_params(dummy_len) 5.0
set tile_params(dummy_pitch) 1.0
set tile_params(dummy_poly_w) 0.15
set tile_params(via_m1) 0.32
set tile_params(via_m2) 0.40
set tile_params(via_m3) 0.50
set tile_params(via_m4) 0.50
set tile_params(via2_m2_h) 0.28
EOF
}

# set one size in the case's file and stop the case if the line was not there
edit() {
    local name=$1 key=$2 value=$3
    local file=$work/$name/params.tcl
    sed -i -E "s/^(set tile_params\\($key\\)) .*\$/\\1 $value/" "$file"
    grep -qxF "set tile_params($key) $value" "$file"
}

build() {
    local name=$1 leaf=$2
    local params=$work/$name/params.tcl
    make -s --no-print-directory -f "$root/Makefile" -C "$work/$name" \
        PARAMS="$params" -o "$params" "build/gds/$leaf.gds" > "$work/$name/$leaf.out" 2>&1
}

# must build, with a GDS and a full DRC count of 0
expect_clean() {
    local name=$1 leaf=$2
    local count
    if ! build "$name" "$leaf"; then
        bad "$name/$leaf" "the build failed (see $work/$name/$leaf.out)"
    elif [ ! -s "$work/$name/build/gds/$leaf.gds" ]; then
        bad "$name/$leaf" "no build/gds/$leaf.gds"
    elif ! count=$(drc_count "$leaf" "$work/$name/build/gds/$leaf.log"); then
        bad "$name/$leaf" "no DRC count in $work/$name/build/gds/$leaf.log"
    elif [ "$count" -ne 0 ]; then
        bad "$name/$leaf" "$count DRC errors"
    else
        ok "$name/$leaf"
    fi
}

# must fail with the given line and leave no GDS
expect_refusal() {
    local name=$1 leaf=$2 line=$3
    if build "$name" "$leaf"; then
        bad "$name" "the build passed"
    elif [ -e "$work/$name/build/gds/$leaf.gds" ]; then
        bad "$name" "the build failed but left build/gds/$leaf.gds"
    elif ! grep -qF "$line" "$work/$name/$leaf.out"; then
        bad "$name" "no line '$line' (see $work/$name/$leaf.out)"
    else
        ok "$name"
    fi
}

# the abutment layout from the GDS in folder gds, flattened and checked in Magic
abut() {
    local name=$1 gds=$2
    (cd "$work/$name" && LEAVES_GDS=$gds magic -dnull -noconsole -rcfile "$magicrc" \
        tests/layout/small_leaves_abut.tcl > abut.log 2>&1 < /dev/null)
}

rm -rf "$work"
mkdir -p "$work"

# ---------------------------------------------------------------- the leaves at the plan's sizes
setup clean
for leaf in $leaves; do expect_clean clean "$leaf"; done

# ---------------------------------------------------------------- abutment
if abut clean "$work/clean/build/gds" && count=$(drc_count small_leaves_abut "$work/clean/abut.log"); then
    if [ "$count" -eq 0 ]; then ok abut_clean; else bad abut_clean "$count DRC errors (see $work/clean/abut.log)"; fi
else
    bad abut_clean "magic failed or printed no DRC count (see $work/clean/abut.log)"
fi

# Planted faults, each a patch on the case's copy of the layout script, must be found:
# a 0.1 um gap between the two lower guard segments (tap, li and metal 1 spacing) and a
# 0.05 um gap between the dummy strips (metal 1 bars).
planted() {
    local name=$1 from=$2 to=$3
    setup "$name"
    local script=$work/$name/tests/layout/small_leaves_abut.tcl
    sed -i "s/^$from\$/$to/" "$script"
    if ! grep -qxF "$to" "$script"; then
        bad "$name" "the patch did not apply"
        return
    fi
    if ! abut "$name" "$work/clean/build/gds"; then
        bad "$name" "magic failed (see $work/$name/abut.log)"
    elif ! count=$(drc_count small_leaves_abut "$work/$name/abut.log"); then
        bad "$name" "no DRC count in $work/$name/abut.log"
    elif [ "$count" -eq 0 ]; then
        bad "$name" "the gap was not found"
    else
        ok "$name ($count DRC errors)"
    fi
}
planted guard_gap 'place mpro_guard $guard_len 0' 'place mpro_guard [expr {$guard_len + 0.1}] 0'
planted dummy_gap 'place mpro_dummy $dummy_len $y_dummy' 'place mpro_dummy [expr {$dummy_len + 0.05}] $y_dummy'

# the leaves' GDS missing
setup no_gds
mkdir -p "$work/no_gds/empty"
if abut no_gds "$work/no_gds/empty"; then
    bad no_gds "magic passed without the leaves"
elif drc_count small_leaves_abut "$work/no_gds/abut.log" > /dev/null; then
    bad no_gds "a DRC count was printed without the leaves"
elif ! grep -qF "small_leaves_abut: no $work/no_gds/empty/mpro_guard.gds" "$work/no_gds/abut.log"; then
    bad no_gds "the missing GDS was not named (see $work/no_gds/abut.log)"
else
    ok no_gds
fi

# ---------------------------------------------------------------- the count reader
mkdir -p "$work/counts"
printf 'x: magic drc(full) errors: 0\n' > "$work/counts/zero.log"
printf 'x: magic drc(full) errors: 12\n' > "$work/counts/twelve.log"
printf 'x: magic drc(full) errors: \n' > "$work/counts/empty.log"
printf 'x: magic drc(full) errors: 3x\n' > "$work/counts/garbled.log"
printf 'x: wrote x.gds\n' > "$work/counts/missing.log"
if [ "$(drc_count x "$work/counts/zero.log")" = 0 ] && [ "$(drc_count x "$work/counts/twelve.log")" = 12 ]; then
    ok count_read
else
    bad count_read "0 and 12 were not read back"
fi
for log in empty garbled missing; do
    if drc_count x "$work/counts/$log.log" > /dev/null; then
        bad "count_$log" "a count was read"
    else
        ok "count_$log"
    fi
done

# ---------------------------------------------------------------- sizes at their limits
setup via_m3_0.49
if edit via_m3_0.49 via_m3 0.49; then expect_clean via_m3_0.49 mpro_via2; else bad via_m3_0.49 "could not set via_m3"; fi
setup via_m3_0.48
if edit via_m3_0.48 via_m3 0.48; then
    expect_refusal via_m3_0.48 mpro_via2 "mpro_via2: tile_params(via_m3) = 0.48 um, the layout needs at least 0.489898 um"
else
    bad via_m3_0.48 "could not set via_m3"
fi
setup via_m1_0.31
if edit via_m1_0.31 via_m1 0.31; then
    expect_refusal via_m1_0.31 mpro_via1 "mpro_via1: tile_params(via_m1) = 0.31 um, the layout needs at least 0.32 um"
else
    bad via_m1_0.31 "could not set via_m1"
fi
setup via_m2_0.36
if edit via_m2_0.36 via_m2 0.36; then
    expect_refusal via_m2_0.36 mpro_via2 "mpro_via2: tile_params(via_m2) = 0.36 um, the layout needs at least 0.37 um"
else
    bad via_m2_0.36 "could not set via_m2"
fi
setup guard_w_0.41
if edit guard_w_0.41 guard_w 0.41; then
    expect_clean guard_w_0.41 mpro_guard
    expect_clean guard_w_0.41 mpro_guardv
else
    bad guard_w_0.41 "could not set guard_w"
fi
setup guard_w_0.4
if edit guard_w_0.4 guard_w 0.4; then
    expect_refusal guard_w_0.4 mpro_guardv "mpro_guardv: tile_params(guard_w) = 0.4 um, the layout needs at least 0.41 um"
else
    bad guard_w_0.4 "could not set guard_w"
fi
setup dummy_pitch_0.64
if edit dummy_pitch_0.64 dummy_pitch 0.64 && edit dummy_pitch_0.64 dummy_len 3.2; then
    expect_clean dummy_pitch_0.64 mpro_dummy
else
    bad dummy_pitch_0.64 "could not set dummy_pitch and dummy_len"
fi
setup dummy_pitch_0.63
if edit dummy_pitch_0.63 dummy_pitch 0.63 && edit dummy_pitch_0.63 dummy_len 3.15; then
    expect_refusal dummy_pitch_0.63 mpro_dummy "mpro_dummy: tile_params(dummy_pitch) = 0.63 um, the layout needs at least 0.64 um"
else
    bad dummy_pitch_0.63 "could not set dummy_pitch and dummy_len"
fi
setup dummy_len_4.5
if edit dummy_len_4.5 dummy_len 4.5; then
    expect_refusal dummy_len_4.5 mpro_dummy "mpro_dummy: tile_params(dummy_len) = 4.5 um, the strip needs a whole number of dummy_pitch = 1.0 um"
else
    bad dummy_len_4.5 "could not set dummy_len"
fi

# ---------------------------------------------------------------- broken parameter files
setup no_key
sed -i '/tile_params(via_m4)/d' "$work/no_key/params.tcl"
expect_refusal no_key mpro_via3 "does not set tile_params(via_m4)"
setup garbled
if edit garbled dummy_h 1.6um; then
    expect_refusal garbled mpro_dummy "tile_params(dummy_h) = '1.6um' in $work/garbled/params.tcl is not a number"
else
    bad garbled "could not set dummy_h"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
