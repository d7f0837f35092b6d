# rowdec_predecode: 2-to-4 predecoder of the row address, for Magic in batch

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives.tcl]

# device sizes; Magic leaves a batch script on an error with status 0, hence the catch
if {[catch {
    set schematic [file join $root circuits rowdec_predecode.sp]
    set size(invert_n) [schematic_device $schematic xinvert0_n]
    set size(invert_p) [schematic_device $schematic xinvert0_p]
    set size(nand_n) [schematic_device $schematic xnand0_top]
    set size(nand_p) [schematic_device $schematic xnand0_ptop]
    set size(drive_n) [schematic_device $schematic xdrive0_n]
    set size(drive_p) [schematic_device $schematic xdrive0_p]

    # every copy is drawn from one shape, and the NAND pairs share their middle strips
    foreach {shape instances} {
        invert_n {xinvert0_n xinvert1_n}
        invert_p {xinvert0_p xinvert1_p}
        nand_n {xnand0_top xnand0_bottom xnand1_top xnand1_bottom xnand2_top xnand2_bottom xnand3_top xnand3_bottom}
        nand_p {xnand0_ptop xnand0_pbottom xnand1_ptop xnand1_pbottom xnand2_ptop xnand2_pbottom xnand3_ptop xnand3_pbottom}
        drive_n {xdrive0_n xdrive1_n xdrive2_n xdrive3_n}
        drive_p {xdrive0_p xdrive1_p xdrive2_p xdrive3_p}
    } {
        foreach instance $instances {
            if {[schematic_device $schematic $instance] ne $size($shape)} {
                error "$instance of rowdec_predecode differs from the other $shape devices, but the layout draws them alike"
            }
        }
    }
} error]} {
    puts stderr "rowdec_predecode.tcl: $error"
    exit 1
}

work_folder [file join $root build layout rowdec_predecode]

