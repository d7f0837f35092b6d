# rowdec_row: one row of the static row decoder at the array's row pitch, drawn for Magic in batch

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives.tcl]

# device kinds and sizes; Magic leaves a batch script on an error with status 0, hence the catch
if {[catch {
    set schematic [file join $root circuits rowdec_row.sp]
    foreach stage {select rwl wwl flt} {
        foreach part {top bottom ptop pbottom n p} {
            set size(${stage}_$part) [schematic_device $schematic x${stage}_$part]
        }
        # the NAND stack shares its middle diffusion
        if {[lindex $size(${stage}_top) 1] != [lindex $size(${stage}_bottom) 1]} {
            error "${stage}_top and ${stage}_bottom of rowdec_row differ in width, but the layout stacks them"
        }
        # inverters are drawn as two fingers of half the width
        foreach part {n p} {
            lassign $size(${stage}_$part) type w l
            set size(${stage}_$part) [list $type [expr {$w / 2.0}] $l]
        }
    }
    foreach line {rwl wwl flt} {
        set size(clamp_$line) [schematic_device $schematic xclamp_$line]
    }
    set lengths {}
    foreach name [array names size] {
        if {![string match clamp* $name]} {
            lappend lengths [lindex $size($name) 2]
        }
    }
    if {[llength [lsort -unique $lengths]] != 1} {
        error "the low-Vt devices of rowdec_row differ in length, but the layout puts them on shared rows"
    }
    set rows [array_rows [file join $root build layout sram_array.gds]]
} error]} {
    puts stderr "rowdec_row.tcl: $error"
    exit 1
}

work_folder [file join $root build layout rowdec_row]

proc get_size {name key} {
    global shape
    return [get $shape($name) $key]
}

# li strip of a device, from the diffusion's centre cx out to x
proc strip_to {name cx y x} {
    set half [get_size $name li_half]
    rect li [expr {min($cx - $half, $x)}] [expr {$y - 0.085}] [expr {max($cx + $half, $x)}] [expr {$y + 0.085}]
}

# NAND2 of one stage. The NMOS stack takes input a (top) with its gate contact on the left and
# input b (bottom) on the right; the two PMOS sit side by side above it, a on the left and b on
# the right. The output joins the stack's top strip to the PMOS lower strips through the well gap.
proc nand {stage x_a} {
    global y shape pair_gap
    set n ${stage}_top
    set pa ${stage}_ptop
    set pb ${stage}_pbottom
    set cx_n [expr {$x_a + [get_size $n contact]}]
    set cx_pa [expr {$x_a + [get_size $pa contact]}]
    set cx_pb [expr {$cx_pa + ([get_size $pa w] + [get_size $pb w]) / 2.0 + $pair_gap}]
    set x_bn [expr {$cx_n + [get_size $n contact]}]
    set x_bp [expr {$cx_pb + [get_size $pb contact]}]
    set x_b [expr {max($x_bn, $x_bp)}]

    place $shape($n) left $cx_n $y(n2) $n
    place $shape(${stage}_bottom) right $cx_n $y(n1) ${stage}_bottom
    place $shape($pa) left $cx_pa $y(p1) $pa
    place $shape($pb) right $cx_pb $y(p1) $pb

    # inputs; the extensions are as tall as the contact's li pad, which is the gate length
    vline li $x_a $y(n2) $y(p1) 0.17
    vline li $x_b $y(n1) $y(p1) 0.17
    hline li $x_bn $x_b $y(n1) [get_size $n l]
    hline li $x_bp $x_b $y(p1) [get_size $pb l]

    # output
    set half_n [expr {[get_size $n w] / 2.0}]
    set y_bar [expr {$y(p_lo) - 0.285}]
    rect li [expr {$cx_n - $half_n}] $y(n_hi) [expr {$cx_n + $half_n}] $y_bar
    rect li [expr {$cx_pa - [get_size $pa li_half]}] $y_bar [expr {$cx_pb + [get_size $pb li_half]}] [expr {$y(p_lo) + 0.085}]
    mcon $cx_n $y(gap)

    # supplies, down to the p-tap and up to the n-tap
    rect li [expr {$cx_n - $half_n}] 0 [expr {$cx_n + $half_n}] $y(n_lo)
    foreach {name cx} [list $pa $cx_pa $pb $cx_pb] {
        set half [expr {[get_size $name w] / 2.0}]
        rect li [expr {$cx - $half}] $y(p_mid) [expr {$cx + $half}] $y(top)
    }

    return [dict create a $x_a b $x_b out $cx_n vss $cx_n vddp $cx_pa \
                right [expr {max($cx_n + $half_n, $cx_pb + [get_size $pb w] / 2.0)}]]
}

