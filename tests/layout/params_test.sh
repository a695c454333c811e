#!/usr/bin/env bash
# Parameter file cases of the leaf layout scripts, run from the project root
set -u

root=$(pwd)
work=$root/build/tests/params
fixture=$root/tests/layout/mpro4_params.tcl
magicrc=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc
passed=0
failed=0

ok()  { echo "PASS $1: $2"; passed=$((passed + 1)); }
bad() { echo "FAIL $1: $2"; failed=$((failed + 1)); }

for file in layout/lib.tcl layout/clamp_messages.txt layout/mpro_stage.tcl layout/mpro_tail.tcl layout/mpro_bias.tcl "$fixture"; do
    if [ ! -f "$file" ]; then
        echo "params_test: no $file (run from the project root)"
        echo "0 passed, 1 failed"
        exit 1
    fi
done
for tool in magic grep sed cmp; do
    if ! command -v "$tool" >/dev/null; then
        echo "params_test: $tool is not on PATH"
        echo "0 passed, 1 failed"
        exit 1
    fi
done
if [ ! -f "$magicrc" ]; then
    echo "params_test: no $magicrc (PDK_ROOT)"
    echo "0 passed, 1 failed"
    exit 1
fi

# A case folder holds its own copy of the parameter file. Magic runs in it as in the
# Makefile's rule, so the GDS and the log land there.
setup() {
    local name=$1
    rm -rf "$work/$name"
    mkdir -p "$work/$name"
    cp "$fixture" "$work/$name/params.tcl"
}

# set one entry in the case's file and stop the case if the line was not there
edit() {
    local name=$1 key=$2 value=$3
    local file=$work/$name/params.tcl
    sed -i -E "s/^(set [a-z]+_params\\($key\\)) .*\$/\\1 $value/" "$file"
    grep -qxF -e "set stage_params($key) $value" -e "set tail_params($key) $value" \
        -e "set bias_params($key) $value" "$file"
}

drop() {
    local name=$1 key=$2
    local file=$work/$name/params.tcl
    sed -i -E "/^set [a-z]+_params\\($key\\) /d" "$file"
    ! grep -qE "_params\\($key\\)" "$file"
}

# run the cell's script in the case folder, VEERING_PARAMS as given or unset (-)
run() {
    local name=$1 cell=$2 params=$3
    if [ "$params" = "-" ]; then
        (cd "$work/$name" && env -u VEERING_PARAMS magic -dnull -noconsole -rcfile "$magicrc" \
            "$root/layout/$cell.tcl" > "$cell.log" 2>&1 < /dev/null)
    else
        (cd "$work/$name" && VEERING_PARAMS=$params magic -dnull -noconsole -rcfile "$magicrc" \
            "$root/layout/$cell.tcl" > "$cell.log" 2>&1 < /dev/null)
    fi
}

# Must exit non-zero with the line "<cell>: <message>..." and leave no GDS. A stale GDS is
# put in first, because the script has to remove it before it reads the file.
expect_refusal() {
    local name=$1 cell=$2 params=$3 message=$4
    local log=$work/$name/$cell.log
    echo stale > "$work/$name/$cell.gds"
    run "$name" "$cell" "$params"
    local rc=$?
    if [ $rc -eq 0 ]; then
        bad "$name" "Magic exited 0 (see $log)"
    elif [ -e "$work/$name/$cell.gds" ]; then
        bad "$name" "refused, but $cell.gds is still there"
    elif ! grep -qF "$cell: $message" "$log"; then
        bad "$name" "no line '$cell: $message' (see $log)"
    else
        ok "$name" "$(grep -F "$cell: $message" "$log" | head -n 1)"
    fi
}

# Must write the GDS without a clamp message, and Magic's full DRC of it must find nothing.
drc_count() {
    local name=$1 cell=$2
    cat > "$work/$name/drc.tcl" <<EOF
drc off
gds read $cell.gds
load $cell
select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "params_test drc errors: [drc list count total]"
quit -noprompt
EOF
    (cd "$work/$name" && magic -dnull -noconsole -rcfile "$magicrc" drc.tcl > drc.log 2>&1 < /dev/null)
    sed -n -E 's/^params_test drc errors: ([0-9]+)$/\1/p' "$work/$name/drc.log"
}

