# Drawing helpers shared by the leaf layout scripts (lengths in um)

# Coordinates go to Magic in internal units (0.005 um) with the "i" suffix, so the
# helpers draw the same whatever the calling script set with "units".
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc setbox {x0 y0 x1 y1} {
    box values [u $x0]i [u $y0]i [u $x1]i [u $y1]i
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# rectangle by centre and size
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Vias centred at (x, y). The list metals gives width and height of the lower metal,
# then of the upper one. The defaults are the shapes of the kit's via1_draw, via2_draw
# and via3_draw.
proc via1 {x y {metals {0.36 0.26 0.26 0.36}}} {
    lassign $metals w1 h1 w2 h2
    crect via1 $x $y 0.26 0.26
    crect m2 $x $y $w2 $h2
    crect m1 $x $y $w1 $h1
}

proc via2 {x y {metals {0.28 0.38 0.38 0.33}}} {
    lassign $metals w2 h2 w3 h3
    crect via2 $x $y 0.28 0.28
    crect m2 $x $y $w2 $h2
    crect m3 $x $y $w3 $h3
}

proc via3 {x y {metals {0.42 0.32 0.33 0.33}}} {
    lassign $metals w3 h3 w4 h4
    crect via3 $x $y 0.32 0.32
    crect m3 $x $y $w3 $h3
    crect m4 $x $y $w4 $h4
}

# Tap strips come in two kinds. ptap draws separate 0.17 um contacts and mcons on a
# 0.5 um pitch in a 0.29 um strip that carries its own metal 1. tapstrip draws one
# contact bar from x0 to x1 (Magic lays out the cuts) in a 0.41 um implant, and
# tapm1 puts mcon and metal 1 over it.
proc ptap {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
    set n [expr {int(floor(($x1 - $x0 - 0.4) / 0.5)) + 1}]
    set xs [expr {($x0 + $x1) / 2.0 - ($n - 1) * 0.25}]
    rect li [expr {$xs - 0.165}] [expr {$y - 0.125}] [expr {$xs + ($n - 1) * 0.5 + 0.165}] [expr {$y + 0.125}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$xs + $k * 0.5}]
        crect psc $x $y 0.17 0.17
        crect mcon $x $y 0.17 0.17
    }
    rect m1 $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
}

# kind p (substrate) or n (n-well)
proc tapstrip {kind x0 x1 y} {
    if {$kind == "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d [expr {$x0 - 0.12}] [expr {$y - 0.205}] [expr {$x1 + 0.12}] [expr {$y + 0.205}]
    rect $c $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
}

# mcon 0.2 um inside the metal's ends
proc tapm1 {x0 x1 y} {
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

# Print the reason and leave Magic with exit status 1. A Tcl error alone would leave it
# with status 0 after the script.
proc refuse {cell message} {
    puts stderr "$cell: $message"
    exit 1
}

# The parameter file that VEERING_PARAMS names, evaluated in a safe interpreter so that
# it cannot change anything in Magic. Returns the path and the array's keys and values.
proc params_file {cell array} {
    global env
    if {![info exists env(VEERING_PARAMS)] || $env(VEERING_PARAMS) eq ""} {
        refuse $cell "VEERING_PARAMS is not set, it must name the parameter file from veering netlist"
    }
    set path $env(VEERING_PARAMS)
    if {![file isfile $path]} {
        refuse $cell "parameter file $path (VEERING_PARAMS) is missing"
    }
    if {[catch {
        set fh [open $path r]
        set text [read $fh]
        close $fh
    } result]} {
        refuse $cell "cannot read the parameter file $path: $result"
    }

    # catch inside the sandbox, so the error line counts from the file's first line
    set sandbox [interp create -safe]
    if {[$sandbox eval [list catch $text ::message ::options]]} {
        set message [$sandbox eval {set ::message}]
        set line [$sandbox eval {dict get $::options -errorline}]
        interp delete $sandbox
        refuse $cell "$path line $line: $message"
    }
    set found [$sandbox eval [list array get $array]]
    interp delete $sandbox
    if {[llength $found] == 0} {
        refuse $cell "$path sets no $array"
    }

    return [list $path $found]
}

# Read the array $array from the file that VEERING_PARAMS names (veering netlist writes
# it) into a global array of the same name. It must hold exactly the keys in numbers,
# each a plain decimal number, and in words, each a single word.
proc read_params {cell array numbers {words {}}} {
    lassign [params_file $cell $array] path found
    upvar #0 $array values
    array unset values
    array set values $found
    foreach key [concat $numbers $words] {
        if {![info exists values($key)]} {
            refuse $cell "$path does not set ${array}($key)"
        }
    }
    foreach key [lsort [array names values]] {
        if {$key ni $numbers && $key ni $words} {
            refuse $cell "$path sets ${array}($key), which $cell does not use"
        }
    }
    foreach key $numbers {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $values($key)]} {
            refuse $cell "${array}($key) = '$values($key)' in $path is not a number"
        }
        # as a double, because a size written as an integer (unit_w 3) would divide as one
        set values($key) [expr {double($values($key))}]
    }
    foreach key $words {
        if {![regexp {^[A-Za-z0-9_]+$} $values($key)]} {
            refuse $cell "${array}($key) = '$values($key)' in $path is not a device name"
        }
    }
}

