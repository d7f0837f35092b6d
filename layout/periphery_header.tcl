# periphery_header: gate driver, sleep switch and vddp decoupling, for Magic in batch

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives.tcl]

# number of instances named prefix0, prefix1 and so on
proc schematic_count {file prefix} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return [regexp -all -line -nocase "^${prefix}\\d+\\s" $text]
}

# device sizes; Magic leaves a batch script on an error with status 0, hence the catch
if {[catch {
    set schematic [file join $root circuits periphery_header.sp]
    foreach name {buffer_p buffer_n driver_p} {
        set size($name) [schematic_device $schematic x$name]
    }
    set pulldowns [schematic_count $schematic xdriver_n]
    set fingers [schematic_count $schematic xswitch_]
    set plates [schematic_count $schematic xdecap_]
    set size(driver_n) [schematic_device $schematic xdriver_n0]
    set size(switch) [schematic_device $schematic xswitch_0]
    set size(decap) [schematic_device $schematic xdecap_0]
    foreach {name prefix count} [list driver_n xdriver_n $pulldowns switch xswitch_ $fingers decap xdecap_ $plates] {
        for {set index 1} {$index < $count} {incr index} {
            set other [schematic_device $schematic $prefix$index]
            if {$other ne $size($name)} {
                error "$prefix$index of periphery_header differs from ${prefix}0, but the layout draws them alike"
            }
        }
    }
    if {[lindex $size(decap) 0] ne "cap_mim_m3_1"} {
        error "xdecap_0 of periphery_header is [lindex $size(decap) 0], the layout draws cap_mim_m3_1"
    }
} error]} {
    puts stderr "periphery_header.tcl: $error"
    exit 1
}

work_folder [file join $root build layout periphery_header]

# A row of mcon along a source or drain strip
proc contacts {x0 x1 y} {
    hline mcon [expr {$x0 + 0.15}] [expr {$x1 - 0.15}] $y 0.17
}

# The plates from the kit's generator, one cell with the top plates and the bottom plates joined
proc decap_cell {w l count} {
    units internal
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny $count \
                  bconnect 1 tconnect 1]
    units microns
    load $name
    foreach layer {m3 mimcap} {
        select clear
        box values -200 -200 200 200
        select area $layer
        set bbox($layer) [select bbox]
    }
    select clear
    return [dict create name $name m3 $bbox(m3) mimcap $bbox(mimcap)]
}

