# sram_array: 16 x 16 bitcell10t with a row_header at the start of each row, drawn for Magic in batch

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives.tcl]

# device kinds and sizes (um); Magic leaves a batch script on an error with status 0, hence the catch
if {[catch {
    set bitcell [file join $root circuits bitcell10t.sp]
    set size(pulldown)     [schematic_device $bitcell xm1]
    set size(pullup)       [schematic_device $bitcell xm3]
    set size(access)       [schematic_device $bitcell xm5]
    set size(read_access)  [schematic_device $bitcell xm7]
    set size(read_drive)   [schematic_device $bitcell xm8]
    set size(read_foot)    [schematic_device $bitcell xm10]
    set size(read_pullup)  [schematic_device $bitcell xm9]
    set size(header)       [schematic_device [file join $root circuits row_header.sp] xm1]

    # each pair of the core is drawn from one shape
    foreach {first second} {xm1 xm2 xm3 xm4 xm5 xm6} {
        if {[schematic_device $bitcell $first] ne [schematic_device $bitcell $second]} {
            error "$first and $second of bitcell10t differ, but the layout draws them alike"
        }
    }
} error]} {
    puts stderr "sram_array.tcl: $error"
    exit 1
}

set rows 16
set columns 16

work_folder [file join $root build layout]