expect_build() {
    local name=$1 cell=$2 params=$3
    local log=$work/$name/$cell.log
    run "$name" "$cell" "$params"
    local rc=$?
    if [ $rc -ne 0 ]; then
        bad "$name" "Magic exited $rc (see $log)"
        return
    fi
    if [ ! -s "$work/$name/$cell.gds" ]; then
        bad "$name" "no $cell.gds (see $log)"
        return
    fi
    if grep -qF -f "$root/layout/clamp_messages.txt" "$log"; then
        bad "$name" "a generator clamp in $log"
        return
    fi
    local errors
    errors=$(drc_count "$name" "$cell")
    if [ -z "$errors" ]; then
        bad "$name" "no DRC count in $work/$name/drc.log"
    elif [ "$errors" -ne 0 ]; then
        bad "$name" "$errors DRC errors (see $work/$name/drc.log)"
    else
        ok "$name" "$(grep -E "^$cell: (wrote|[0-9])" "$log" | head -n 1), 0 DRC errors"
    fi
}

# stage refusal: one entry changed, then the expected message
stage_refusal() {
    local name=$1 key=$2 value=$3 message=$4
    setup "$name"
    if edit "$name" "$key" "$value"; then
        expect_refusal "$name" mpro_stage params.tcl "$message"
    else
        bad "$name" "could not set $key in the copy"
    fi
}

tail_refusal() {
    local name=$1 key=$2 value=$3 message=$4
    setup "$name"
    if edit "$name" "$key" "$value"; then
        expect_refusal "$name" mpro_tail params.tcl "$message"
    else
        bad "$name" "could not set $key in the copy"
    fi
}

# mpro_bias sizes of the mpro4 design in the form veering netlist writes, added to a
# case's copy of the fixture
setup_bias() {
    local name=$1
    setup "$name"
    cat >> "$work/$name/params.tcl" <<'EOF'
set bias_params(xgd_w) 2
set bias_params(xgd_l) 0.15
set bias_params(xgd_nf) 1
set bias_params(xgr_w) 2
set bias_params(xgr_l) 0.5
set bias_params(xgr_nf) 1
set bias_params(xkb_w) 2
set bias_params(xkb_l) 0.5
set bias_params(xkb_nf) 1
set bias_params(xkp_w) 2
set bias_params(xkp_l) 0.5
set bias_params(xkp_nf) 4
set bias_params(xmk_w) 2
set bias_params(xmk_l) 0.15
set bias_params(xmk_nf) 2
set bias_params(xn1_w) 2
set bias_params(xn1_l) 0.5
set bias_params(xn1_nf) 1
set bias_params(xn2_w) 2
set bias_params(xn2_l) 0.5
set bias_params(xn2_nf) 4
set bias_params(xnc_w) 4
set bias_params(xnc_l) 0.15
set bias_params(xnc_nf) 2
set bias_params(xnd_w) 2
set bias_params(xnd_l) 0.5
set bias_params(xnd_nf) 9
set bias_params(xp1_w) 5
set bias_params(xp1_l) 0.65
set bias_params(xp1_nf) 2
set bias_params(xp2_w) 5
set bias_params(xp2_l) 0.65
set bias_params(xp2_nf) 6
set bias_params(xr1_l) 1.28
set bias_params(xr2_l) 3.6
set bias_params(xrg_l) 50
set bias_params(xrk_l) 40
EOF
}

# set every key=value pair in the case's copy, or fail if one line was not there
edit_all() {
    local name=$1 pair
    shift
    for pair in "$@"; do
        edit "$name" "${pair%%=*}" "${pair#*=}" || return 1
    done
}

# bias refusal: the pairs to change (key=value, space separated), then the expected message
bias_refusal() {
    local name=$1 pairs=$2 message=$3
    setup_bias "$name"
    # word splitting of pairs is wanted here
    # shellcheck disable=SC2086
    if edit_all "$name" $pairs; then
        expect_refusal "$name" mpro_bias params.tcl "$message"
    else
        bad "$name" "could not set $pairs in the copy"
    fi
}

