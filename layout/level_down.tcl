# level_down, level_down_x2 and level_down_x4: 1.8 V control to the array supply, for Magic in batch

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives.tcl]

set cells {level_down level_down_x2 level_down_x4}
work_folder [file join $root build layout level_down]

# device sizes; the three subcircuits use the same instance names, so each is read from a file
# of its own. Magic leaves a batch script on an error with status 0, hence the catch.
if {[catch {
    set handle [open [file join $root circuits level_down.sp]]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach cell $cells {
        set part [file join [pwd] $cell.sp]
        set handle [open $part w]
        set inside 0
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[lrange $words 0 1] eq [list .subckt $cell]} {
                set inside 1
            } elseif {[lrange $words 0 1] eq [list .ends $cell]} {
                set inside 0
            } elseif {$inside} {
                puts $handle $line
            }
        }
        close $handle
        foreach name {n1 p1 n2 p2} {
            set size($cell,$name) [schematic_device $part x$name]
        }
        file delete $part
    }
} error]} {
    puts stderr "level_down.tcl: $error"
    exit 1
}

# The output devices are drawn as fingers of at most 2 um, stacked on shared strips.
proc fingers {w} {
    set count [expr {int(ceil($w / 2.0 - 1e-6))}]
    return [list $count [expr {$w / $count}]]
}

