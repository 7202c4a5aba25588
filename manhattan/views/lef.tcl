# LEF abstract of a built cell

crashbackups stop

namespace eval abstract {
    variable shapes
    variable references
    variable boxes
}

# Decode an 8-byte GDS real
proc abstract::real {bytes} {
    binary scan $bytes Wu word
    set sign [expr {$word >> 63 ? -1.0 : 1.0}]
    set exponent [expr {($word >> 56) & 0x7f}]
    set mantissa [expr {$word & 0xffffffffffffff}]
    return [expr {$sign * $mantissa / 2.0**56 * 16.0**($exponent - 64)}]
}

# Join two boxes
proc abstract::merge {box other} {
    if {$box eq ""} { return $other }
    if {$other eq ""} { return $box }
    lassign $box left bottom right top
    lassign $other x0 y0 x1 y1
    return [list [expr {min($left, $x0)}] [expr {min($bottom, $y0)}] \
                 [expr {max($right, $x1)}] [expr {max($top, $y1)}]]
}

# Enclose a list of points
proc abstract::enclose {points} {
    set box ""
    foreach {x y} $points {
        set box [merge $box [list $x $y $x $y]]
    }
    return $box
}

# Read the shapes and references of every structure
# Magic grows pwell around diffusion and drops the implants' enclosure, so its own
# box of the cell is no measure of the layout. The stream itself gives the box.
proc abstract::read_stream {path} {
    variable shapes
    variable references
    variable boxes
    array unset shapes
    array unset references
    array unset boxes

    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set at 0
    set micron 0
    set name ""
    set element ""
    set ended 0
    while {$at < [string length $data]} {
        if {[binary scan $data @${at}Sucu length type] != 2 || $length < 4
            || $at + $length > [string length $data]} {
            error "$path is cut off or is no GDS stream (byte $at)"
        }
        set body [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
        incr at $length
        switch -- $type {
            3 {
                set micron [expr {[real [string range $body 8 15]] * 1e6}]
            }
            4 {
                set ended 1
                break
            }
            6 {
                set name [string trimright $body "\0"]
                set shapes($name) ""
                set references($name) {}
            }
            8 - 45 {
                set element shape
            }
            9 {
                error "$name holds a PATH, which this script does not measure"
            }
            10 - 11 {
                set element reference
                lassign {0 1.0 0.0 1 1} flip magnification angle columns rows
            }
            12 - 21 {
                set element other
            }
            16 {
                binary scan $body I* points
                if {$element eq "shape"} {
                    set shapes($name) [merge $shapes($name) [enclose $points]]
                }
            }
            17 {
                if {$element eq "reference"} {
                    lappend references($name) [list $master $flip $magnification $angle $columns $rows $points]
                }
                set element ""
            }
            18 {
                set master [string trimright $body "\0"]
            }
            19 {
                binary scan $body SuSu columns rows
            }
            26 {
                binary scan $body Su flags
                if {$flags & 0x6} {
                    error "$name places $master with an absolute angle or magnification"
                }
                set flip [expr {($flags & 0x8000) != 0}]
            }
            27 {
                set magnification [real $body]
            }
            28 {
                set angle [real $body]
            }
        }
    }
    if {!$ended} {
        error "$path is cut off before its ENDLIB record"
    }
    if {$micron <= 0} {
        error "$path has no UNITS record"
    }
    return $micron
}

# Turn a box by a reference's flip, magnification and right angle
proc abstract::turn {box flip magnification angle} {
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "a reference turns by $angle degrees, which is no right angle"
    }
    lassign $box left bottom right top
    set points {}
    foreach {x y} [list $left $bottom $right $top $left $top $right $bottom] {
        if {$flip} { set y [expr {-$y}] }
        set x [expr {$x * $magnification}]
        set y [expr {$y * $magnification}]
        switch -- [expr {$quarter % 4}] {
            1 { lassign [list [expr {-$y}] $x] x y }
            2 { lassign [list [expr {-$x}] [expr {-$y}]] x y }
            3 { lassign [list $y [expr {-$x}]] x y }
        }
        lappend points $x $y
    }
    return [enclose $points]
}