# Inverter of one stage, each device as two fingers on one diffusion with the output strip in the
# middle. All gate contacts are on the left; the outer strips join on the right and run to the taps.
proc inverter {stage x_g} {
    global y shape
    set n ${stage}_n
    set p ${stage}_p
    set cx_n [expr {$x_g + [get_size $n contact]}]
    set cx_p [expr {$x_g + [get_size $p contact]}]
    place $shape($n) left $cx_n $y(n1) ${n}1
    place $shape($n) left $cx_n $y(n2) ${n}2
    place $shape($p) left $cx_p $y(p1) ${p}1
    place $shape($p) left $cx_p $y(p2) ${p}2

    # input
    vline li $x_g $y(n1) $y(p2) 0.17
    mcon $x_g $y(gap)

    # supplies on the right
    set x_rn [expr {$cx_n + [get_size $n li_half] + 0.255}]
    set x_rp [expr {$cx_p + [get_size $p li_half] + 0.255}]
    strip_to $n $cx_n $y(n_lo) $x_rn
    strip_to $n $cx_n $y(n_hi) $x_rn
    vline li $x_rn 0 [expr {$y(n_hi) + 0.085}] 0.17
    strip_to $p $cx_p $y(p_lo) $x_rp
    strip_to $p $cx_p $y(p_hi) $x_rp
    vline li $x_rp [expr {$y(p_lo) - 0.085}] $y(top) 0.17

    # output, over the narrower diffusion
    set x_out [expr {$x_g + max([get_size $n contact] - [get_size $n w] / 2.0, [get_size $p contact] - [get_size $p w] / 2.0)
                     + min([get_size $n w], [get_size $p w]) / 2.0}]
    mcon $x_out $y(n_mid)
    mcon $x_out $y(p_mid)
    vline m1 $x_out $y(n_mid) $y(p_mid) 0.32

    return [dict create out $x_out vss_li $x_rn right [expr {max($x_rn, $x_rp)}] \
                p_right [expr {$cx_p + [get_size $p w] / 2.0}] vddp $x_out vss $x_out]
}

