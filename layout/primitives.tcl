# Drawing primitives shared by the block scripts of layout/, for Magic in batch
# Each proc paints one shape, one contact or via, or places one device from the kit's generator
# (magic::gencell_makecell); none of them draws or wires a block. Each block script sources this file,
# sets its own rules where they differ and draws its block itself.

# Kind, width and length of one device of a schematic, a transistor or a capacitor. The drawing takes its sizes from the
# schematics that LVS holds it to, so a resized device needs no edit here.
proc schematic_device {file instance} {
    set handle [open $file]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne $instance} {
            continue
        }
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        foreach word [lrange $words [expr {[lsearch -exact $words $model] + 1}] end] {
            lassign [split $word =] key value
            set param([string tolower $key]) $value
        }
        foreach key {m nf mult} {
            if {[info exists param($key)] && $param($key) != 1} {
                error "$instance of [file tail $file] has $key=$param($key), which is not drawn"
            }
        }
        return [list [string map {sky130_fd_pr__ ""} $model] $param(w) $param(l)]
    }
    error "no $instance in [file tail $file]"
}

# Only our own cells are looked up, since the kit's libraries on Magic's search path hold cells of the
# same names (sky130_sram_macros has a write_driver), which load would read instead of a new cell.
path search .

# rules (um)
set diff_space 0.27
set tap_diff_space 0.27
set nwell_ndiff 0.34
set nwell_pdiff 0.18
set poly_diff 0.075
set poly_space 0.21
set poly_tap 0.1
set polycont_pdiff 0.235
set li_space 0.17
set m1_space 0.14
set pad 0.16
set bitline_width 0.23
set signal_line 0.26
set supply_line 0.32
set vdd_line 0.5