bias_build() {
    local name=$1 pairs=$2
    setup_bias "$name"
    # shellcheck disable=SC2086
    if edit_all "$name" $pairs; then
        expect_build "$name" mpro_bias params.tcl
    else
        bad "$name" "could not set $pairs in the copy"
    fi
}

rm -rf "$work"
mkdir -p "$work"

# the file itself
setup no_variable
expect_refusal no_variable mpro_stage - "VEERING_PARAMS is not set"
setup no_variable_tail
expect_refusal no_variable_tail mpro_tail - "VEERING_PARAMS is not set"
setup no_file
expect_refusal no_file mpro_stage "$work/no_file/absent.tcl" "parameter file $work/no_file/absent.tcl (VEERING_PARAMS) is missing"

setup no_key
if drop no_key res_l; then
    expect_refusal no_key mpro_stage params.tcl "params.tcl does not set stage_params(res_l)"
else
    bad no_key "could not drop res_l from the copy"
fi
setup no_key_tail
if drop no_key_tail unit_dev; then
    expect_refusal no_key_tail mpro_tail params.tcl "params.tcl does not set tail_params(unit_dev)"
else
    bad no_key_tail "could not drop unit_dev from the copy"
fi

stage_refusal not_number fet_w 3.5x "stage_params(fet_w) = '3.5x' in params.tcl is not a number"
tail_refusal not_number_tail pm_l 0,9 "tail_params(pm_l) = '0,9' in params.tcl is not a number"

setup garbled
sed -i -E 's/^set stage_params\(cap_w\) .*$/set stage_params(cap_w/' "$work/garbled/params.tcl"
expect_refusal garbled mpro_stage params.tcl "params.tcl line 5: can't read \"stage_params(cap_w\""

setup unknown_key
echo "set stage_params(res_w) 0.35" >> "$work/unknown_key/params.tcl"
expect_refusal unknown_key mpro_stage params.tcl "params.tcl sets stage_params(res_w), which mpro_stage does not use"

setup empty_file
: > "$work/empty_file/params.tcl"
expect_refusal empty_file mpro_tail params.tcl "params.tcl sets no tail_params"

# stage limits, each just past
stage_refusal off_grid fet_w 3.505 "stage_params(fet_w) = 3.505 um, the layout needs a multiple of 0.01 um"
stage_refusal cap_w_1.95 cap_w 1.95 "stage_params(cap_w) = 1.95 um, the layout needs at least 2 um"
stage_refusal cap_l_1.99 cap_l 1.99 "stage_params(cap_l) = 1.99 um, the layout needs at least 2 um"
stage_refusal cap_w_30.01 cap_w 30.01 "stage_params(cap_w) = 30.01 um, the layout needs at most 30 um"
stage_refusal cap_l_10.71 cap_l 10.71 "stage_params(cap_l) = 10.71 um, the layout needs at most 10.7 um"
stage_refusal fet_w_1.71 fet_w 1.71 "stage_params(fet_w) = 1.71 um, the layout needs at least 1.72 um"
stage_refusal fet_w_28.01 fet_w 28.01 "stage_params(fet_w) = 28.01 um, the layout needs at most 28 um"
stage_refusal fet_l_0.16 fet_l 0.16 "stage_params(fet_l) = 0.16 um, the layout needs exactly 0.15 um"
stage_refusal res_l_0.5 res_l 0.5 "stage_params(res_l) = 0.5 um, the layout needs at least 0.51 um"