proc draw {} {
    global size shape rows y pair_gap signal_line supply_line pad m1_space

    set pitch [dict get $rows pitch]
    set y_wwl [dict get $rows wwl]
    set y_rwl [dict get $rows rwl]
    set y_flt [dict get $rows flt]

    # The generator leaves its new cell loaded, so every shape is made before the block is loaded.
    foreach name [array names size] {
        set shape($name) [device {*}$size($name)]
    }

    # rows: p-tap centred on the bottom edge, NMOS pair, well gap, PMOS pair, n-tap on the top edge
    set half [get_size select_top half_len]
    set strip [get_size select_top strip]
    set y(top) $pitch
    set y(n1) [expr {0.145 + 0.27 + $half}]
    set y(n2) [expr {$y(n1) + 2 * $strip}]
    set n_top [expr {$y(n2) + $half}]
    set well_bottom [expr {$n_top + 0.34}]
    set y(p1) [expr {$well_bottom + 0.18 + $half}]
    set y(p2) [expr {$y(p1) + 2 * $strip}]
    if {$y(p2) + $half + 0.27 > $pitch - 0.145} {
        error "the two device rows do not fit the row pitch of $pitch um"
    }
    foreach {key row sign} {n_lo n1 -1 n_mid n1 1 n_hi n2 1 p_lo p1 -1 p_mid p1 1 p_hi p2 1} {
        set y($key) [expr {$y($row) + $sign * $strip}]
    }
    set y(gap) [expr {($n_top + $y(p1) - $half) / 2.0}]
    # Poly endcaps of the side-by-side PMOS face each other, hence 0.21 plus two endcaps.
    set pair_gap [expr {0.21 + 2 * [get_size select_ptop endcap]}]

    # met2 tracks: sel between wwl and rwl, plow on the top NMOS gate row
    set y_sel [grid [expr {($y_wwl + $y_rwl) / 2.0}]]
    if {min($y_sel - $y_wwl, $y_rwl - $y_sel) < $signal_line + 0.14} {
        error "no room for sel between wwl and rwl"
    }
    set y_plow $y(n2)

    load rowdec_row

    # supply lines on the left, then the select stage
    set x_vddp 0.3
    set x_vss [expr {$x_vddp + $supply_line + $m1_space}]
    set gate_step [expr {2 * 0.165 + 0.21}]
    set nand(select) [nand select [expr {$x_vss + $supply_line / 2.0 + $m1_space + $pad}]]
    set inv(select) [inverter select [expr {[dict get $nand(select) b] + $gate_step}]]

    # row line stages; each NAND's left gate column lies 0.34 right of the previous li
    set x [dict get $inv(select) right]
    foreach stage {rwl flt wwl} {
        set nand($stage) [nand $stage [expr {$x + 0.34}]]
        set inv($stage) [inverter $stage [expr {[dict get $nand($stage) b] + $gate_step}]]
        set x [dict get $inv($stage) right]
    }

    # The right 1.27 um stays free of our n-well, which is on vddp and so must keep that far from
    # the array's well on vdd. The clamps stand in this margin, their diffusion 0.4 from the array.
    set clamp $shape(clamp_rwl)
    set c_half [get $clamp half_len]
    set c_strip [get $clamp strip]
    set c_w [get $clamp w]
    set c_contact [get $clamp contact]
    set clamp_step [expr {2 * $c_half + 0.27}]
    # The flt clamp's gate sits beside the wwl PMOS, so its gate column keeps clear of their li.
    set x_hold [expr {max([dict get $inv(wwl) right] + 0.34,
                          [dict get $inv(wwl) p_right] + 0.18 + 1.27 - 0.4 - $c_w / 2.0 - $c_contact)}]
    set width [up [expr {$x_hold + $c_contact + $c_w / 2.0 + 0.4}] 0.005]
    set cx_c [expr {$width - 0.4 - $c_w / 2.0}]
    set x_hold [expr {$cx_c - $c_contact}]
    set y_c(wwl) [expr {$y(n1) - $half + $c_half}]
    set y_c(rwl) [expr {$y_c(wwl) + $clamp_step}]
    set y_c(flt) [expr {$y_c(rwl) + $clamp_step}]
    foreach line {wwl rwl flt} {
        place $shape(clamp_$line) left $cx_c $y_c($line) clamp_$line
    }
    vline li $x_hold $y_c(wwl) $y_c(flt) 0.17
    set x_cv [expr {$cx_c + [get $clamp li_half] + 0.255}]
    set c_drain(wwl) [expr {$y_c(wwl) - $c_strip}]
    set c_drain(rwl) [expr {$y_c(rwl) - $c_strip}]
    set c_drain(flt) [expr {$y_c(flt) + $c_strip}]
    set c_source(wwl) [expr {$y_c(wwl) + $c_strip}]
    set c_source(rwl) [expr {$y_c(rwl) + $c_strip}]
    set c_source(flt) [expr {$y_c(flt) - $c_strip}]
    foreach line {wwl rwl flt} {
        strip_to clamp_$line $cx_c $c_source($line) $x_cv
    }
    vline li $x_cv 0 [expr {$c_source(flt) + 0.085}] 0.17

    # wells and taps
    set well_right [expr {$width - 1.27}]
    rect nwell 0 $well_bottom $well_right [expr {$pitch + 0.33}]
    set contacts {}
    for {set xc 0.45} {$xc < $well_right - 0.18 - 0.25} {set xc [expr {$xc + 0.5}]} {
        lappend contacts $xc $pitch
    }
    tap n 0.2 [expr {$pitch - 0.145}] [expr {$well_right - 0.18}] [expr {$pitch + 0.145}] $contacts
    hline li 0.2 [expr {$well_right - 0.18}] $pitch 0.4
    set contacts {}
    for {set xc 0.45} {$xc < $width - 0.45} {set xc [expr {$xc + 0.5}]} {
        lappend contacts $xc 0
    }
    tap p 0.2 -0.145 [expr {$width - 0.2}] 0.145 $contacts
    hline li 0.2 [expr {$width - 0.2}] 0 0.4

    # supplies: vddp on a met2 rail along the top edge, shared with the mirrored row, and vss on one
    # along the bottom edge. The vss rail stops short of the wwl driver, since wwl runs only 0.265
    # from the edge from there on, and the driver takes its own vss line at its right.
    set x_vss_right [dict get $inv(wwl) vss_li]
    hline m2 0 [expr {$width - 0.3}] $pitch [expr {2 * 0.18}]
    hline m2 0 [expr {[dict get $inv(wwl) out] - 0.6}] 0 $supply_line
    vline m1 $x_vddp 0 $pitch $supply_line
    vline m1 $x_vss 0 $pitch $supply_line
    vline m1 $x_vss_right 0 $pitch $supply_line
    mcon $x_vddp $pitch
    via1 $x_vddp $pitch
    mcon $x_vss 0
    via1 $x_vss 0
    foreach yc [list 0 [expr {$y(n1) - 0.2}] $y(n_hi)] {
        mcon $x_vss_right $yc
    }
    foreach stage {select rwl flt wwl} {
        stack [dict get $nand($stage) vddp] $pitch $pitch
        stack [dict get $inv($stage) vddp] $pitch $pitch
        stack [dict get $nand($stage) vss] 0 0
        if {$stage ne "wwl"} {
            stack [dict get $inv($stage) vss] 0 0
        }
    }

    # select inputs from the left edge
    set x_a [dict get $nand(select) a]
    set x_b [dict get $nand(select) b]
    stack $x_a $y_plow $y_plow
    hline m2 0 $x_a $y_plow $signal_line
    stack $x_b $y(n1) $y_sel
    hline m2 0 $x_b $y_sel $signal_line

    # select NAND output to its inverter, and so for every stage
    foreach stage {select rwl flt wwl} {
        hline m1 [dict get $nand($stage) out] [expr {[dict get $nand($stage) b] + $gate_step}] $y(gap) 0.23
    }

    # sel to the lower gates of the three row line NANDs
    set x_sel [dict get $inv(select) out]
    via1 $x_sel $y_sel
    vline m1 $x_sel [expr {$y_sel - 0.16}] $y(n_mid) 0.32
    foreach stage {rwl flt wwl} {
        stack [dict get $nand($stage) b] $y(n1) $y_sel
    }
    hline m2 $x_sel [dict get $nand(wwl) b] $y_sel $signal_line

    # enables, each a line down the slice over its NAND's upper gate column
    foreach stage {rwl flt wwl} {
        set xe [dict get $nand($stage) a]
        vline m1 $xe 0 $pitch $signal_line
        mcon $xe $y(gap)
    }

    # hold over the clamp gates
    vline m1 $x_hold 0 $pitch $signal_line
    mcon $x_hold [expr {($y_c(wwl) + $y_c(rwl)) / 2.0}]

    # rwl and wwl out on met2 at the array's heights, with their clamps
    set x_rwl [dict get $inv(rwl) out]
    via1 $x_rwl $y_rwl
    hline m2 $x_rwl $width $y_rwl $signal_line
    stack $cx_c $c_drain(rwl) $y_rwl
    set x_wwl [dict get $inv(wwl) out]
    via1 $x_wwl $y_wwl
    vline m1 $x_wwl $y_wwl $y(n_mid) 0.32
    hline m2 $x_wwl $width $y_wwl $signal_line
    stack $cx_c $c_drain(wwl) $y_wwl

    # flt over the wwl stage on met2, down to met1 beyond the hold line and on to the array
    set x_flt [dict get $inv(flt) out]
    via1 $x_flt $y_flt
    vline m1 $x_flt $y(p_mid) [expr {$y_flt + $pad}] 0.32
    hline m2 $x_flt $cx_c $y_flt $signal_line
    via1 $cx_c $y_flt
    mcon $cx_c $c_drain(flt)
    vline m1 $cx_c [expr {$c_drain(flt) - $pad}] [expr {$y_flt + $pad}] 0.32
    hline m1 $cx_c $width $y_flt [expr {2 * $pad}]

    # ports, in the order of the schematic
    set index 0
    foreach {name yp} [list plow $y_plow phigh $y_sel] {
        pin m2 $name 0 [expr {$yp - $signal_line / 2.0}] 0.4 [expr {$yp + $signal_line / 2.0}] [incr index]
    }
    foreach {name stage} {rwl_en rwl wwl_en wwl float_en flt} {
        set xe [dict get $nand($stage) a]
        pin m1 $name [expr {$xe - $signal_line / 2.0}] 0 [expr {$xe + $signal_line / 2.0}] $pitch [incr index]
    }
    pin m1 hold [expr {$x_hold - $signal_line / 2.0}] 0 [expr {$x_hold + $signal_line / 2.0}] $pitch [incr index]
    foreach {name yp} [list rwl $y_rwl wwl $y_wwl] {
        pin m2 $name [expr {$width - 0.4}] [expr {$yp - $signal_line / 2.0}] $width [expr {$yp + $signal_line / 2.0}] [incr index]
    }
    pin m1 flt [expr {$width - 0.4}] [expr {$y_flt - $pad}] $width [expr {$y_flt + $pad}] [incr index]
    # vddp's pin stops short of the via onto the rail, over which Magic cuts the pin down to a sliver
    pin m1 vddp [expr {$x_vddp - $supply_line / 2.0}] 0 [expr {$x_vddp + $supply_line / 2.0}] [expr {$pitch - 0.5}] [incr index]
    pin m1 vss [expr {$x_vss_right - $supply_line / 2.0}] 0 [expr {$x_vss_right + $supply_line / 2.0}] $pitch [incr index]

    puts [format "rowdec_row %.3f x %.3f um" $width $pitch]
}

if {[catch {
    draw
    load rowdec_row
    gds write [file join $root build layout rowdec_row.gds]
} error]} {
    puts stderr "rowdec_row.tcl: $error"
    exit 1
}
quit -noprompt