proc draw {} {
    global size fingers pulldowns plates

    # The generator leaves its new cell loaded, so every cell is made before the block is loaded.
    foreach name {buffer_p buffer_n driver_p driver_n switch} {
        device {*}$size($name)
    }
    lassign [lrange $size(decap) 1 2] decap_w decap_l
    set decap [decap_cell $decap_w $decap_l $plates]
    load periphery_header

    # plates
    # The cell is turned by 180 degrees, so that the bottom plate contacts (vss) run along the left
    # edge and the right edge stays free for vddp. Its met4 strips that join the plates reach 0.6
    # past the bottom plates, which sets the bottom edge of the block.
    lassign [dict get $decap m3] m3_x0 m3_y0 m3_x1 m3_y1
    lassign [dict get $decap mimcap] cap_x0 cap_y0 cap_x1 cap_y1
    set x_decap [expr {-$m3_x0}]
    set y_decap [expr {0.6 - $m3_y0}]
    box values 0 0 0 0
    getcell [dict get $decap name] 180 child 0 0 parent [grid $x_decap] [grid $y_decap]
    identify decap
    select clear
    set width [expr {$m3_x1 - $m3_x0}]
    set capm_left [expr {$x_decap - $cap_x1}]
    set capm_bottom [expr {$y_decap - $cap_y1}]
    set capm_top [expr {$y_decap - $cap_y0}]
    set plate_pitch [expr {$plates > 1 ? ($capm_top - $capm_bottom - $decap_l) / ($plates - 1.0) : 0}]

    # Unrelated met3 keeps 1.34 um from the capacitor layer (capm.11 in Magic, capm.2b_a in the deck).
    set island_bottom [expr {$capm_top + 1.4}]
    set island_top [expr {$island_bottom + 1.0}]
    set height $island_top

    # columns, from the left edge
    set vss_strap 1.4
    set x_switch_gate 2.4
    set x_driver [expr {$x_switch_gate + 2.2}]
    set x_sleep_b [expr {$x_driver + [shape driver_n contact]}]
    set x_buffer_out [expr {$x_sleep_b + 1.0}]
    set x_sleep [expr {$x_buffer_out + 0.4 + [lindex $size(buffer_p) 1] / 2.0 + [shape buffer_p contact]}]
    set vdd_strap [list [expr {$x_sleep + 2.4}] [expr {$x_sleep + 6.4}]]
    set vddp_strap [expr {$width - 2.0}]

    # rows, from the bottom edge; each n-tap row keeps 0.32 from the diffusions on either side
    set y_ptap 0.9
    set pitch_n [expr {2 * [shape driver_n strip]}]
    set y_pulldown [expr {$y_ptap + 0.7 + $pitch_n / 2.0}]
    set y_buffer_n [expr {$y_pulldown + $pitch_n / 2.0 + [shape buffer_n strip]}]
    set well_bottom 4.8
    set y_driver_p [expr {$well_bottom + 0.4 + [shape driver_p strip]}]
    set y_buffer_p [expr {$well_bottom + 0.26 + [shape buffer_p half_len]}]
    set y_ntap_low [expr {$y_buffer_p + [shape buffer_p half_len] + 0.32 + 0.145}]
    set pitch_sw [expr {2 * [shape switch strip]}]
    set y_strip0 [expr {$y_ntap_low + 0.145 + 0.32 + 0.145}]
    set y_strip_top [expr {$y_strip0 + $fingers * $pitch_sw}]
    set y_ntap_high [expr {$y_strip_top + 0.145 + 0.32 + 0.145}]
    set well_top [expr {$y_ntap_high + 0.145 + 0.3}]

    # devices
    for {set k 0} {$k < $fingers} {incr k} {
        put switch left $x_switch_gate [expr {$y_strip0 + ($k + 0.5) * $pitch_sw}] switch_$k
    }
    for {set k 0} {$k < $pulldowns} {incr k} {
        put driver_n right $x_sleep_b [expr {$y_pulldown + $k * $pitch_n}] driver_n$k
    }
    put driver_p right $x_sleep_b $y_driver_p driver_p
    put buffer_n right $x_sleep $y_buffer_n buffer_n
    put buffer_p right $x_sleep $y_buffer_p buffer_p
    set sw_left [at switch_0 left]
    set sw_right [at switch_0 right]

    # n-well over the switch and the driver PMOS
    # The n-tap rings the switch on three sides: every point of its diffusion must lie within
    # 15 um of a tap (LU.3), and the gate contacts take the fourth side.
    set x_ntap [expr {$sw_right + 0.34 + 0.145}]
    rect nwell [expr {$sw_left - 0.5}] $well_bottom [expr {$x_ntap + 0.495}] $well_top
    rect nsubdiff [expr {$x_ntap - 0.145}] [expr {$y_ntap_low - 0.145}] [expr {$x_ntap + 0.145}] [expr {$y_ntap_high + 0.145}]
    vline nsubdiffcont $x_ntap [expr {$y_ntap_low + 0.2}] [expr {$y_ntap_high - 0.2}] 0.17
    vline mcon $x_ntap [expr {$y_ntap_low + 0.2}] [expr {$y_ntap_high - 0.2}] 0.17
    vline m1 $x_ntap [expr {$y_ntap_low - 0.16}] [expr {$y_ntap_high + 0.16}] 0.32
    vline via1 $x_ntap $y_strip0 $y_strip_top 0.26
    set tap_left [expr {$sw_left + 0.3}]
    foreach y [list $y_ntap_low $y_ntap_high] {
        rect nsubdiff $tap_left [expr {$y - 0.145}] $x_ntap [expr {$y + 0.145}]
        hline nsubdiffcont [expr {$tap_left + 0.2}] [expr {$x_ntap - 0.3}] $y 0.17
        hline mcon [expr {$tap_left + 0.2}] [expr {$x_ntap - 0.3}] $y 0.17
        hline m1 $tap_left $x_ntap $y 0.32
    }
    hline via1 [expr {$tap_left + 0.2}] [expr {$x_ntap - 0.3}] $y_ntap_low 0.26

    # p-tap under the pulldowns and the buffer
    set ptap_left [expr {$x_driver - 1.6}]
    set ptap_right [expr {$x_sleep - 0.5}]
    rect psubdiff $ptap_left [expr {$y_ptap - 0.145}] $ptap_right [expr {$y_ptap + 0.145}]
    hline psubdiffcont [expr {$ptap_left + 0.2}] [expr {$ptap_right - 0.2}] $y_ptap 0.17
    contacts $ptap_left $ptap_right $y_ptap
    hline m1 $ptap_left $ptap_right $y_ptap 0.32
    hline via1 [expr {$ptap_left + 0.2}] [expr {$ptap_right - 0.2}] $y_ptap 0.26

    # switch strips, even ones on vdd and odd ones on vddp, under four met2 stripes taking turns
    set stripe [expr {([lindex $size(switch) 1] - 3 * 0.6) / 4.0}]
    for {set i 0} {$i < 4} {incr i} {
        set x0($i) [expr {$sw_left + $i * ($stripe + 0.6)}]
        set x1($i) [expr {$x0($i) + $stripe}]
    }
    set x1(3) [expr {$x_ntap + 0.35}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set y [expr {$y_strip0 + $j * $pitch_sw}]
        contacts [expr {$sw_left + 0.15}] $sw_right $y
        hline m1 [expr {$sw_left + 0.28}] [expr {$sw_right - 0.12}] $y 0.5
        foreach i [expr {$j % 2 ? {0 2} : {1 3}}] {
            hline via1 [expr {max($x0($i), $sw_left + 0.4) + 0.1}] [expr {min($x1($i), $sw_right - 0.2) - 0.1}] $y 0.26
        }
    }
    set vdd_spine_bottom [expr {[at driver_p top] - 0.29}]
    set vdd_spine_top [expr {$y_strip0 - 0.3}]
    set vddp_spine_bottom [expr {$y_ntap_high + 0.8}]
    set vddp_spine_top [expr {$vddp_spine_bottom + 2.0}]
    foreach i {1 3} {
        rect m2 $x0($i) $vdd_spine_bottom $x1($i) [expr {$y_ntap_high + 0.3}]
        hline via1 [expr {max($x0($i), $tap_left) + 0.2}] [expr {min($x1($i), $x_ntap) - 0.3}] $y_ntap_high 0.26
    }
    foreach i {0 2} {
        rect m2 $x0($i) [expr {$y_strip0 + $pitch_sw - 0.3}] $x1($i) $vddp_spine_top
    }
    rect m2 [expr {$vss_strap + 0.6}] $vdd_spine_bottom $x1(3) $vdd_spine_top
    rect m2 $x0(0) $vddp_spine_bottom $width $vddp_spine_top

    # gate: switch gate contacts, down the left to the driver drains
    set y_low [expr {$y_pulldown - $pitch_n / 2.0}]
    for {set k 0} {$k < $fingers} {incr k} {
        square mcon $x_switch_gate [at switch_$k y] 0.085
    }
    vline m1 $x_switch_gate [expr {$y_low - 0.16}] [expr {[at switch_[expr {$fingers - 1}] y] + 0.3}] 0.4
    for {set j 0} {$j <= $pulldowns} {incr j} {
        set y [expr {$y_low + $j * $pitch_n}]
        contacts [at driver_n0 left] [at driver_n0 right] $y
        if {$j % 2} {
            hline m1 [expr {$x_driver - 1.75}] [expr {$x_driver + 1.8}] $y 0.32
            hline via1 [expr {$x_driver - 1.55}] [expr {$x_driver + 1.6}] $y 0.26
        } else {
            hline m1 [expr {$x_switch_gate - 0.2}] [expr {$x_driver + 1.8}] $y 0.32
        }
    }
    contacts [at driver_p left] [at driver_p right] [at driver_p bottom]
    hline m1 [expr {$x_switch_gate - 0.2}] [expr {[at driver_p right] - 0.05}] [at driver_p bottom] 0.32

    # sleep_b: pulldown and driver PMOS gates in li, over to the buffer drains
    vline li $x_sleep_b [at driver_n0 y] [at driver_p y] 0.17
    set y_sleep_b [expr {([at driver_n[expr {$pulldowns - 1}] top] + [at driver_p bottom]) / 2.0}]
    mcon $x_sleep_b $y_sleep_b
    hline m1 [expr {$x_sleep_b - 0.16}] [expr {$x_buffer_out + 0.16}] $y_sleep_b 0.32
    vline m1 $x_buffer_out [expr {[at buffer_n top] - 0.16}] [expr {[at buffer_p bottom] + 0.16}] 0.32
    foreach name {buffer_p buffer_n} key {bottom top} {
        contacts [at $name left] [at $name right] [at $name $key]
        hline m1 [expr {$x_buffer_out - 0.16}] [expr {[at $name right] - 0.05}] [at $name $key] 0.32
    }

    # supplies of the driver PMOS and the buffer
    foreach name {driver_p buffer_p buffer_n} key {top top bottom} {
        set y [at $name $key]
        contacts [at $name left] [at $name right] $y
        hline m1 [expr {[at $name left] + 0.1}] [expr {[at $name right] - 0.05}] $y 0.32
        hline via1 [expr {[at $name left] + 0.2}] [expr {[at $name right] - 0.15}] $y 0.26
    }

    # sleep, up from the bottom edge to both buffer gates
    mcon $x_sleep [at buffer_n y]
    mcon $x_sleep [at buffer_p y]
    vline m1 $x_sleep 0 [expr {[at buffer_p y] + 0.16}] 0.3

    # vdd strap down to the bottom edge
    rect m2 [lindex $vdd_strap 0] 0 [lindex $vdd_strap 1] $vdd_spine_bottom

    # vss: strap along the left edge under the bottom plate contacts, band over the pulldowns
    rect m2 0 0 $vss_strap $height
    set y_vss_top [expr {$y_low + ($pulldowns % 2 ? $pulldowns : $pulldowns - 1) * $pitch_n}]
    rect m2 0 [expr {$y_ptap - 0.2}] [expr {[at buffer_n right] + 0.1}] [expr {max($y_vss_top, [at buffer_n bottom]) + 0.2}]
    # Via2 stays 0.1 clear of the capacitor layer, so it goes between the contact column and the plate.
    set x_via2 [expr {$capm_left - 0.82}]
    for {set i 0} {$i < $plates} {incr i} {
        set y0 [expr {$capm_bottom + $i * $plate_pitch}]
        vline via2 $x_via2 [expr {$y0 + 0.3}] [expr {$y0 + $decap_l - 0.3}] 0.28
    }

    # vddp: strap along the right edge, and the top plates down through an island of met3 above them
    rect m2 $vddp_strap 0 $width $height
    rect m3 [expr {$capm_left + 0.5}] $island_bottom $width $island_top
    rect m4 [expr {$capm_left + 0.5}] [expr {$capm_top - 1.0}] [expr {$width - 0.4}] $island_top
    hline via2 [expr {$capm_left + 0.7}] [expr {$width - 0.2}] [expr {$island_bottom + 0.24}] 0.28
    hline via3 [expr {$capm_left + 0.7}] [expr {$width - 0.6}] [expr {$island_top - 0.26}] 0.32
    hline m2 [expr {$capm_left + 0.5}] $width [expr {$island_bottom + 0.24}] 0.38

    # ports, in the order of the schematic
    pin m1 sleep [expr {$x_sleep - 0.15}] 0 [expr {$x_sleep + 0.15}] 0.4 1
    pin m2 vddp $vddp_strap 0 $width $height 2
    pin m2 vdd [lindex $vdd_strap 0] 0 [lindex $vdd_strap 1] 0.4 3
    pin m2 vss 0 0 $vss_strap 0.4 4

    puts [format "periphery_header %.3f x %.3f um, switch strips %.2f um of met1 under met2 stripes %.2f um wide" \
              $width $height 0.5 $stripe]
}

if {[catch {
    draw
    load periphery_header
    gds write [file join $root build layout periphery_header.gds]
} error]} {
    puts stderr "periphery_header.tcl: $error"
    exit 1
}
quit -noprompt
