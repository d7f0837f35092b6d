# read_column: precharge, keeper, sense inverter, output latch and dout stage of one column, for Magic in batch

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives.tcl]

# device kinds and sizes; Magic leaves a batch script on an error with status 0, hence the catch
if {[catch {
    set schematic [file join $root circuits read_column.sp]
    foreach name {precharge keeper sense_p sense_n latch_en_p latch_en_n pass_n pass_p forward_p forward_n
                  hold_p1 hold_p2 hold_n2 hold_n1 buffer_p buffer_n dout_gate dout_p dout_n dout_clamp} {
        set size($name) [schematic_device $schematic x$name]
    }

    # series pairs share their middle diffusion, which needs equal widths
    foreach {first second} {hold_p1 hold_p2 hold_n2 hold_n1 dout_gate dout_p} {
        if {[lindex $size($first) 1] != [lindex $size($second) 1]} {
            error "$first and $second of read_column differ in width, but the layout chains them"
        }
    }
} error]} {
    puts stderr "read_column.tcl: $error"
    exit 1
}

work_folder [file join $root build layout read_column]

proc draw {} {
    global columns size bitline_width signal_line supply_line
    set pitch [dict get $columns pitch]
    set x_rbl [dict get $columns rbl]

    # rows
    # The upper band holds the rbl group and the latch, the lower one the buffer and dout stage,
    # each with its PMOS on top. The single-device rows keep sense_p 0.21 below the long keeper gate.
    set half [shape precharge half_len]
    set y_top -0.78
    set y_precharge [expr {$y_top - $half}]
    set y_keeper [expr {$y_top - [shape keeper half_len]}]
    set y_p [expr {min($y_precharge - 2 * $half - 0.27,
                       $y_keeper - [lindex $size(keeper) 2] / 2.0 - 0.21 - [lindex $size(sense_p) 2] / 2.0)}]
    set well_bottom [expr {$y_p - $half - 0.18}]
    set y_n [expr {$well_bottom - 0.34 - $half}]
    set step [expr {2 * [shape hold_p1 strip]}]
    set lower_well [expr {$y_n - $half - 0.34}]
    set y_q1 [expr {$lower_well - 0.18 - $half}]
    set y_q [expr {$y_q1 - $step}]
    set lower_bottom [expr {$y_q - $half - 0.18}]
    set y_m [expr {$lower_bottom - 0.34 - $half}]
    set height [expr {-($y_m - $half - 0.35)}]
    set y_gap [expr {($y_p + $y_n) / 2.0}]
    set y_low_gap [expr {($y_q + $y_m) / 2.0}]

    # met2 lines
    set y_precharge_b -0.51
    set y_latch_en -1.1
    set y_vddp [expr {$y_p + [shape sense_p strip]}]
    set y_stored $y_gap
    set y_vss [expr {$y_n - [shape sense_n strip]}]
    set y_hold -4.7
    set y_vddp_low [expr {$y_q + $step / 2.0}]
    set y_vss_low [expr {$y_m - $step / 2.0}]

    # The generator leaves its new cell loaded, so every shape is made before the block is loaded.
    foreach name [array names size] {
        device {*}$size($name)
    }
    load read_column

    # upper band, left to right: forward inverter, hold stack, latch_en inverter, pass gate, rbl group
    # Gate contacts 0.33 from the left edge keep their nitride cut 0.27 from the mirrored column's.
    set x_forward 0.33
    put forward_p left $x_forward $y_p
    put forward_n left $x_forward $y_n
    put hold_p1 left 2.13 [expr {$y_p + $step}]
    put hold_n1 left 2.13 [expr {$y_n - $step}]
    # hold_p2 and hold_n2 take their gates on the right, away from the stored_b column. The matched
    # devices (forward_p, forward_n, hold_p1, hold_n1) all have theirs on the left.
    put hold_p2 right [expr {2 * [at hold_p1 x] - 2.13}] $y_p
    put hold_n2 right [expr {2 * [at hold_n1 x] - 2.13}] $y_n
    put latch_en_p left 3.88 $y_p
    put latch_en_n left 3.88 $y_n
    put pass_p left 5.96 $y_p
    put pass_n left 5.96 $y_n
    put precharge left [expr {7.39 - [shape precharge contact] + [lindex $size(precharge) 1] / 2.0}] $y_precharge
    # Keeper 0.32 from the right edge: its p-implant then stays 0.38 from the mirrored keeper's.
    put keeper left [expr {9.64 - [lindex $size(keeper) 1] / 2.0 - [shape keeper contact]}] $y_keeper
    put sense_p right 8.44 $y_p
    put sense_n right 8.44 $y_n

    # lower band: buffer, dout stage, clamp
    put buffer_p left 4.105 $y_q
    put buffer_n left 4.105 $y_m
    put dout_gate left 5.93 $y_q1
    put dout_p left 5.93 $y_q
    put dout_n left 5.93 $y_m
    put dout_clamp right 9.37 $y_m

    # wells and taps
    rect nwell 0 $well_bottom $pitch -0.6
    rect nwell 3.3 $lower_bottom $pitch $lower_well
    set y_tap [expr {$y_p + $half + 0.3 + 0.145}]
    tap n 0.5 [expr {$y_tap - 0.145}] 1.1 [expr {$y_tap + 0.145}] [list 0.8 $y_tap]
    rect li 0.715 [at forward_p top] 0.885 [expr {$y_tap + 0.165}]
    set y_tap [expr {$y_n - $half - 0.3 - 0.145}]
    tap p 0.5 [expr {$y_tap - 0.145}] 1.3 [expr {$y_tap + 0.145}] [list 0.9 $y_tap]
    rect li 0.815 [expr {$y_tap - 0.165}] 0.985 [at forward_n bottom]
    tap p 0.5 [expr {$y_vss_low - 0.145}] 1.3 [expr {$y_vss_low + 0.145}] [list 0.9 $y_vss_low]
    rect li 0.815 [expr {$y_vss_low - 0.165}] 0.985 [expr {$y_vss_low + 0.165}]
    set y_tap [at dout_gate top]
    # Kept 0.6 clear of sense_n: Magic fills nsdm gaps under 0.38, which left a neck too thin here.
    tap n 9.0 [expr {$y_tap - 0.145}] 9.48 [expr {$y_tap + 0.145}] [list 9.24 $y_tap]
    rect li [at dout_gate right] [expr {$y_tap - 0.085}] 9.405 [expr {$y_tap + 0.085}]

    # forward inverter: stored in, stored_b out, and stored_b over to the hold stack's gates
    rect li [expr {$x_forward - 0.085}] $y_n [expr {$x_forward + 0.085}] $y_p
    rect li [at forward_p left] [at forward_n top] [at forward_p right] [at forward_p bottom]
    rect li [at forward_p left] [expr {$y_gap - 0.085}] 2.215 [expr {$y_gap + 0.085}]
    rect li 2.045 [at hold_n1 y] 2.215 [at hold_p1 y]
    rect li [at hold_p2 left] [at hold_n2 top] [at hold_n2 right] [at hold_p2 bottom]

    # latch_en inverter; latch_en_b to the pass PMOS in li and to hold_n2 in met1
    rect li 3.795 $y_n 3.965 $y_p
    rect li [at latch_en_p left] [at latch_en_n top] [at latch_en_p right] [at latch_en_p bottom]
    rect li [at latch_en_p right] [expr {$y_gap - 0.085}] 6.045 [expr {$y_gap + 0.085}]
    rect li 5.875 [expr {$y_gap - 0.085}] 6.045 $y_p
    mcon 4.4 $y_gap
    mcon [at hold_n2 gate] $y_n
    hline m1 [expr {[at hold_n2 gate] - 0.115}] 4.4 $y_gap 0.23
    vline m1 [at hold_n2 gate] $y_n $y_gap 0.23

    # pass NMOS gate joins the latch_en_n gate in poly
    rect poly [expr {[at latch_en_n right] + [shape latch_en_n endcap] - 0.01}] [expr {$y_n - 0.175}] \
        [expr {5.96 - [shape pass_n head] + 0.01}] [expr {$y_n + 0.175}]

    # pass gate: stored between, sense on the outer strips round the right side
    rect li [at pass_p left] [at pass_n top] [at pass_n right] [at pass_p bottom]
    rect li [at pass_p left] [expr {[at pass_p top] - 0.085}] 7.06 [expr {[at pass_p top] + 0.085}]
    rect li [at pass_n left] [expr {[at pass_n bottom] - 0.085}] 7.06 [expr {[at pass_n bottom] + 0.085}]
    rect li 6.89 [at pass_n bottom] 7.06 [at pass_p top]

    # sense: inverter drains, keeper gate and pass gate, all in li
    set x_keeper [at keeper gate]
    rect li 6.89 [expr {$y_gap - 0.085}] [expr {$x_keeper + 0.085}] [expr {$y_gap + 0.085}]
    rect li 7.78 [at sense_n top] 8.1 [at sense_p bottom]
    rect li [expr {$x_keeper - 0.085}] [expr {$y_gap - 0.085}] [expr {$x_keeper + 0.085}] [at keeper y]

    # rbl: keeper and precharge drains on top, then down to both sense gates, kept 0.23 wide
    rect li [at precharge left] [expr {[at precharge top] - 0.085}] 8.55 [expr {[at precharge top] + 0.085}]
    foreach {x y} [list $x_rbl [at keeper top] 8.44 [at precharge top] 8.44 $y_p 8.44 $y_n] {
        square mcon $x $y 0.085
    }
    rect m1 [expr {$x_rbl - 0.115}] [expr {[at keeper top] - 0.145}] [expr {$x_rbl + 0.115}] 0
    rect m1 8.325 [expr {[at precharge top] - 0.115}] [expr {$x_rbl + 0.115}] [expr {[at precharge top] + 0.115}]
    rect m1 8.325 [expr {$y_n - 0.145}] 8.555 [expr {[at precharge top] + 0.145}]

    # precharge gate up to its line above the devices
    set x_precharge [at precharge gate]
    rect li [expr {$x_precharge - 0.085}] [at precharge y] [expr {$x_precharge + 0.085}] [expr {$y_precharge_b + 0.085}]
    stack $x_precharge $y_precharge_b $y_precharge_b

    # stored: forward gates, hold stack and pass gate on one met2 line
    foreach x [list $x_forward 2.64 6.47] {
        stack $x $y_stored $y_stored
    }
    hline m2 $x_forward 6.47 $y_stored $signal_line

    # latch_en to hold_p2 and the inverter input
    stack [at hold_p2 gate] $y_p $y_latch_en
    stack 3.88 $y_p $y_latch_en

    # vddp
    rect li 7.5 [at sense_p top] 7.9 [at precharge bottom]
    stack 0.8 $y_vddp $y_vddp
    stack 2.64 [at hold_p1 top] $y_vddp
    stack 4.41 $y_vddp $y_vddp
    stack 7.6 $y_vddp $y_vddp
    stack 9.5 [at keeper bottom] $y_vddp
    stack 4.965 [at buffer_p top] $y_vddp_low
    via1 4.965 $y_vddp
    vline m1 4.965 $y_vddp_low $y_vddp 0.23
    stack 6.9 [at dout_gate top] $y_vddp_low

    # vss
    stack 0.9 $y_vss $y_vss
    stack 0.9 $y_vss_low $y_vss_low
    vline m1 0.9 $y_vss_low $y_vss 0.23
    stack 2.64 [at hold_n1 bottom] $y_vss
    stack 4.5 $y_vss $y_vss
    stack 7.9 $y_vss $y_vss
    stack 4.7 $y_vss_low $y_vss_low
    stack 6.8 $y_vss_low $y_vss_low
    rect li [at dout_n right] [expr {[at dout_n bottom] - 0.085}] [at dout_clamp left] [expr {[at dout_n bottom] + 0.085}]

    # stored_b down to the buffer input
    rect li 4.02 $y_m 4.19 -5.415
    mcon 2.13 [at hold_n1 y]
    mcon 4.105 -5.5
    vline m1 2.13 -5.5 [at hold_n1 y] 0.23
    hline m1 2.015 4.105 -5.5 0.23

    # buffer to the dout stage
    rect li [at buffer_p left] [at buffer_n top] [at buffer_n right] [at buffer_p bottom]
    rect li [at buffer_n right] [expr {$y_low_gap - 0.085}] 6.015 [expr {$y_low_gap + 0.085}]
    rect li 5.845 $y_m 6.015 $y_q

    # hold to the dout PMOS gate and the clamp
    stack 5.93 $y_q1 $y_hold
    stack 9.37 $y_m $y_hold

    # dout: output strips, clamp, and the line down through the bottom edge
    rect li [at dout_p left] [at dout_n top] [at dout_n right] [at dout_p bottom]
    rect li [at dout_n right] [expr {[at dout_n top] - 0.085}] [at dout_clamp left] [expr {[at dout_n top] + 0.085}]
    mcon 7.6 $y_low_gap
    rect m1 7.485 [expr {-$height}] 7.715 $y_low_gap

    # horizontal lines across the column
    foreach {y width} [list $y_precharge_b $signal_line $y_latch_en $signal_line $y_vddp $supply_line \
                           $y_vss $supply_line $y_hold $signal_line $y_vddp_low $supply_line $y_vss_low $supply_line] {
        hline m2 0 $pitch $y $width
    }

    # feed-throughs
    foreach name {wbl wblb} {
        set x [dict get $columns $name]
        rect m1 [expr {$x - $bitline_width / 2.0}] [expr {-$height}] [expr {$x + $bitline_width / 2.0}] 0
    }

    # ports in the order of the schematic
    set index 0
    foreach name {rbl wbl wblb} {
        set x [dict get $columns $name]
        pin m1 $name [expr {$x - $bitline_width / 2.0}] -0.3 [expr {$x + $bitline_width / 2.0}] 0 [incr index]
    }
    foreach {name y width} [list precharge_b $y_precharge_b $signal_line latch_en $y_latch_en $signal_line \
                                hold $y_hold $signal_line] {
        pin m2 $name 0 [expr {$y - $width / 2.0}] 0.4 [expr {$y + $width / 2.0}] [incr index]
    }
    pin m1 dout 7.485 [expr {-$height}] 7.715 [expr {0.3 - $height}] [incr index]
    foreach {name y} [list vddp $y_vddp vss $y_vss] {
        pin m2 $name 0 [expr {$y - $supply_line / 2.0}] 0.4 [expr {$y + $supply_line / 2.0}] [incr index]
    }
    puts [format "read_column %.3f x %.3f um" $pitch $height]
}

if {[catch {
    set columns [array_columns [file join $root build layout sram_array.gds]]
    draw
    load read_column
    gds write [file join $root build layout read_column.gds]
} error]} {
    puts stderr "read_column.tcl: $error"
    exit 1
}
quit -noprompt