# The NMOS row is on top, so that the write driver's n-well 0.2 um above the top edge stays
# clear of it, and the PMOS row below it in an n-well that spans the width. The input stage sits
# on the left with its gates on the left edge, the taps in the middle and the output fingers on
# the right, their strips alternating between supply and out from the row's outer edge.
proc draw_level_down {cell} {
    global size signal_line supply_line bitline_width

    set width 7.2
    set x_out 6.4
    set x_in 0.4
    set x_right 6.6
    set step 0.64

    lassign [fingers [lindex $size($cell,n2) 1]] count_n width_n
    lassign [fingers [lindex $size($cell,p2) 1]] count_p width_p
    if {$width_n != $width_p} {
        error "$cell: output fingers of [format %.3g $width_n] and [format %.3g $width_p] um, drawn alike"
    }
    set n1 [device {*}$size($cell,n1)]
    set p1 [device {*}$size($cell,p1)]
    set n2 [device [lindex $size($cell,n2) 0] $width_n [lindex $size($cell,n2) 2]]
    set p2 [device [lindex $size($cell,p2) 0] $width_p [lindex $size($cell,p2) 2]]

    # rows, from the top edge down
    set y_n0 [expr {-0.35 - [get $n2 half_len]}]
    set y_n_last [expr {$y_n0 - ($count_n - 1) * $step}]
    set nwell_top [expr {$y_n_last - [get $n2 half_len] - 0.34}]
    set y_p0 [expr {$nwell_top - 0.18 - [get $p2 half_len]}]
    set y_p_last [expr {$y_p0 - ($count_p - 1) * $step}]
    set nwell_bottom [expr {$y_p_last - [get $p2 half_len] - 0.18}]
    set bottom [grid [expr {$nwell_bottom - 0.2}]]
    set y_gap [expr {($y_n_last + $y_p0) / 2.0}]
    set y_vss [expr {$y_n0 + [get $n2 strip]}]
    set y_vsup [expr {$y_p0 - [get $p2 strip]}]

    # columns
    set cx_n1 [expr {$x_in + [get $n1 contact]}]
    set cx_p1 [expr {$x_in + [get $p1 contact]}]
    set input_right [expr {max($cx_n1 + [get $n1 w] / 2.0, $cx_p1 + [get $p1 w] / 2.0)}]
    set cx_n2 [expr {$x_right - $width_n / 2.0}]
    set x_gate [expr {$cx_n2 - [get $n2 contact]}]
    set cx_p2 [expr {$x_gate + [get $p2 contact]}]
    set x_tap [grid [expr {$input_right + 0.65}]]
    if {$x_tap + 0.3 + 0.075 > $x_gate - [get $n2 head]} {
        error "$cell: input stage too wide for the column"
    }

    load $cell

    # devices
    place $n1 left $cx_n1 $y_n_last n1
    place $p1 left $cx_p1 $y_p0 p1
    for {set i 0} {$i < $count_n} {incr i} {
        place $n2 left $cx_n2 [expr {$y_n0 - $i * $step}] n2_$i
    }
    for {set i 0} {$i < $count_p} {incr i} {
        place $p2 left $cx_p2 [expr {$y_p0 - $i * $step}] p2_$i
    }

    # well and taps
    rect nwell 0 $nwell_bottom $width $nwell_top
    foreach {kind y} [list p $y_vss n $y_vsup] {
        tap $kind [expr {$x_tap - 0.3}] [expr {$y - 0.145}] [expr {$x_tap + 0.3}] [expr {$y + 0.145}] [list $x_tap $y]
        rect li [expr {$x_tap - 0.255}] [expr {$y - 0.085}] [expr {$x_tap + 0.255}] [expr {$y + 0.085}]
        stack $x_tap $y $y
    }

    # in: both input gates, down to the bottom edge
    rect li [expr {$x_in - 0.085}] $y_p0 [expr {$x_in + 0.085}] $y_n_last
    mcon $x_in $y_p0
    rect m1 [expr {$x_in - $bitline_width / 2.0}] $bottom [expr {$x_in + $bitline_width / 2.0}] $y_p0

    # mid: input drains across the gap, over to the output gates
    rect li [expr {$cx_n1 - 0.085}] [expr {$y_p0 + [get $p1 strip]}] [expr {$cx_n1 + 0.085}] \
        [expr {$y_n_last - [get $n1 strip]}]
    rect li [expr {$cx_n1 - 0.085}] [expr {$y_gap - 0.085}] [expr {$x_gate + 0.085}] [expr {$y_gap + 0.085}]
    rect li [expr {$x_gate - 0.085}] $y_p_last [expr {$x_gate + 0.085}] $y_n0

    # supplies; strips alternate from the supply on the row's outer edge
    stack $cx_n1 [expr {$y_n_last + [get $n1 strip]}] $y_vss
    stack $cx_p1 [expr {$y_p0 - [get $p1 strip]}] $y_vsup
    set y_out_low 0
    for {set k 0} {$k <= $count_n} {incr k} {
        set y [expr {$y_vss - $k * $step}]
        if {$k % 2 == 0} {
            foreach x {4.95 5.55} {
                stack $x $y $y_vss
            }
        } else {
            mcon $x_out $y
            set y_out_low $y
        }
    }
    for {set k 0} {$k <= $count_p} {incr k} {
        set y [expr {$y_p0 + [get $p2 strip] - $k * $step}]
        if {$k % 2 == 1} {
            foreach x {4.95 5.55} {
                stack $x $y $y_vsup
            }
        } else {
            mcon $x_out $y
            set y_out_low $y
        }
    }
    foreach y [list $y_vss $y_vsup] {
        rect m2 0 [expr {$y - $supply_line / 2.0}] $width [expr {$y + $supply_line / 2.0}]
    }

    # out: every drain strip, up to the top edge
    rect m1 [expr {$x_out - $bitline_width / 2.0}] [expr {$y_out_low - 0.16}] [expr {$x_out + $bitline_width / 2.0}] 0

    # ports in the order of the schematic
    set half [expr {$bitline_width / 2.0}]
    pin m1 in [expr {$x_in - $half}] $bottom [expr {$x_in + $half}] [expr {$bottom + 0.4}] 1
    pin m1 out [expr {$x_out - $half}] -0.4 [expr {$x_out + $half}] 0 2
    set half [expr {$supply_line / 2.0}]
    pin m2 vsup 0 [expr {$y_vsup - $half}] 0.4 [expr {$y_vsup + $half}] 3
    pin m2 vss 0 [expr {$y_vss - $half}] 0.4 [expr {$y_vss + $half}] 4

    puts [format "%s %.3f x %.3f um" $cell $width [expr {-$bottom}]]
}

# Every generated device is made before the first cell is loaded, since the generator leaves
# its own cell loaded.
if {[catch {
    foreach cell $cells {
        foreach name {n1 p1} {
            device {*}$size($cell,$name)
        }
        foreach name {n2 p2} {
            lassign $size($cell,$name) type w l
            device $type [lindex [fingers $w] 1] $l
        }
    }
    foreach cell $cells {
        draw_level_down $cell
    }
    foreach cell $cells {
        load $cell
        gds write [file join $root build layout $cell.gds]
    }
} error]} {
    puts stderr "level_down.tcl: $error"
    exit 1
}
quit -noprompt