# bitcell10t
# The cell is drawn with its bit line contacts on the bottom edge and its n-well on the top edge,
# the word line contact of M5 and a substrate tap on the left edge and the read word line
# contacts on the right edge. Each of these is centred on its edge, so that mirrored neighbours
# share it. M5, M1 and M3 on the left and M6, M2 and M4 on the right are the same devices at the
# same relative places, shifted by one half pitch, with their gates along the row.
proc draw_bitcell {} {
    global size cell diff_space tap_diff_space nwell_ndiff nwell_pdiff poly_diff poly_space poly_tap polycont_pdiff
    global li_space m1_space pad bitline_width signal_line supply_line vdd_line

    set pd [device {*}$size(pulldown)]
    set pu [device {*}$size(pullup)]
    set ax [device {*}$size(access)]
    set ra [device {*}$size(read_access)]
    set rd [device {*}$size(read_drive)]
    set rf [device {*}$size(read_foot)]
    set rp [device {*}$size(read_pullup)]
    set shared_n10 [expr {[get $rd w] == [get $rf w]}]

    # heights of the core column
    set y_ax [get $ax strip]
    set top_ax [expr {$y_ax + [get $ax half_len]}]
    set y_pd [expr {$top_ax + $diff_space + [get $pd half_len]}]
    set top_pd [expr {$y_pd + [get $pd half_len]}]
    set nwell_core [expr {$top_pd + $nwell_ndiff}]
    set y_pu [expr {$nwell_core + $nwell_pdiff + [get $pu half_len]}]
    set top_pu [expr {$y_pu + [get $pu half_len]}]

    # heights of the read column; M8 and M10 share n10 when they are equally wide
    set y_ra [get $ra strip]
    set top_ra [expr {$y_ra + [get $ra half_len]}]
    set y_rd [expr {$top_ra + $diff_space + [get $rd half_len]}]
    if {$shared_n10} {
        set y_rf [expr {$y_rd + [get $rd strip] + [get $rf strip]}]
    } else {
        set y_rf [expr {$y_rd + [get $rd half_len] + $diff_space + [get $rf half_len]}]
    }
    set top_rf [expr {$y_rf + [get $rf half_len]}]
    set nwell_read [expr {$top_rf + $nwell_ndiff}]
    set y_rp [expr {$nwell_read + $nwell_pdiff + [get $rp half_len]}]
    set top_rp [expr {$y_rp + [get $rp half_len]}]

    set height [up [expr {max($top_pu + $diff_space / 2.0, $top_rp + $tap_diff_space + 0.145)}]]

    # row lines
    set y_wwl $y_ax
    set y_vss [expr {$y_pd + [get $pd strip]}]
    set y_rwl [up [expr {($y_wwl + $y_vss) / 2.0}] 0.005]
    set y_qb [up [expr {$y_vss + 2 * $pad + 0.2}]]
    set y_vvdd [expr {$height - $vdd_line / 2.0 - $m1_space - $supply_line / 2.0}]

    # columns of the left half
    set x_gate [up [expr {max(0.145 + $poly_tap + [get $pd head], 0.145 + $poly_tap + [get $pu head],
                              0.085 + $li_space + 0.085 + 0.08, 0.145 + $polycont_pdiff + 0.085)}]]
    set cx_ax [get $ax contact]
    set cx_pd [expr {$x_gate + [get $pd contact]}]
    set cx_pu [expr {$x_gate + [get $pu contact]}]
    set x_q [up [expr {max($cx_pd + [get $pd li_half], $cx_pu + [get $pu li_half]) + $li_space + 0.085}] 0.005]
    set dx [up [expr {max($x_q + 0.085 + $li_space + 0.085,
                          $cx_ax + [get $ax w] / 2.0 + $poly_diff + [get $ax head],
                          $cx_ax + [get $ax w] / 2.0 + [get $ax endcap] + $poly_space + [get $ax head],
                          $cx_pd + [get $pd w] / 2.0 + [get $pd endcap] + $poly_tap + 0.145,
                          $cx_pd + [get $pd w] / 2.0 + $tap_diff_space + 0.145)}]]
    set x_wbl [up [expr {$cx_pu + $pad + $m1_space + $bitline_width / 2.0}]]

    # read column
    set x_rg [up [expr {max($dx + $x_q,
                            $dx + $cx_pd + [get $pd w] / 2.0 + $poly_diff + [get $rd head],
                            $dx + $cx_pd + [get $pd w] / 2.0 + [get $pd endcap] + $poly_space + [get $rd head],
                            $dx + $cx_pu + [get $pu w] / 2.0 + $poly_diff + [get $rp head],
                            $dx + $cx_pu + [get $pu w] / 2.0 + [get $pu endcap] + $poly_space + [get $rp head])}] 0.005]
    set cx_rd [expr {$x_rg + [get $rd contact]}]
    set x_rr [expr {$cx_rd + [get $rd w] / 2.0}]
    set width [expr {$x_rr - [get $rf w] / 2.0 + [get $rf contact]}]
    set width [expr {max($width, $x_rr - [get $ra w] / 2.0 + [get $ra contact])}]
    set cx_rf [expr {$width - [get $rf contact]}]
    set cx_ra [expr {$width - [get $ra contact]}]
    set cx_rp [expr {$x_rg + [get $rp contact]}]
    set x_vdd [up [expr {$cx_rp + 0.5}]]
    set x_vss_read [grid [expr {($cx_rp + $cx_ra) / 2.0}]]

    load bitcell10t

    # devices
    place $ax left $cx_ax $y_ax M5
    place $pd left $cx_pd $y_pd M1
    place $pu left $cx_pu $y_pu M3
    place $ax left [expr {$dx + $cx_ax}] $y_ax M6
    place $pd left [expr {$dx + $cx_pd}] $y_pd M2
    place $pu left [expr {$dx + $cx_pu}] $y_pu M4
    place $ra right $cx_ra $y_ra M7
    place $rd left $cx_rd $y_rd M8
    place $rf right $cx_rf $y_rf M10
    place $rp left $cx_rp $y_rp M9

    # wells and taps
    # The well reaches past the top edge far enough to enclose the n-tap there, so that the
    # cell is legal alone; in the array it lies inside the mirrored neighbour's well.
    set x_notch [expr {min($cx_rd - [get $rd w] / 2.0, $cx_rf - [get $rf w] / 2.0) - $nwell_ndiff}]
    set well_top [up [expr {$height + 0.145 + $nwell_pdiff}]]
    rect nwell 0 $nwell_core $x_notch $well_top
    rect nwell $x_notch $nwell_read $width $well_top
    foreach x [list 0 $dx] {
        tap p [expr {$x - 0.145}] [expr {$y_vss - 0.24}] [expr {$x + 0.145}] [expr {$y_vss + 0.24}] [list $x $y_vss]
        rect li [expr {$x - 0.085}] [expr {$y_vss - 0.165}] [expr {$x + 0.085}] [expr {$y_vss + 0.165}]
    }
    set ntap_left [expr {$cx_rp - [get $rp w] / 2.0}]
    tap n $ntap_left [expr {$height - 0.145}] [expr {$x_vdd + 0.3}] [expr {$height + 0.145}] \
        [list $cx_rp $height $x_vdd $height]
    rect li [expr {$cx_rp - 0.165}] [expr {$height - 0.085}] [expr {$x_vdd + 0.165}] [expr {$height + 0.085}]

    # q: strap right of the left half, into the gates of M2 and M4
    set y_q5 [expr {$y_ax + [get $ax strip]}]
    set y_q1 [expr {$y_pd - [get $pd strip]}]
    set y_q3 [expr {$y_pu - [get $pu strip]}]
    rect li [expr {$x_q - 0.085}] [expr {$y_q5 - 0.085}] [expr {$x_q + 0.085}] [expr {$y_q3 + 0.085}]
    rect li $cx_ax [expr {$y_q5 - 0.085}] $x_q [expr {$y_q5 + 0.085}]
    rect li $cx_pd [expr {$y_q1 - 0.085}] [expr {$dx + $x_gate}] [expr {$y_q1 + 0.085}]
    rect li $cx_pu [expr {$y_q3 - 0.085}] [expr {$dx + $x_gate}] [expr {$y_q3 + 0.085}]

    # qb: the same in the right half, into M8 and M9, and over met2 back to the gates of M1 and M3
    rect li [expr {$dx + $x_q - 0.085}] [expr {$y_q5 - 0.085}] [expr {$dx + $x_q + 0.085}] [expr {$y_rp + 0.085}]
    rect li [expr {$dx + $cx_ax}] [expr {$y_q5 - 0.085}] [expr {$dx + $x_q}] [expr {$y_q5 + 0.085}]
    rect li [expr {$dx + $cx_pd}] [expr {$y_q1 - 0.085}] [expr {$dx + $x_q}] [expr {$y_q1 + 0.085}]
    rect li [expr {$dx + $cx_pu}] [expr {$y_q3 - 0.085}] [expr {$dx + $x_q}] [expr {$y_q3 + 0.085}]
    rect li [expr {$dx + $x_q}] [expr {$y_rd - [get $rd l] / 2.0}] $x_rg [expr {$y_rd + [get $rd l] / 2.0}]
    rect li [expr {$dx + $x_q}] [expr {$y_rp - [get $rp l] / 2.0}] $x_rg [expr {$y_rp + [get $rp l] / 2.0}]
    foreach x [list $x_gate [expr {$dx + $x_gate}]] {
        rect li [expr {$x - 0.085}] [expr {$y_q1 - 0.085}] [expr {$x + 0.085}] $y_pu
    }
    stack $x_gate $y_qb $y_qb
    stack [expr {$dx + $x_q}] $y_qb $y_qb
    rect m2 $x_gate [expr {$y_qb - $signal_line / 2.0}] [expr {$dx + $x_q}] [expr {$y_qb + $signal_line / 2.0}]

    # qbb: M7 to M8 in li, up to M9 in met1
    set y_qbb7 [expr {$y_ra + [get $ra strip]}]
    set y_qbb8 [expr {$y_rd - [get $rd strip]}]
    set y_qbb9 [expr {$y_rp - [get $rp strip]}]
    rect li [expr {$cx_ra - 0.085}] $y_qbb7 [expr {$cx_ra + 0.085}] $y_qbb8
    mcon $cx_rp $y_qbb8
    mcon $cx_rp $y_qbb9
    rect m1 [expr {$cx_rp - $bitline_width / 2.0}] $y_qbb8 [expr {$cx_rp + $bitline_width / 2.0}] $y_qbb9

    # n10 when M8 and M10 stand apart
    if {!$shared_n10} {
        set x_n10 [expr {$x_rr - 0.3}]
        rect li [expr {$x_n10 - 0.085}] [expr {$y_rd + [get $rd strip]}] [expr {$x_n10 + 0.085}] [expr {$y_rf - [get $rf strip]}]
    }

    # word lines
    stack 0 $y_wwl $y_wwl
    stack $dx $y_wwl $y_wwl
    rect li [expr {$width - 0.085}] [expr {$y_ra - [get $ra l] / 2.0}] [expr {$width + 0.085}] [expr {$y_rf + [get $rf l] / 2.0}]
    stack $width $y_rwl $y_rwl

    # supplies
    foreach x [list 0 $dx $cx_pu [expr {$dx + $cx_pu}]] {
        stack $x $y_vss $y_vss
    }
    stack $x_vss_read [expr {$y_rf + [get $rf strip]}] $y_vss
    foreach x [list $cx_pu [expr {$dx + $cx_pu}]] {
        stack $x [expr {$y_pu + [get $pu strip]}] $y_vvdd
    }
    rect li [expr {$cx_rp - 0.085}] [expr {$y_rp + [get $rp strip]}] [expr {$cx_rp + 0.085}] $height
    stack $x_vdd $height $height

    # bit lines
    set drain_end [expr {$cx_ax + [get $ax li_half]}]
    if {$drain_end < $x_wbl + 0.085} {
        foreach x [list 0 $dx] {
            rect li [expr {$x + $cx_ax}] -0.085 [expr {$x + $x_wbl + 0.085}] 0.085
        }
    }
    foreach x [list $x_wbl [expr {$dx + $x_wbl}] $cx_ra] {
        mcon $x 0
        rect m1 [expr {$x - $bitline_width / 2.0}] -0.145 [expr {$x + $bitline_width / 2.0}] $height
    }

    # row lines
    rect m2 0 [expr {$y_wwl - $signal_line / 2.0}] $width [expr {$y_wwl + $signal_line / 2.0}]
    rect m2 0 [expr {$y_rwl - $signal_line / 2.0}] $width [expr {$y_rwl + $signal_line / 2.0}]
    rect m2 0 [expr {$y_vss - $supply_line / 2.0}] $width [expr {$y_vss + $supply_line / 2.0}]
    rect m2 0 [expr {$y_vvdd - $supply_line / 2.0}] $width [expr {$y_vvdd + $supply_line / 2.0}]
    rect m2 0 [expr {$height - $vdd_line / 2.0}] $width $height

    array set cell [list width $width height $height y_wwl $y_wwl y_rwl $y_rwl y_vss $y_vss \
        y_vvdd $y_vvdd y_rp $y_rp nwell $nwell_core wbl $x_wbl wblb [expr {$dx + $x_wbl}] rbl $cx_ra]
    puts [format "bitcell10t %.3f x %.3f um" $width $height]
}