# The block has four bands from the top edge down: the output NMOS, the output PMOS, the NAND
# PMOS and the NAND NMOS, with the n-well across the two middle bands. Two inverter columns on
# the left take the address in, and four decode slices follow, each a NAND gate under its
# output inverter. The address lines and their inverses run on met2 below the bands.
proc draw {} {
    global signal_line supply_line bitline_width

    set strip [shape nand_n strip]
    set half [shape nand_n half_len]
    set step [expr {2 * $strip}]
    set pitch 3.5
    set x_invert {0.4 3.6}
    set x_slice0 6.8

    # rows
    set y_drive_n [expr {-0.35 - $half}]
    set nwell_top [expr {$y_drive_n - $half - 0.34}]
    set y_drive_p [expr {$nwell_top - 0.18 - $half}]
    set y_nand_pb [expr {$y_drive_p - 2 * $half - 0.27}]
    set y_nand_pa [expr {$y_nand_pb - $step}]
    set nwell_bottom [expr {$y_nand_pa - $half - 0.18}]
    set y_nand_na [expr {$nwell_bottom - 0.34 - $half}]
    set y_nand_nb [expr {$y_nand_na - $step}]
    set y_gap_drive [expr {($y_drive_n + $y_drive_p) / 2.0}]
    set y_gap_nand [expr {($y_nand_pa + $y_nand_na) / 2.0}]

    # met2 lines
    # The address lines lie 1 um apart, true lines first, because the decode settles after rwl_en
    # rises. At 0.5 um in the order x0, x0b, x1, x1b, each line coupled 2 fF to a neighbour that
    # moves the other way on a 00 to 11 change of the address, and the read of row 0 after row 15
    # took 11 ns longer at ss_cold.
    set y_vss_top [expr {$y_drive_n + $strip}]
    set y_vddp_top [expr {$y_drive_p - $strip}]
    set y_vddp_nand [expr {$y_nand_pb - $strip}]
    set y_vss_bottom [expr {$y_nand_nb - $strip}]
    set index 0
    foreach name {x0 x1 x0b x1b} {
        set y_bus($name) [expr {$y_vss_bottom - 0.5 - 1.0 * $index}]
        incr index
    }
    set bottom [grid [expr {$y_bus(x1b) - 0.5}]]

    # The generator leaves its new cell loaded, so every shape is made before the block is loaded.
    foreach name {invert_n invert_p nand_n nand_p drive_n drive_p} {
        shape $name w
    }
    load rowdec_predecode

    # address inverters: x in on the left gates, the inverse out between the rows
    foreach x $x_invert input {x0 x1} {
        set cx_p [put invert_p left $x $y_nand_pa invert_${input}_p]
        set cx_n [put invert_n left $x $y_nand_na invert_${input}_n]
        rect li [expr {$x - 0.085}] $y_nand_na [expr {$x + 0.085}] $y_nand_pa
        mcon $x $y_nand_na
        vline m1 $x $bottom $y_nand_na $bitline_width
        via1 $x $y_bus($input)
        pin m1 $input [expr {$x - $bitline_width / 2.0}] $bottom [expr {$x + $bitline_width / 2.0}] \
            [expr {$bottom + 0.4}] [expr {$input eq "x0" ? 1 : 2}]

        rect li [expr {$x + 0.65}] [expr {$y_nand_pa - $strip}] [expr {$x + 1.15}] [expr {$y_nand_na + $strip}]
        mcon [expr {$x + 0.95}] $y_gap_nand
        vline m1 [expr {$x + 0.95}] $y_bus(${input}b) $y_gap_nand $bitline_width
        via1 [expr {$x + 0.95}] $y_bus(${input}b)

        # the PMOS source strip, strapped up to both vddp lines
        stack [expr {$x + 0.45}] [expr {$y_nand_pa + $strip}] $y_vddp_top
        via1 [expr {$x + 0.45}] $y_vddp_nand
        # the NMOS source reaches its tap below in li
        tap p [expr {$x + 0.2}] [expr {$y_vss_bottom - 0.145}] [expr {$x + 0.7}] [expr {$y_vss_bottom + 0.145}] \
            [list [expr {$x + 0.45}] $y_vss_bottom]
        rect li [expr {$x + 0.365}] [expr {$y_vss_bottom - 0.165}] [expr {$x + 0.535}] [expr {$y_nand_na - $strip}]
        stack [expr {$x + 0.45}] $y_vss_bottom $y_vss_bottom
    }

    # taps over the inverter columns
    set x0 [lindex $x_invert 0]
    set x1 [expr {[lindex $x_invert 1] + 2.4}]
    foreach {kind y} [list p $y_vss_top n $y_vddp_top] {
        set contacts {}
        for {set x [expr {$x0 + 0.25}]} {$x < $x1 - 0.2} {set x [expr {$x + 0.5}]} {
            lappend contacts $x $y
        }
        tap $kind $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}] $contacts
        rect li [expr {$x0 + 0.08}] [expr {$y - 0.085}] [expr {$x1 - 0.08}] [expr {$y + 0.085}]
        foreach x $x_invert {
            stack [expr {$x + 0.45}] $y $y
        }
    }

    # the two vss lines strapped between the inverter columns
    set x_strap [expr {([lindex $x_invert 0] + [lindex $x_invert 1]) / 2.0 + 0.5}]
    via1 $x_strap $y_vss_top
    via1 $x_strap $y_vss_bottom
    vline m1 $x_strap $y_vss_bottom $y_vss_top $bitline_width

    # decode slices: NAND inputs a (x0 side, next to the output) and b
    set inputs {{x0b x1b} {x0 x1b} {x0b x1} {x0 x1}}
    for {set i 0} {$i < 4} {incr i} {
        lassign [lindex $inputs $i] a b
        set x_a [expr {$x_slice0 + $i * $pitch}]

        # NAND: a on the left of the rows next to the gap, b on the right of the outer rows
        set cx_p [put nand_p left $x_a $y_nand_pa nand${i}_ptop]
        put nand_p right [expr {$cx_p + [shape nand_p contact]}] $y_nand_pb nand${i}_pbottom
        set cx_n [put nand_n left $x_a $y_nand_na nand${i}_top]
        set x_b [expr {$cx_n + [shape nand_n contact]}]
        put nand_n right $x_b $y_nand_nb nand${i}_bottom

        # output inverter, gates on the left where they drop onto the NAND output
        set x_drive [expr {$x_a + 0.5}]
        set cx_dn [put drive_n left $x_drive $y_drive_n drive${i}_n]
        put drive_p left $x_drive $y_drive_p drive${i}_p

        # a: both gates next to the gap, down to its line
        rect li [expr {$x_a - 0.085}] $y_nand_na [expr {$x_a + 0.085}] $y_nand_pa
        mcon $x_a $y_nand_na
        vline m1 $x_a $y_bus($a) $y_nand_na $bitline_width
        via1 $x_a $y_bus($a)

        # b: round the right of the NAND rows, down to its line
        set x_pb [expr {$cx_p + [shape nand_p contact]}]
        rect li [expr {$x_pb - 0.085}] [expr {$y_nand_pb - 0.085}] [expr {$x_b + 0.085}] [expr {$y_nand_pb + 0.085}]
        rect li [expr {$x_b - 0.085}] $y_nand_nb [expr {$x_b + 0.085}] $y_nand_pb
        mcon $x_b $y_nand_nb
        vline m1 $x_b $y_bus($b) $y_nand_nb $bitline_width
        via1 $x_b $y_bus($b)

        # NAND output: NMOS drain and inner PMOS strip across the gap in li, outer PMOS strip in
        # met1, and up to the output gates in li
        rect li [expr {$x_a + 0.6}] [expr {$y_nand_pa - $strip}] [expr {$x_a + 1.1}] [expr {$y_nand_na + $strip}]
        set x_link [expr {$x_a + 0.95}]
        mcon $x_link [expr {$y_nand_pb + $strip}]
        mcon $x_link [expr {$y_nand_pa - $strip}]
        vline m1 $x_link [expr {$y_nand_pa - $strip}] [expr {$y_nand_pb + $strip}] $bitline_width
        rect li [expr {$x_drive - 0.085}] [expr {$y_nand_pb + $strip}] [expr {$x_drive + 0.085}] $y_drive_n

        # output: drains across the gap, up to the top edge
        set x_out [expr {$cx_dn + 0.7}]
        rect li [expr {$cx_dn + 0.45}] [expr {$y_drive_p + $strip}] [expr {$cx_dn + 0.95}] [expr {$y_drive_n - $strip}]
        mcon $x_out $y_gap_drive
        vline m1 $x_out $y_gap_drive 0 $bitline_width
        pin m1 p$i [expr {$x_out - $bitline_width / 2.0}] -0.4 [expr {$x_out + $bitline_width / 2.0}] 0 [expr {$i + 3}]

        # supplies
        foreach x [list [expr {$cx_dn - 0.6}] $cx_dn] {
            stack $x $y_vss_top $y_vss_top
        }
        foreach x [list [expr {$cx_dn - 0.45}] [expr {$cx_dn + 0.35}]] {
            stack $x $y_vddp_top $y_vddp_top
        }
        stack [expr {$x_a + 0.45}] $y_vddp_nand $y_vddp_nand
        foreach x [list [expr {$x_a + 1.0}] [expr {$x_a + 1.7}]] {
            stack $x $y_vss_bottom $y_vss_bottom
        }
    }
    set width [grid [expr {$x_drive + [shape drive_p contact] + [shape drive_p w] / 2.0 + 1.3}]]

    # p-taps at the right end too, since the last slice's NMOS lie over 15 um from those of the inverters
    set x_tap [expr {$width - 0.55}]
    foreach y [list $y_vss_top $y_vss_bottom] {
        tap p [expr {$x_tap - 0.25}] [expr {$y - 0.145}] [expr {$x_tap + 0.25}] [expr {$y + 0.145}] [list $x_tap $y]
        rect li [expr {$x_tap - 0.085}] [expr {$y - 0.165}] [expr {$x_tap + 0.085}] [expr {$y + 0.165}]
        stack $x_tap $y $y
    }

    # well and met2 lines
    rect nwell 0 $nwell_bottom $width $nwell_top
    foreach y [list $y_vss_top $y_vddp_top $y_vddp_nand $y_vss_bottom] {
        hline m2 0 $width $y $supply_line
    }
    foreach name {x0 x0b x1 x1b} {
        hline m2 [expr {[lindex $x_invert 0] - 0.16}] [expr {$x_b + 0.16}] $y_bus($name) $signal_line
    }

    # supply ports after the outputs, in the order of the schematic
    pin m2 vddp 0 [expr {$y_vddp_top - $supply_line / 2.0}] 0.4 [expr {$y_vddp_top + $supply_line / 2.0}] 7
    pin m2 vss 0 [expr {$y_vss_top - $supply_line / 2.0}] 0.4 [expr {$y_vss_top + $supply_line / 2.0}] 8

    puts [format "rowdec_predecode %.3f x %.3f um" $width [expr {-$bottom}]]
}

if {[catch {
    draw
    load rowdec_predecode
    gds write [file join $root build layout rowdec_predecode.gds]
} error]} {
    puts stderr "rowdec_predecode.tcl: $error"
    exit 1
}
quit -noprompt