# tail limits, each just past
tail_refusal unit_w_1.5 unit_w 1.5 "tail_params(unit_w) = 1.5 um, the layout needs at least 1.67 um"
tail_refusal unit_w_1.66 unit_w 1.66 "tail_params(unit_w) = 1.66 um, the layout needs at least 1.67 um"
tail_refusal unit_w_14.01 unit_w 14.01 "tail_params(unit_w) = 14.01 um, the layout needs at most 14 um"
tail_refusal unit_l_0.44 unit_l 0.44 "tail_params(unit_l) = 0.44 um, the layout needs at least 0.45 um"
tail_refusal pm_l_0.44 pm_l 0.44 "tail_params(pm_l) = 0.44 um, the layout needs at least 0.45 um"
tail_refusal pm_w_2.14 pm_w 2.14 "tail_params(pm_w) = 2.14 um, the layout needs at least 2.15 um"
tail_refusal pm_w_14.51 pm_w 14.51 "tail_params(pm_w) = 14.51 um, the layout needs at most 14.5 um"
tail_refusal sw_w_2.89 sw_w 2.89 "tail_params(sw_w) = 2.89 um, the layout needs at least 2.9 um"
tail_refusal sw_w_28.01 sw_w 28.01 "tail_params(sw_w) = 28.01 um, the layout needs at most 28 um"
tail_refusal sw_l_0.16 sw_l 0.16 "tail_params(sw_l) = 0.16 um, the layout needs exactly 0.15 um"
tail_refusal unit_dev_pfet unit_dev sky130_fd_pr__pfet_01v8_lvt "tail_params(unit_dev) = sky130_fd_pr__pfet_01v8_lvt, the layout draws row U in"

# builds: the file as written, by a relative path, then each limit itself
setup stage_default
expect_build stage_default mpro_stage params.tcl
setup tail_default
expect_build tail_default mpro_tail "$work/tail_default/params.tcl"

setup stage_low
if edit stage_low fet_w 1.72 && edit stage_low res_l 0.51 && edit stage_low cap_w 2.0 && edit stage_low cap_l 2.0; then
    expect_build stage_low mpro_stage params.tcl
else
    bad stage_low "could not set the sizes in the copy"
fi
setup stage_high
if edit stage_high fet_w 28.0 && edit stage_high res_l 20.0 && edit stage_high cap_w 30.0 && edit stage_high cap_l 30.0; then
    expect_build stage_high mpro_stage params.tcl
else
    bad stage_high "could not set the sizes in the copy"
fi
setup cap_l_10.7
if edit cap_l_10.7 cap_l 10.7; then
    expect_build cap_l_10.7 mpro_stage params.tcl
else
    bad cap_l_10.7 "could not set cap_l in the copy"
fi

setup tail_low
if edit tail_low unit_w 1.67 && edit tail_low unit_l 0.45 && edit tail_low pm_l 0.45 \
        && edit tail_low pm_w 2.15 && edit tail_low sw_w 2.9; then
    expect_build tail_low mpro_tail params.tcl
else
    bad tail_low "could not set the sizes in the copy"
fi
setup tail_high
if edit tail_high unit_w 14.0 && edit tail_high sw_w 28.0 && edit tail_high pm_w 14.5; then
    expect_build tail_high mpro_tail params.tcl
else
    bad tail_high "could not set the sizes in the copy"
fi
setup tail_nfet
if edit tail_nfet unit_dev sky130_fd_pr__nfet_01v8; then
    expect_build tail_nfet mpro_tail params.tcl
else
    bad tail_nfet "could not set unit_dev in the copy"
fi

# A size written as an integer must draw what the same size with a decimal point draws.
setup integer_form
setup decimal_form
if edit integer_form unit_w 3 && edit decimal_form unit_w 3.0; then
    run integer_form mpro_tail params.tcl
    run decimal_form mpro_tail params.tcl
    if [ ! -s "$work/integer_form/mpro_tail.gds" ] || [ ! -s "$work/decimal_form/mpro_tail.gds" ]; then
        bad integer_form "a build wrote no GDS (see $work/integer_form, $work/decimal_form)"
    elif ! cmp -s "$work/integer_form/mpro_tail.gds" "$work/decimal_form/mpro_tail.gds"; then
        bad integer_form "unit_w 3 and unit_w 3.0 give different GDS"
    else
        ok integer_form "unit_w 3 and 3.0 give the same GDS"
    fi
else
    bad integer_form "could not set unit_w in the copies"
fi

# mpro_bias: the file, then each limit just past, then builds at the limits
setup_bias no_variable_bias
expect_refusal no_variable_bias mpro_bias - "VEERING_PARAMS is not set"
setup_bias no_key_bias
if drop no_key_bias xrk_l; then
    expect_refusal no_key_bias mpro_bias params.tcl "params.tcl does not set bias_params(xrk_l)"