# Work in folder, emptied of the .mag files of an earlier run, since Magic would read an old .mag
# instead of drawing the cell anew
proc work_folder {folder} {
    file mkdir $folder
    cd $folder
    foreach stale [glob -nocomplain *.mag] {
        file delete $stale
    }
    units microns
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set a [grid [expr {min($x0, $x1)}]]
    set b [grid [expr {min($y0, $y1)}]]
    set c [grid [expr {max($x0, $x1)}]]
    set d [grid [expr {max($y0, $y1)}]]
    box values $a $b $c $d
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {
    global pad
    square mcon $x $y 0.085
    square m1 $x $y $pad
}

proc via1 {x y} {
    global pad
    square via1 $x $y 0.13
    square m1 $x $y $pad
    square m2 $x $y $pad
}

# li at y_li up to a met2 line at y_m2, both at x
proc stack {x y_li y_m2} {
    global pad
    mcon $x $y_li
    via1 $x $y_m2
    rect m1 [expr {$x - $pad}] [expr {min($y_li, $y_m2) - $pad}] [expr {$x + $pad}] [expr {max($y_li, $y_m2) + $pad}]
}

proc tap {kind x0 y0 x1 y1 contacts} {
    if {$kind eq "p"} {
        rect psubdiff $x0 $y0 $x1 $y1
        set cut psubdiffcont
    } else {
        rect nsubdiff $x0 $y0 $x1 $y1
        set cut nsubdiffcont
    }
    foreach {x y} $contacts {
        square $cut $x $y 0.085
    }
}

# One device from the kit's generator, gate contact on one end only, no metal.
# Returns the cell and its shape relative to the diffusion's centre, in the
# generator's frame: gate along x, width along y, contact towards +y. The generator
# draws 0.29 um of diffusion on each side of the gate with the contacts in its middle,
# so strip is the distance from the centre to each row of source and drain contacts.
proc device {type w l} {
    global devices
    set key "$type $w $l"
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    units internal
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l guard 0 \
                  topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    units microns
    set diff [expr {[string match nfet* $type] ? "ndiff" : "pdiff"}]
    load $name
    foreach layer [list $diff polycont poly locali] {
        select clear
        box values -20 -20 20 20
        select area $layer
        set bbox($layer) [select bbox]
    }
    select clear
    lassign $bbox($diff) x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    lassign $bbox(polycont) p0 q0 p1 q1
    set shape [dict create name $name cx $cx cy $cy \
        w $w l $l \
        half_len [expr {($x1 - $x0) / 2.0}] \
        strip [expr {($x1 - $x0) / 2.0 - 0.145}] \
        contact [expr {($q0 + $q1) / 2.0 - $cy}] \
        head [expr {[lindex $bbox(poly) 3] - ($q0 + $q1) / 2.0}] \
        endcap [expr {$y0 - [lindex $bbox(poly) 1]}] \
        li_half [expr {$cy - [lindex $bbox(locali) 1]}]]
    set devices($key) $shape
    return $shape
}

# Place a device turned so that its gate runs along x, diffusion centre at (x, y).
# side left puts the gate contact at x - contact, right at x + contact.
proc place {shape side x y name} {
    set cx [dict get $shape cx]
    set cy [dict get $shape cy]
    if {$side eq "left"} {
        set orient 270
        set tx [expr {$x + $cy}]
        set ty [expr {$y - $cx}]
    } else {
        set orient 90
        set tx [expr {$x - $cy}]
        set ty [expr {$y + $cx}]
    }
    box values 0 0 0 0
    getcell [dict get $shape name] $orient child 0 0 parent [grid $tx] [grid $ty]
    identify $name
    select clear
}

proc get {shape key} {
    return [dict get $shape $key]
}

# Shape of a device of the global size array, before it is placed
proc shape {name key} {
    global size
    return [get [device {*}$size($name)] $key]
}

# Place a device of the global size array with its gate contact at x_gate (side left or right of
# the diffusion) and its diffusion centre at height y, and return the centre's x. dev() keeps the
# placed shape under the instance's name for at.
proc put {name side x_gate y {instance ""}} {
    global size dev
    if {$instance eq ""} {
        set instance $name
    }
    set shape [device {*}$size($name)]
    set x [expr {$side eq "left" ? $x_gate + [get $shape contact] : $x_gate - [get $shape contact]}]
    place $shape $side $x $y $instance
    set dev($instance) [dict replace $shape x $x y $y side $side]
    return $x
}

proc at {name key} {
    global dev
    set d $dev($name)
    set half [expr {[get $d w] / 2.0}]
    switch $key {
        left   { return [expr {[get $d x] - $half}] }
        right  { return [expr {[get $d x] + $half}] }
        top    { return [expr {[get $d y] + [get $d strip]}] }
        bottom { return [expr {[get $d y] - [get $d strip]}] }
        gate   { return [expr {[get $d side] eq "left" ? [get $d x] - [get $d contact] : [get $d x] + [get $d contact]}] }
        default { return [get $d $key] }
    }
}

proc hline {layer x0 x1 y width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vline {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc up {value {step 0.01}} {
    return [expr {ceil($value / $step - 1e-6) * $step}]
}

proc pin {layer name x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}


# Box {x0 y0 x1 y1} of each named label of the drawn array, read from its GDS
proc array_labels {gds names} {
    units microns
    gds read $gds
    load sram_array
    box values 0 0 0 0
    foreach name $names {
        findlabel $name
        dict set boxes $name [box values]
    }
    return $boxes
}

# Column pitch and the x of column 0's bit line pins on the bottom edge, read from the drawn array.
# Odd columns are mirrored, so the pitch is the mean of the x of rbl0 and rbl1.
proc array_columns {gds} {
    dict for {name edges} [array_labels $gds {wbl0 wblb0 rbl0 rbl1}] {
        lassign $edges x0 y0 x1 y1
        set x($name) [expr {($x0 + $x1) / 2.0}]
    }
    return [dict create pitch [expr {($x(rbl0) + $x(rbl1)) / 2.0}] wbl $x(wbl0) wblb $x(wblb0) rbl $x(rbl0)]
}

# Row pitch, left edge and the heights of row 0's wwl, rwl and flt pins, read from the drawn array.
# Odd rows are mirrored, so the pitch is the mean of the heights of wwl0 and wwl1.
proc array_rows {gds} {
    dict for {name edges} [array_labels $gds {wwl0 wwl1 rwl0 flt0}] {
        lassign $edges x0 y0 x1 y1
        set y($name) [expr {($y0 + $y1) / 2.0}]
        set x($name) $x0
    }
    return [dict create pitch [expr {($y(wwl0) + $y(wwl1)) / 2.0}] left $x(wwl0) \
                wwl $y(wwl0) rwl $y(rwl0) flt $y(flt0)]
}
