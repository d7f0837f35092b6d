# write_driver: one column of write bit line drivers, drawn for Magic in batch

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives.tcl]

if {[catch {
    set schematic [file join $root circuits write_driver.sp]
    foreach device {xinvert_n xinvert_p xtrue_n xtrue_p} {
        set size($device) [schematic_device $schematic $device]
    }
    foreach {first second} {xinvert_n xtrue_n xinvert_p xtrue_p} {
        if {[lrange $size($first) 1 2] ne [lrange $size($second) 1 2]} {
            error "$first and $second of write_driver differ, but the layout draws them alike"
        }
    }
    set column [array_columns [file join $root build layout sram_array.gds]]
} error]} {
    puts stderr "write_driver.tcl: $error"
    exit 1
}

work_folder [file join $root build layout write_driver]

# The two inverters sit one above the other, NMOS pair on top and PMOS pair in the n-well below,
# each pair on one diffusion with its supply strip shared in the middle. All four gate contacts
# line up on the right, where din runs down to the bottom edge. wbl and wblb come in at the
# array's x on the top edge, and dout passes straight through at x_dout, as in read_column.
proc draw_write_driver {} {
    global size column diff_space nwell_ndiff nwell_pdiff li_space m1_space pad bitline_width supply_line

    set pitch [dict get $column pitch]
    set x_wbl [dict get $column wbl]
    set x_wblb [dict get $column wblb]
    set x_dout 7.6

    set n [device {*}$size(xinvert_n)]
    set p [device {*}$size(xinvert_p)]

    # heights, from the top edge down; the top 0.35 um stays clear of diffusion for the block above
    set y_invert_n [expr {-0.35 - [get $n half_len]}]
    set y_vss [expr {$y_invert_n - [get $n strip]}]
    set y_true_n [expr {$y_vss - [get $n strip]}]
    set nwell_top [expr {$y_true_n - [get $n half_len] - $nwell_ndiff}]
    set y_true_p [expr {$nwell_top - $nwell_pdiff - [get $p half_len]}]
    set y_vddp [expr {$y_true_p - [get $p strip]}]
    set y_invert_p [expr {$y_vddp - [get $p strip]}]
    set nwell_bottom [expr {$y_invert_p - [get $p half_len] - $nwell_pdiff}]
    set bottom [expr {[grid $nwell_bottom] - 0.2}]

    # columns: the NMOS diffusion starts at wbl, both pairs end on the same x, so that the gate
    # contacts line up at x_gate
    set cx_n [expr {$x_wbl + [get $n w] / 2.0}]
    set x_gate [expr {$cx_n + [get $n contact]}]
    set cx_p [expr {$x_gate - [get $p contact]}]
    set x_din [up [expr {$x_gate + $pad + $m1_space + $bitline_width / 2.0}] 0.005]
    if {$x_din + $bitline_width / 2.0 + $m1_space + $bitline_width / 2.0 > $x_dout} {
        error "din at $x_din runs into dout at $x_dout"
    }

    load write_driver

    # devices
    place $n right $cx_n $y_invert_n invert_n
    place $n right $cx_n $y_true_n true_n
    place $p right $cx_p $y_true_p true_p
    place $p right $cx_p $y_invert_p invert_p

    # well and taps, beside dout on the right
    rect nwell 0 $nwell_bottom $pitch $nwell_top
    set x_tap [expr {($x_dout + $pitch) / 2.0}]
    tap p [expr {$x_tap - 0.45}] [expr {$y_vss - 0.145}] [expr {$x_tap + 0.45}] [expr {$y_vss + 0.145}] \
        [list [expr {$x_tap - 0.2}] $y_vss [expr {$x_tap + 0.2}] $y_vss]
    tap n [expr {$x_tap - 0.45}] [expr {$y_vddp - 0.145}] [expr {$x_tap + 0.45}] [expr {$y_vddp + 0.145}] \
        [list [expr {$x_tap - 0.2}] $y_vddp [expr {$x_tap + 0.2}] $y_vddp]
    foreach y [list $y_vss $y_vddp] {
        rect li [expr {$x_tap - 0.37}] [expr {$y - 0.085}] [expr {$x_tap + 0.37}] [expr {$y + 0.085}]
        stack $x_tap $y $y
    }

    # supplies, onto the shared strips
    foreach x [list [expr {$cx_n - 0.6}] [expr {$cx_n + 0.6}]] {
        stack $x $y_vss $y_vss
    }
    foreach x [list [expr {$cx_p - 0.5}] [expr {$cx_p + 0.2}]] {
        stack $x $y_vddp $y_vddp
    }
    rect m2 0 [expr {$y_vss - $supply_line / 2.0}] $pitch [expr {$y_vss + $supply_line / 2.0}]
    rect m2 0 [expr {$y_vddp - $supply_line / 2.0}] $pitch [expr {$y_vddp + $supply_line / 2.0}]

    # wblb: drains of the invert pair, and over to the gates of the true pair
    set y_jog [expr {($y_true_n + $y_true_p) / 2.0}]
    set y_wblb_p [expr {$y_invert_p - [get $p strip]}]
    mcon $x_wblb [expr {$y_invert_n + [get $n strip]}]
    mcon $x_wblb $y_wblb_p
    rect m1 [expr {$x_wblb - $bitline_width / 2.0}] $y_wblb_p [expr {$x_wblb + $bitline_width / 2.0}] 0
    mcon $x_gate $y_true_n
    mcon $x_gate $y_true_p
    rect m1 [expr {$x_gate - $bitline_width / 2.0}] $y_true_p [expr {$x_gate + $bitline_width / 2.0}] $y_true_n
    rect m1 $x_wblb [expr {$y_jog - $bitline_width / 2.0}] $x_gate [expr {$y_jog + $bitline_width / 2.0}]

    # wbl: drains of the true pair
    set y_wbl_n [expr {$y_true_n - [get $n strip]}]
    set y_wbl_p [expr {$y_true_p + [get $p strip]}]
    foreach {y cx} [list $y_wbl_n $cx_n $y_wbl_p $cx_p] {
        rect li [expr {$x_wbl - 0.085}] [expr {$y - 0.085}] $cx [expr {$y + 0.085}]
        mcon $x_wbl $y
    }
    rect m1 [expr {$x_wbl - $bitline_width / 2.0}] $y_wbl_p [expr {$x_wbl + $bitline_width / 2.0}] 0

    # din: gates of the invert pair, down to the bottom edge
    foreach y [list $y_invert_n $y_invert_p] {
        rect li $x_gate [expr {$y - 0.085}] [expr {$x_din + 0.085}] [expr {$y + 0.085}]
        mcon $x_din $y
    }
    rect m1 [expr {$x_din - $bitline_width / 2.0}] $bottom [expr {$x_din + $bitline_width / 2.0}] $y_invert_n

    # dout passes through
    rect m1 [expr {$x_dout - $bitline_width / 2.0}] $bottom [expr {$x_dout + $bitline_width / 2.0}] 0

    # ports, in the order of the schematic
    set half [expr {$bitline_width / 2.0}]
    pin m1 din [expr {$x_din - $half}] $bottom [expr {$x_din + $half}] [expr {$bottom + 0.4}] 1
    pin m1 wbl [expr {$x_wbl - $half}] -0.4 [expr {$x_wbl + $half}] 0 2
    pin m1 wblb [expr {$x_wblb - $half}] -0.4 [expr {$x_wblb + $half}] 0 3
    pin m1 dout [expr {$x_dout - $half}] -0.4 [expr {$x_dout + $half}] 0 4
    set half [expr {$supply_line / 2.0}]
    pin m2 vddp 0 [expr {$y_vddp - $half}] 0.4 [expr {$y_vddp + $half}] 5
    pin m2 vss 0 [expr {$y_vss - $half}] 0.4 [expr {$y_vss + $half}] 6

    puts [format "write_driver %.3f x %.3f um" $pitch [expr {-$bottom}]]
}

if {[catch {
    draw_write_driver
    gds write [file join $root build layout write_driver.gds]
} error]} {
    puts stderr "write_driver.tcl: $error"
    exit 1
}
quit -noprompt