# row_header
# One PMOS from vdd to vvdd in the row's half of the n-well band, gate contact on the left. The
# cell reaches from its left end to the array's left edge at x = 0, so that its n-well joins the
# band of its row, and leaves room for the vss and vdd straps next to the array.
proc draw_header {} {
    global size cell header m1_space pad supply_line vdd_line
    set hd [device {*}$size(header)]
    set height $cell(height)
    set y $cell(y_rp)
    set strip [get $hd strip]
    set w [get $hd w]

    # straps, then the device
    set vss_strap [list -1.3 -0.6]
    set vdd_strap [list -2.3 -1.6]
    set right [expr {[lindex $vdd_strap 0] - 0.6}]
    set cx [expr {$right - $w / 2.0}]
    set x_gate [expr {$cx - [get $hd contact]}]
    set left [up [expr {$x_gate - [get $hd head] - 0.6}]]

    load row_header
    place $hd left $cx $y M1
    rect nwell $left $cell(nwell) 0 $height

    # gate
    mcon $x_gate $y

    # vvdd from the lower strip, vdd from the upper one and the tap on the top edge, alternating
    # along the device. The two stacks lie at different heights, so a narrow device takes both
    # at one place.
    set contacts {}
    set first [expr {$cx - $w / 2.0 + 0.3}]
    set count [expr {int(floor(($w - 0.6) / 0.8)) + 1}]
    set step [expr {$count > 1 ? ($w - 0.6) / ($count - 1) : 0}]
    for {set index 0} {$index < $count} {incr index} {
        set x [grid [expr {$first + $index * $step}]]
        if {$index % 2 == 0} {
            stack $x [expr {$y - $strip}] $cell(y_vvdd)
        }
        if {$index % 2 == 1 || $count == 1} {
            rect li [expr {$x - 0.085}] [expr {$y + $strip}] [expr {$x + 0.085}] $height
            lappend contacts $x $height
            stack $x $height $height
        }
    }
    tap n [expr {$cx - $w / 2.0}] [expr {$height - 0.145}] [expr {$cx + $w / 2.0}] [expr {$height + 0.145}] $contacts
    rect li [expr {$cx - $w / 2.0 + 0.06}] [expr {$height - 0.085}] [expr {$cx + $w / 2.0 - 0.06}] [expr {$height + 0.085}]

    rect m2 $left [expr {$cell(y_vvdd) - $supply_line / 2.0}] 0 [expr {$cell(y_vvdd) + $supply_line / 2.0}]
    rect m2 $left [expr {$height - $vdd_line / 2.0}] 0 $height

    array set header [list left $left gate $x_gate y $y vss [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}] \
        vdd [expr {([lindex $vdd_strap 0] + [lindex $vdd_strap 1]) / 2.0}] \
        strap_width [expr {[lindex $vss_strap 1] - [lindex $vss_strap 0]}]]
}