# Measure a structure and everything it places, in database units
proc abstract::extent {name} {
    variable shapes
    variable references
    variable boxes
    if {[info exists boxes($name)]} { return $boxes($name) }
    if {![info exists shapes($name)]} {
        error "the stream holds no structure $name"
    }

    set box $shapes($name)
    foreach reference $references($name) {
        lassign $reference master flip magnification angle columns rows points
        set inner [extent $master]
        if {$inner eq ""} { continue }
        set turned [turn $inner $flip $magnification $angle]

        # Place the turned box at the array's four corner copies
        lassign $points x y column_x column_y row_x row_y
        set origins [list $x $y]
        if {[llength $points] == 6} {
            set step_x [expr {($column_x - $x) / double($columns)}]
            set step_y [expr {($column_y - $y) / double($columns)}]
            set rise_x [expr {($row_x - $x) / double($rows)}]
            set rise_y [expr {($row_y - $y) / double($rows)}]
            set origins {}
            foreach i [list 0 [expr {$columns - 1}]] {
                foreach j [list 0 [expr {$rows - 1}]] {
                    lappend origins [expr {$x + $i * $step_x + $j * $rise_x}] [expr {$y + $i * $step_y + $j * $rise_y}]
                }
            }
        }
        foreach {dx dy} $origins {
            lassign $turned left bottom right top
            set box [merge $box [list [expr {$left + $dx}] [expr {$bottom + $dy}] [expr {$right + $dx}] [expr {$top + $dy}]]]
        }
    }
    set boxes($name) $box
    return $box
}

# Write the abstract of the stream's top cell
proc abstract::make {gds lef ports} {
    file delete -force $lef
    if {![file isfile $gds]} {
        error "there is no $gds"
    }
    set cell [file rootname [file tail $gds]]

    # Measure the layout in the stream
    set micron [read_stream $gds]
    set layout [extent $cell]
    if {$layout eq ""} {
        error "$cell is empty"
    }

    # Read the layout into Magic, which starts on its own demonstration kit without the rcfile
    if {[tech name] ne "ihp-sg13g2"} {
        error "Magic runs on the kit [tech name]; give it the ihp-sg13g2 rcfile"
    }
    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        error "Magic read no cell $cell from $gds"
    }
    load $cell
    select top cell

    # Fix the abstract's outline to the layout's box, rounded outward to Magic's grid
    # Magic reads FIXED_BBOX in the units in force when it writes, so they are set to
    # internal ones here. Its grid can be finer than 5 nm after the read, so it is asked
    # for now, and both scales are rounded to whole picometres.
    set grid [expr {double(round([cif scale out] * 1e6)) / round($micron * 1e6)}]
    lassign $layout left bottom right top
    units internal
    property FIXED_BBOX [list [expr {int(floor($left / $grid))}] [expr {int(floor($bottom / $grid))}] \
                              [expr {int(ceil($right / $grid))}] [expr {int(ceil($top / $grid))}]]

    # Make every top-level label a port, then keep the schematic's ports only
    select area labels
    set names {}
    foreach label [lindex [what -list] 1] {
        lassign $label text type owner
        if {$owner eq ""} { lappend names $text }
    }
    if {$names eq ""} {
        error "$cell has no label in its top cell"
    }
    select top cell
    port makeall

    # Turn the labels of inner nets back into plain labels, and fail on a port with no label
    if {[llength $ports] == 0} {
        error "no ports are given for $cell"
    }
    foreach name $ports {
        if {[lsearch -exact $names $name] < 0} {
            error "$cell has no label for its port $name"
        }
    }
    foreach name [lsort -unique $names] {
        if {[lsearch -exact $ports $name] < 0} {
            select clear
            findlabel $name
            select area labels
            port remove
        }
    }
    select top cell

    # Mark the supplies
    foreach name [lsort -unique $names] {
        switch -- [string tolower $name] {
            vdd { port $name use power }
            vss { port $name use ground }
        }
    }

    # Write the abstract with every net's metal in full
    file mkdir [file dirname $lef]
    lef write $lef
    if {![file isfile $lef]} {
        error "Magic wrote no $lef"
    }

    # Put the generator line first
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    set channel [open $lef w]
    puts -nonewline $channel "# Written by manhattan/views/lef.tcl (make lef) from $gds; do not edit\n$text"
    close $channel
    puts "wrote $cell: $lef"
}

# Take the paths from the environment, because Magic passes a script no arguments
if {[catch {
    foreach key {GDS LEF PORTS} {
        if {![info exists ::env($key)]} {
            error "set $key in the environment"
        }
    }
    abstract::make $::env(GDS) $::env(LEF) $::env(PORTS)
} problem]} {
    puts stderr "lef.tcl: $problem"
    exit 1
}
exit 0