# Stop unless ${array}($key) op bound holds, op one of >= <= ==. The reason says which
# part of the layout sets the bound. A derived bound may carry rounding, so values within
# 1e-9 um of it pass.
proc limit {cell array key op bound reason} {
    upvar #0 $array values
    set value $values($key)
    switch -- $op {
        >= { set ok [expr {$value >= $bound - 1e-9}]; set need "at least" }
        <= { set ok [expr {$value <= $bound + 1e-9}]; set need "at most" }
        == { set ok [expr {abs($value - $bound) <= 1e-9}]; set need "exactly" }
        default { error "limit: unknown operator $op" }
    }
    if {!$ok} {
        refuse $cell "${array}($key) = $value um, the layout needs $need [format %g $bound] um ($reason)"
    }
}

# Stop unless every size in keys is a multiple of 0.01 um. The generators centre their
# devices, so half of each size has to fall on the 0.005 um grid.
proc on_grid {cell array keys} {
    upvar #0 $array values
    foreach key $keys {
        set hundredths [expr {$values($key) * 100.0}]
        if {abs($hundredths - round($hundredths)) > 1e-6} {
            refuse $cell "${array}($key) = $values($key) um, the layout needs a multiple of 0.01 um"
        }
    }
}

# Generate a kit device as cell $name. We go through magic::gencell rather than
# gencell_makecell, because only the former runs the kit's parameter check, which prints
# every clamp to the log, where the Makefile looks for it. The fixed name keeps the GDS
# the same from run to run.
proc gen {name device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device gen_$name {*}$args
    set generated [instance list celldef gen_$name]
    select cell gen_$name
    delete
    select clear
    cellname rename $generated $name
    return $name
}

# Stop unless the cell's outline is w x h. A script that places a generated cell by
# its assumed geometry calls this, because the generators clamp sizes below the kit's
# minimum and then draw another outline.
proc checksize {cell w h} {
    set saved_units [units]
    units internal
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    lassign [select bbox] x0 y0 x1 y1
    delete
    select clear
    units {*}$saved_units
    set got_w [expr {($x1 - $x0) / 200.0}]
    set got_h [expr {($y1 - $y0) / 200.0}]
    if {abs($got_w - $w) > 0.001 || abs($got_h - $h) > 0.001} {
        error "checksize: $cell is $got_w x $got_h um, the script assumes $w x $h"
    }
}

# Place a cell with its origin at (x, y). orient is Magic's (v upside down, h sideways);
# without inst Magic names the instance.
proc place {cell x y {orient ""} {inst ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        set use [getcell $cell child 0 0 parent [u $x]i [u $y]i]
    } else {
        set use [getcell $cell $orient child 0 0 parent [u $x]i [u $y]i]
    }
    if {$inst ne ""} {
        identify $inst
        set use $inst
    }
    select clear
    return $use
}

proc pin {name layer x0 y0 x1 y1 index} {
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port $name make $index
}