# sram_array
# Even rows and columns are placed as drawn, odd ones mirrored, so that row r has its bit line
# edge at the bottom when r is even and its n-well edge at the bottom when r is odd.
proc row_y {row y} {
    global cell
    if {$row % 2 == 0} {
        return [expr {$row * $cell(height) + $y}]
    }
    return [expr {($row + 1) * $cell(height) - $y}]
}

proc column_x {column x} {
    global cell
    if {$column % 2 == 0} {
        return [expr {$column * $cell(width) + $x}]
    }
    return [expr {($column + 1) * $cell(width) - $x}]
}

proc draw_array {} {
    global rows columns cell header signal_line supply_line vdd_line bitline_width pad
    set width $cell(width)
    set height $cell(height)
    set top [expr {$rows * $height}]
    set left $header(left)

    load sram_array
    for {set row 0} {$row < $rows} {incr row} {
        set flip [expr {$row % 2}]
        set y [expr {($row + $flip) * $height}]
        box values 0 0 0 0
        getcell row_header [expr {$flip ? "v" : "0"}] child 0 0 parent 0 $y
        identify header_$row
        select clear
        for {set column 0} {$column < $columns} {incr column} {
            set mirror [expr {$column % 2}]
            set orient [lindex {0 h v 180} [expr {$mirror + 2 * $flip}]]
            set x [expr {($column + $mirror) * $width}]
            box values 0 0 0 0
            getcell bitcell10t $orient child 0 0 parent $x $y
            identify cell_${row}_$column
            select clear
        }
    }

    # supply straps, joined to every vss line and every vdd line
    set half [expr {$header(strap_width) / 2.0}]
    rect m1 [expr {$header(vss) - $half}] -0.3 [expr {$header(vss) + $half}] [expr {$top + 0.3}]
    rect m1 [expr {$header(vdd) - $half}] -0.3 [expr {$header(vdd) + $half}] [expr {$top + 0.3}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row $cell(y_vss)]
        rect m2 [expr {$header(vss) - $half}] [expr {$y - $supply_line / 2.0}] 0 [expr {$y + $supply_line / 2.0}]
        foreach offset {-0.2 0.2} {
            square via1 [expr {$header(vss) + $offset}] $y 0.13
        }
        foreach line {wwl rwl} {
            set y [row_y $row $cell(y_$line)]
            rect m2 $left [expr {$y - $signal_line / 2.0}] 0 [expr {$y + $signal_line / 2.0}]
        }
    }
    for {set row 0} {$row < $rows} {incr row 2} {
        set y [expr {($row + 1) * $height}]
        foreach offset {-0.2 0.2} {
            square via1 [expr {$header(vdd) + $offset}] $y 0.13
        }
    }

    # ports, in the order of the schematic, each on a pin of the top cell
    set index 0
    foreach name {wbl wblb rbl} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [column_x $column $cell($name)]
            pin m1 $name$column [expr {$x - $bitline_width / 2.0}] -0.145 [expr {$x + $bitline_width / 2.0}] 0.3 [incr index]
        }
    }
    foreach name {rwl wwl} {
        for {set row 0} {$row < $rows} {incr row} {
            set y [row_y $row $cell(y_$name)]
            pin m2 $name$row $left [expr {$y - $signal_line / 2.0}] [expr {$left + 0.4}] [expr {$y + $signal_line / 2.0}] [incr index]
        }
    }
    # flt runs in met1 from the gate contact to the left edge, where the decoder's row slice abuts
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row $header(y)]
        rect m1 $left [expr {$y - $pad}] $header(gate) [expr {$y + $pad}]
        pin m1 flt$row $left [expr {$y - $pad}] [expr {$left + 0.4}] [expr {$y + $pad}] [incr index]
    }
    set half [expr {$header(strap_width) / 2.0}]
    foreach name {vdd vss} {
        pin m1 $name [expr {$header($name) - $half}] -0.3 [expr {$header($name) + $half}] 0.3 [incr index]
    }
}