else
    bad no_key_bias "could not drop xrk_l from the copy"
fi
bias_refusal not_number_bias xnd_w=2.0.5 "bias_params(xnd_w) = '2.0.5' in params.tcl is not a number"
setup_bias unknown_key_bias
echo "set bias_params(xrg_w) 0.35" >> "$work/unknown_key_bias/params.tcl"
expect_refusal unknown_key_bias mpro_bias params.tcl "params.tcl sets bias_params(xrg_w), which mpro_bias does not use"

bias_refusal off_grid_bias xrg_l=50.005 "bias_params(xrg_l) = 50.005 um, the layout needs a multiple of 0.01 um"
bias_refusal xn1_nf_1.5 xn1_nf=1.5 "bias_params(xn1_nf) = 1.5, the layout needs a whole number of fingers, at least 1"
bias_refusal xkb_nf_0 xkb_nf=0 "bias_params(xkb_nf) = 0.0, the layout needs a whole number of fingers, at least 1"
bias_refusal xn2_nf_3 xn2_nf=3 "bias_params(xn2_nf) = 3, the layout needs an even count"
bias_refusal xkp_nf_5 xkp_nf=5 "bias_params(xkp_nf) = 5, the layout needs an even count"
bias_refusal xnc_nf_3 xnc_nf=3 "bias_params(xnc_nf) = 3, the layout draws exactly 2"
bias_refusal xmk_nf_1 xmk_nf=1 "bias_params(xmk_nf) = 1, the layout draws exactly 2"
bias_refusal xgd_nf_2 xgd_nf=2 "bias_params(xgd_nf) = 2, the layout draws exactly 1"
bias_refusal xgr_w_2.01 xgr_w=2.01 "bias_params(xgr_w) = 2.01 um, the layout needs exactly 2 um (row A"
bias_refusal xn2_l_0.51 xn2_l=0.51 "bias_params(xn2_l) = 0.51 um, the layout needs exactly 0.5 um (row A"
bias_refusal xkb_w_1.99 xkb_w=1.99 "bias_params(xkb_w) = 1.99 um, the layout needs exactly 2 um (row B"
bias_refusal xkp_l_0.49 xkp_l=0.49 "bias_params(xkp_l) = 0.49 um, the layout needs exactly 0.5 um (row B"
bias_refusal xp2_w_5.01 xp2_w=5.01 "bias_params(xp2_w) = 5.01 um, the layout needs exactly 5 um (the PMOS row"
bias_refusal xp2_l_0.64 xp2_l=0.64 "bias_params(xp2_l) = 0.64 um, the layout needs exactly 0.65 um (the PMOS row"
bias_refusal xnc_l_0.16 xnc_l=0.16 "bias_params(xnc_l) = 0.16 um, the layout needs exactly 0.15 um"
bias_refusal xgd_l_0.14 xgd_l=0.14 "bias_params(xgd_l) = 0.14 um, the layout needs exactly 0.15 um"
bias_refusal xmk_l_0.16 xmk_l=0.16 "bias_params(xmk_l) = 0.16 um, the layout needs exactly 0.15 um"
bias_refusal row_a_l_0.25 "xn1_l=0.25 xn2_l=0.25 xgr_l=0.25" "bias_params(xn1_l) = 0.25 um, the layout needs at least 0.26 um"
bias_refusal row_b_l_0.25 "xnd_l=0.25 xkp_l=0.25 xkb_l=0.25" "bias_params(xnd_l) = 0.25 um, the layout needs at least 0.26 um"
bias_refusal pmos_l_0.34 "xp1_l=0.34 xp2_l=0.34" "bias_params(xp1_l) = 0.34 um, the layout needs at least 0.35 um"
bias_refusal row_a_w_1.38 "xn1_w=1.38 xn2_w=1.38 xgr_w=1.38" "bias_params(xn1_w) = 1.38 um, the layout needs at least 1.39 um"
bias_refusal row_b_w_1.38 "xnd_w=1.38 xkp_w=1.38 xkb_w=1.38" "bias_params(xnd_w) = 1.38 um, the layout needs at least 1.39 um"
bias_refusal row_a_w_14.01 "xn1_w=14.01 xn2_w=14.01 xgr_w=14.01" "bias_params(xn1_w) = 14.01 um, the layout needs at most 14 um"
bias_refusal row_b_w_14.01 "xnd_w=14.01 xkp_w=14.01 xkb_w=14.01" "bias_params(xnd_w) = 14.01 um, the layout needs at most 14 um"
bias_refusal pmos_w_0.41 "xp1_w=0.41 xp2_w=0.41" "bias_params(xp1_w) = 0.41 um, the layout needs at least 0.42 um"
bias_refusal pmos_w_14.51 "xp1_w=14.51 xp2_w=14.51" "bias_params(xp1_w) = 14.51 um, the layout needs at most 14.5 um"
bias_refusal xgd_w_1.68 xgd_w=1.68 "bias_params(xgd_w) = 1.68 um, the layout needs at least 1.685 um"
bias_refusal xgd_w_14.01 xgd_w=14.01 "bias_params(xgd_w) = 14.01 um, the layout needs at most 14 um"
bias_refusal xnc_w_1.94 xnc_w=1.94 "bias_params(xnc_w) = 1.94 um, the layout needs at least 1.95 um"
bias_refusal xnc_w_14.01 xnc_w=14.01 "bias_params(xnc_w) = 14.01 um, the layout needs at most 14 um"
bias_refusal xmk_w_1.34 xmk_w=1.34 "bias_params(xmk_w) = 1.34 um, the layout needs at least 1.345 um"
bias_refusal xmk_w_3.49 xmk_w=3.49 "bias_params(xmk_w) = 3.49 um, the layout needs at most 3.48 um"
bias_refusal xrk_l_0.5 xrk_l=0.5 "bias_params(xrk_l) = 0.5 um, the layout needs at least 0.51 um"
bias_refusal xr2_l_0.5 xr2_l=0.5 "bias_params(xr2_l) = 0.5 um, the layout needs at least 0.51 um"
# floorplan: a short row B, and an XND without a source strip left of the tracks
bias_refusal short_row_b "xnd_l=0.3 xkp_l=0.3 xkb_l=0.3 xn1_l=0.3 xn2_l=0.3 xgr_l=0.3" \
    "row B's vtail via at x = "