# Magic writes the time of writing into BGNLIB and BGNSTR. Overwrite both dates of each
# with 1970-01-01 so that equal geometry gives equal bytes.
proc gds_fixed_dates {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    set fixed [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set n [string length $data]
    set i 0
    while {$i < $n} {
        binary scan $data "@${i}SuSu" len rtype
        if {$len < 4} { error "gds_fixed_dates: bad record at byte $i of $path" }
        if {($rtype == 0x0102 || $rtype == 0x0502) && $len == 28} {
            set data [string replace $data [expr {$i + 4}] [expr {$i + 27}] $fixed]
        }
        if {$rtype == 0x0400} { break }   ;# ENDLIB
        incr i $len
    }
    set fh [open $path wb]
    puts -nonewline $fh $data
    close $fh
}

# Fix the cell's outline at w x h, write it to $path with fixed dates and print the count
# of Magic's full DRC errors, for the log only, as sign-off runs its own checks.
proc write_cell {cell path w h} {
    write_cell_box $cell $path 0 0 $w $h
}

# Read the keys in numbers from the array $array, like read_params, for an array that
# several scripts share (tile_params feeds every small leaf). Other keys in the array are
# left alone, and only the keys asked for are kept.
proc read_shared_params {cell array numbers} {
    lassign [params_file $cell $array] path found
    upvar #0 $array values
    array unset values
    array set all $found
    foreach key $numbers {
        if {![info exists all($key)]} {
            refuse $cell "$path does not set ${array}($key)"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $all($key)]} {
            refuse $cell "${array}($key) = '$all($key)' in $path is not a number"
        }
        set values($key) [expr {double($all($key))}]
    }
}

# write_cell for an outline given by its corners (x0 y0 x1 y1). We set the property in
# internal units, because Magic takes FIXED_BBOX in internal units while box values
# answers in the units of the moment, which doubles the outline under Magic's default
# units. The DRC must come after the GDS is written, because its style switches the CIF
# output style.
proc write_cell_box {cell path x0 y0 x1 y1} {
    set saved_units [units]
    units internal
    setbox $x0 $y0 $x1 $y1
    property FIXED_BBOX [box values]
    units {*}$saved_units
    select top cell
    gds datestamp 0
    gds write $path
    gds_fixed_dates $path
    drc on
    drc style drc(full)
    drc check
    drc catchup
    puts "$cell: magic drc(full) errors: [drc list count total]"
}

# p-tap guard segment over the outline (0, 0)-(w, h), its length along x or y, whichever
# is longer. Tap, li and metal 1 fill the outline, so that neighbours merge. The contact
# areas stop 0.1 um short of every edge, more than half of the licon (0.17 um) and mcon
# (0.19 um) spacing, so cuts of abutting segments stay apart.
proc guard_segment {w h} {
    set inset 0.1
    rect psd 0 0 $w $h
    rect li 0 0 $w $h
    rect m1 0 0 $w $h
    if {$w >= $h} {
        set y [expr {$h / 2.0}]
        foreach type {psc mcon} {
            rect $type $inset [expr {$y - 0.085}] [expr {$w - $inset}] [expr {$y + 0.085}]
        }
    } else {
        set x [expr {$w / 2.0}]
        foreach type {psc mcon} {
            rect $type [expr {$x - 0.085}] $inset [expr {$x + 0.085}] [expr {$h - $inset}]
        }
    }
}

# A guard-ring segment cell, horizontal (length along x) or vertical, from tile_params
proc guard_cell {cell vertical} {
    global tile_params
    set gds_out $cell.gds
    file delete -force $gds_out
    read_shared_params $cell tile_params {guard_w guard_len}
    set guard_w     $tile_params(guard_w)
    set guard_len   $tile_params(guard_len)

    on_grid $cell tile_params {guard_w guard_len}
    # licon.7 asks 0.12 um of tap beside the 0.17 um contact, and the contacts stop 0.1 um
    # short of both ends.
    limit $cell tile_params guard_w >= 0.41 "licon.7, 0.12 um of tap on both sides of the contact row"
    limit $cell tile_params guard_len >= [expr {0.17 + 2 * 0.1}] "one contact 0.1 um inside both ends"
    if {$guard_len < $guard_w} {
        refuse $cell "tile_params(guard_len) = $guard_len um is shorter than guard_w = $guard_w um"
    }

    if {$vertical} { lassign [list $guard_w $guard_len] w h } else { lassign [list $guard_len $guard_w] w h }
    load $cell
    guard_segment $w $h
    pin vss metal1 0 0 $w $h 1
    write_cell_box $cell $gds_out 0 0 $w $h
}