# bitcell10t alone, for its own checks and for the benches of single cells
# The ports are labelled only after the array is written, so that the array's
# cells carry no labels of their own.
proc label_bitcell {} {
    global cell bitline_width signal_line supply_line vdd_line
    load bitcell10t
    set index 0
    foreach name {wbl wblb} {
        set x $cell($name)
        pin m1 $name [expr {$x - $bitline_width / 2.0}] -0.145 [expr {$x + $bitline_width / 2.0}] 0.3 [incr index]
    }
    foreach {name width} [list wwl $signal_line rwl $signal_line] {
        set y $cell(y_$name)
        pin m2 $name 0 [expr {$y - $width / 2.0}] 0.4 [expr {$y + $width / 2.0}] [incr index]
    }
    set x $cell(rbl)
    pin m1 rbl [expr {$x - $bitline_width / 2.0}] -0.145 [expr {$x + $bitline_width / 2.0}] 0.3 [incr index]
    set y $cell(y_vvdd)
    pin m2 vvdd 0 [expr {$y - $supply_line / 2.0}] 0.4 [expr {$y + $supply_line / 2.0}] [incr index]
    pin m2 vdd 0 [expr {$cell(height) - $vdd_line / 2.0}] 0.4 $cell(height) [incr index]
    set y $cell(y_vss)
    pin m2 vss 0 [expr {$y - $supply_line / 2.0}] 0.4 [expr {$y + $supply_line / 2.0}] [incr index]
}

if {[catch {
    draw_bitcell
    draw_header
    draw_array
    gds write sram_array.gds
    label_bitcell
    gds write bitcell10t.gds
} error]} {
    puts stderr "sram_array.tcl: $error"
    exit 1
}
quit -noprompt
