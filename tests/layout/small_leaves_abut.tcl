# Abutment layout of the small leaves, flattened and checked with Magic's full DRC
# Run in a scratch folder with LEAVES_GDS naming the folder that holds the leaves' GDS.
# Writes small_leaves_abut.gds there and prints the DRC count.
source [file join [file dirname [info script]] .. .. layout lib.tcl]

set cell small_leaves_abut
if {![info exists env(LEAVES_GDS)] || ![file isdirectory $env(LEAVES_GDS)]} {
    refuse $cell "LEAVES_GDS must name the folder with the leaves' GDS"
}
foreach leaf {mpro_guard mpro_guardv mpro_dummy} {
    set path [file join $env(LEAVES_GDS) $leaf.gds]
    if {![file isfile $path]} { refuse $cell "no $path" }
    gds read $path
}

# outline of a leaf in um, from the boundary Magic read from its GDS
proc outline {leaf} {
    load $leaf
    set box [property FIXED_BBOX]
    if {[llength $box] != 4} { refuse small_leaves_abut "$leaf has no outline in its GDS" }
    return [lmap value $box {expr {$value / 200.0}}]
}
lassign [outline mpro_guard] gx0 gy0 guard_len guard_w
lassign [outline mpro_guardv] vx0 vy0 vertical_w vertical_len
lassign [outline mpro_dummy] dx0 dy0 dummy_len dummy_h
foreach value [list $gx0 $gy0 $vx0 $vy0 $dx0 $dy0] {
    if {$value != 0} { refuse $cell "a leaf's outline does not start at its origin" }
}

load $cell
# ring of four horizontal segments, two abutting end to end at the bottom and the top,
# and a vertical segment on each side whose ends meet the long sides at the corners
set top [expr {$guard_w + $vertical_len}]
place mpro_guard 0 0
place mpro_guard $guard_len 0
place mpro_guard 0 $top
place mpro_guard $guard_len $top
place mpro_guardv 0 $guard_w
place mpro_guardv [expr {2 * $guard_len - $vertical_w}] $guard_w

# two dummy strips end to end, below the ring
set y_dummy [expr {-$dummy_h - 2.0}]
place mpro_dummy 0 $y_dummy
place mpro_dummy $dummy_len $y_dummy

select top cell
gds datestamp 0
gds write $cell.gds

flatten ${cell}_flat
load ${cell}_flat
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
if {$count ne "" && $count > 0} { puts [drc listall why] }
puts "$cell: magic drc(full) errors: $count"
quit -noprompt