bias_refusal no_vss_link "xnd_nf=1 xnd_l=2.0 xkp_l=2.0 xkb_l=2.0" \
    "row B has no XND source strip left of its pa and vtail tracks"

bias_build bias_default ""
bias_build bias_low "xn1_w=1.39 xn2_w=1.39 xgr_w=1.39 xn1_l=0.35 xn2_l=0.35 xgr_l=0.35
    xnd_w=1.39 xkp_w=1.39 xkb_w=1.39 xnd_l=0.35 xkp_l=0.35 xkb_l=0.35
    xp1_w=0.42 xp2_w=0.42 xp1_l=0.35 xp2_l=0.35 xgd_w=1.38 xnc_w=1.87 xmk_w=1.35
    xrg_l=0.51 xrk_l=0.51 xr1_l=0.51 xr2_l=0.51"
bias_build bias_high "xn1_w=14.0 xn2_w=14.0 xgr_w=14.0 xn1_l=2.0 xn2_l=2.0 xgr_l=2.0
    xnd_w=14.0 xkp_w=14.0 xkb_w=14.0 xnd_l=2.0 xkp_l=2.0 xkb_l=2.0
    xp1_w=14.5 xp2_w=14.5 xp1_l=2.0 xp2_l=2.0 xgd_w=14.0 xnc_w=14.0 xmk_w=13.48
    xrg_l=83.3 xr1_l=20 xr2_l=25"
# odd and even finger counts at each end of the rows
bias_build bias_fingers "xn1_nf=2 xn2_nf=2 xgr_nf=2 xnd_nf=12 xkp_nf=2 xkb_nf=2 xp1_nf=1 xp2_nf=3"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
