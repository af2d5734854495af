# Coordinates here are Magic internal units of 5 nm, kept as integers.  Sizes
# read from a netlist stay in um until a generator takes them.

namespace eval layout {
    variable stub 56
    variable track_pitch 140
    variable track_width 66
    variable track_gap 120
    variable channel_margin 140
    variable spine_pitch 120
    variable supply_width 200
    variable rail_width 120
    variable rail_via_pitch 600
    variable well_margin 40
    variable ring_width 66
    variable ring_margin 70
    variable resistor_margin 120
    variable resistor_pitch 240
    variable resistor_jog 120
    variable capacitor_gap 400
    variable device_gap 80
    variable group_gap 300
    variable axis_gap 300
    variable edge_gap 200

    variable cell {}
    variable netlist {}
    variable ports {}
    variable supplies {}
    variable left {}
    variable right {}
    variable groups {}
    variable entries
    variable options
    variable rings {}
    variable rows {}
    variable scratch {}
    variable generated {}
    variable pieces_drawn {}
    variable shapes_of
    array set entries {}
    array set options {}
    array set shapes_of {}
}

# drawing primitives

proc layout::open_cell {name} {
    # the query answers with the name, or 0 for none
    if {[cellname list exists $name] eq "0"} {cellname create $name}
    load $name
}

proc layout::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc layout::mcon {x y} {
    rect li [expr {$x - 17}] [expr {$y - 29}] [expr {$x + 17}] [expr {$y + 29}]
    rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect m1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

proc layout::via1 {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect m1 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    rect m2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
}

proc layout::via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect m2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect m3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
}

proc layout::via3 {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect m4 [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
    rect m3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
}

proc layout::stub {x y0 y1} {
    variable stub
    set half [expr {$stub / 2}]
    rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc layout::pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# netlist

proc layout::read_netlist {path name} {
    variable netlist
    variable ports
    set handle [open $path]
    set text [read $handle]
    close $handle

    set netlist {}
    set ports {}
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $name} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {[string index $head 0] ne "x"} {
            error "$path: only subcircuit instances can be drawn: $line"
        }
        set model {}
        set nets {}
        set sizes [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                if {![string is double -strict $value]} {error "$path: $key is not a number in: $line"}
                dict set sizes [string tolower $key] $value
            } elseif {$model eq "" && [string match sky130_fd_pr__* $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            } else {
                error "$path: unread word $word in: $line"
            }
        }
        if {$model eq ""} {error "$path: no kit model in: $line"}
        dict set netlist [string range [lindex $words 0] 1 end] \
            [dict create model $model nets $nets sizes $sizes]
    }
    if {$ports eq ""} {error "$path: no subcircuit $name"}
}

proc layout::kind {model} {
    switch -glob -- $model {
        *__nfet_* {return nmos}
        *__pfet_* {return pmos}
        *__res_* {return resistor}
        *__cap_mim_* {return capacitor}
    }
    error "no drawing for model $model"
}

proc layout::instance {name} {
    variable netlist
    if {![dict exists $netlist $name]} {error "instance $name is not in the netlist"}
    return [dict get $netlist $name]
}

proc layout::size {name key} {
    set sizes [dict get [instance $name] sizes]
    if {![dict exists $sizes $key]} {error "instance $name has no $key"}
    return [dict get $sizes $key]
}

# generated devices and their geometry

proc layout::scratch_folder {} {
    variable scratch
    if {$scratch eq ""} {
        close [file tempfile scratch layout]
        file delete $scratch
        file mkdir $scratch
    }
    return $scratch
}

# A second call with the same parameters would redraw the cell that the first
# one made, so each set of parameters is generated once.
proc layout::generate {model args} {
    variable generated
    set key [list $model {*}$args]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$model {*}$args]
    }
    return [dict get $generated $key]
}

# Magic lists no rectangles of a cell, so the cell is saved to a scratch folder
# and read back.  A save to a path renames the cell, hence the filepath first.
proc layout::shapes {name} {
    variable shapes_of
    if {[info exists shapes_of($name)]} {return $shapes_of($name)}
    set here [cellname list self]
    load $name
    cellname filepath $name [scratch_folder]
    save
    set handle [open [file join [scratch_folder] $name.mag]]
    set text [read $handle]
    close $handle
    load $here

    set found [dict create]
    set layer {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend found $layer [list $x0 $y0 $x1 $y1]
        }
    }
    set shapes_of($name) $found
    return $found
}

proc layout::bounds {rects} {
    if {$rects eq ""} {error "no shapes to bound"}
    lassign [lindex $rects 0] a b c d
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set a [expr {min($a, $x0)}]
        set b [expr {min($b, $y0)}]
        set c [expr {max($c, $x1)}]
        set d [expr {max($d, $y1)}]
    }
    return [list $a $b $c $d]
}

proc layout::layers {found names} {
    set rects {}
    foreach name $names {
        if {[dict exists $found $name]} {lappend rects {*}[dict get $found $name]}
    }
    return $rects
}

proc layout::extent {found} {
    set rects {}
    dict for {layer list} $found {
        if {$layer ne "checkpaint"} {lappend rects {*}$list}
    }
    return [bounds $rects]
}

# MOS devices: gates joined on li leave at the far left, sources on a metal1
# bar below and drains on one above, each through a via1 and a metal2 stub up
# to the group's top edge.

proc layout::mos_cell {model w l nf} {
    return [generate $model w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
                viasrc 100 viadrn 100 viagate 0]
}

# For short gates the generator alternates the poly contacts between top and
# bottom whatever topc and botc say, so both sides get an li bar.
proc layout::mos_plan {name} {
    set found [shapes $name]
    set columns [lsort -integer -index 0 [lmap rect [layers $found {ndiffc pdiffc}] {
        lassign $rect x0 y0 x1 y1
        list [expr {($x0 + $x1) / 2}] $y0 $y1
    }]]
    if {[llength $columns] < 2} {error "$name: no source and drain contacts found"}
    set metal [layers $found metal1]
    set boxes {}
    foreach column $columns {
        set x [lindex $column 0]
        set parts {}
        foreach rect $metal {
            lassign $rect x0 y0 x1 y1
            if {$x0 <= $x && $x1 >= $x} {lappend parts $rect}
        }
        lappend boxes [bounds $parts]
    }
    set first [lindex $columns 0 0]
    set second [lindex $columns 1 0]
    set gate [expr {2 * $first - $second}]

    set top {}
    set bottom {}
    foreach rect [layers $found polycont] {
        lassign $rect x0 y0 x1 y1
        if {$y0 + $y1 > 0} {lappend top $rect} else {lappend bottom $rect}
    }
    set bars {}
    foreach side [list $top $bottom] {
        if {$side eq ""} continue
        lassign [bounds $side] x0 y0 x1 y1
        lappend bars [list [expr {$gate - 17}] $y0 [expr {$x1 + 16}] $y1]
    }
    if {$bars eq ""} {error "$name: no gate contacts found"}
    lassign [lindex $bars 0] - y0 - y1
    set gate_y [expr {($y0 + $y1) / 2}]

    lassign [bounds $boxes] - low - high
    lassign [extent $found] x0 y0 x1 y1
    lassign [bounds [concat $bars [list [list $x0 $y0 $x1 $y1]]]] - y0 - y1
    return [dict create columns $columns boxes $boxes gate $gate bars $bars \
                gate_y $gate_y source_bar [list [expr {$low - 88}] [expr {$low - 28}]] \
                drain_bar [list [expr {$high + 28}] [expr {$high + 88}]] \
                footprint [list [expr {$gate - 36}] [expr {min($y0, $low - 88)}] \
                               [expr {max($x1, [lindex $boxes end 2])}] \
                               [expr {max($y1, $high + 88, $gate_y + 36)}]]]
}

proc layout::mos_draw {name plan ox oy} {
    getcell $name child 0 0 parent $ox $oy
    dict with plan {}

    # gate
    set gx [expr {$ox + $gate}]
    set gy [expr {$oy + $gate_y}]
    foreach bar $bars {
        lassign $bar x0 y0 x1 y1
        rect li [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]
    }
    if {[llength $bars] == 2} {
        rect li [expr {$gx - 17}] [expr {$oy + [lindex $bars 1 1]}] \
            [expr {$gx + 17}] [expr {$oy + [lindex $bars 0 3]}]
    }
    mcon $gx $gy
    rect m1 [expr {$gx - 36}] [expr {$gy - 29}] [expr {$gx + 36}] [expr {$gy + 29}]
    via1 $gx $gy

    # source and drain bars
    lassign $source_bar s0 s1
    lassign $drain_bar d0 d1
    set sources {}
    set drains {}
    set index 0
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {[incr index] % 2} {
            lappend sources $box
            rect m1 [expr {$ox + $x0}] [expr {$oy + $s0}] [expr {$ox + $x1}] [expr {$oy + $y0}]
        } else {
            lappend drains $box
            rect m1 [expr {$ox + $x0}] [expr {$oy + $y1}] [expr {$ox + $x1}] [expr {$oy + $d1}]
        }
    }
    set sx [expr {$ox + [lindex $columns 0 0]}]
    set dx [expr {$ox + [lindex $columns 1 0]}]
    lassign [bounds $sources] x0 - x1 -
    rect m1 [expr {min($ox + $x0, $sx - 36)}] [expr {$oy + $s0}] [expr {$ox + $x1}] [expr {$oy + $s1}]
    lassign [bounds $drains] x0 - x1 -
    rect m1 [expr {min($ox + $x0, $dx - 36)}] [expr {$oy + $d0}] \
        [expr {max($ox + $x1, $dx + 36)}] [expr {$oy + $d1}]
    set sy [expr {$oy + ($s0 + $s1) / 2}]
    set dy [expr {$oy + ($d0 + $d1) / 2}]
    via1 $sx $sy
    via1 $dx $dy

    return [list G [list $gx $gy] S [list $sx $sy] D [list $dx $dy]]
}

# Poly resistors: one instance is a chain of equal straight segments in series,
# joined by metal1 at alternate ends, and both ends leave upwards.

proc layout::resistor_plan {name} {
    set found [shapes $name]
    set top {}
    set bottom {}
    foreach rect [layers $found metal1] {
        lassign $rect x0 y0 x1 y1
        if {$y0 + $y1 > 0} {lappend top $rect} else {lappend bottom $rect}
    }
    return [dict create top [bounds $top] bottom [bounds $bottom] extent [extent $found]]
}

proc layout::resistor_width {plan count} {
    variable resistor_pitch
    variable resistor_jog
    lassign [dict get $plan extent] x0 - x1 -
    set last [expr {($count - 1) * $resistor_pitch}]
    if {$count % 2} {return [expr {$last + $resistor_jog + 36}]}
    return [expr {$last + max($x1, 36)}]
}

proc layout::resistor_draw {name count plan ox oy} {
    variable resistor_pitch
    variable resistor_jog
    lassign [dict get $plan top] tx0 - tx1 ty1
    lassign [dict get $plan bottom] bx0 by0 bx1 -
    for {set index 0} {$index < $count} {incr index} {
        getcell $name child 0 0 parent [expr {$ox + $index * $resistor_pitch}] $oy
    }

    # series joints
    for {set index 0} {$index < $count - 1} {incr index} {
        set left [expr {$ox + $index * $resistor_pitch}]
        set right [expr {$left + $resistor_pitch}]
        if {$index % 2 == 0} {
            rect m1 [expr {$left + $bx0}] [expr {$oy + $by0}] [expr {$right + $bx1}] [expr {$oy + $by0 + 60}]
        } else {
            rect m1 [expr {$left + $tx0}] [expr {$oy + $ty1 - 60}] [expr {$right + $tx1}] [expr {$oy + $ty1}]
        }
    }

    # ends
    set first [list $ox [expr {$oy + $ty1 - 36}]]
    set last [expr {$ox + ($count - 1) * $resistor_pitch}]
    if {$count % 2 == 0} {
        set end [list $last [expr {$oy + $ty1 - 36}]]
    } else {
        set jog [expr {$last + $resistor_jog}]
        rect m1 [expr {$last + $bx0}] [expr {$oy + $by0}] [expr {$jog + 36}] [expr {$oy + $by0 + 60}]
        set end [list $jog [expr {$oy + $by0 + 30}]]
    }
    via1 {*}$first
    via1 {*}$end
    return [list A $first B $end]
}

# MIM capacitors: the top plate leaves by a metal4 strap and a via3 above the
# bottom plate, the bottom plate on metal3, and both end in a via2.

proc layout::capacitor_plan {name} {
    set found [shapes $name]
    set plate [bounds [layers $found metal3]]
    lassign $plate - - px1 py1
    lassign [bounds [layers $found mimcap]] cx0 - cx1 -
    set strap [expr {($cx0 + $cx1) / 2}]
    set bottom [expr {$px1 - 60}]
    if {$bottom - $strap < 160} {error "$name: capacitor too narrow for its two exits"}
    # the via3 landing keeps 1.2 um from the bottom plate (capm.2b) and
    # 1.34 um from the top plate (capm.11)
    set via3_y [expr {$py1 + 280}]
    set via2_y [expr {$via3_y + 110}]
    lassign [extent $found] x0 y0 x1 y1
    return [dict create top [bounds [layers $found mimcapcontact]] plate $plate \
                strap $strap bottom $bottom via3_y $via3_y via2_y $via2_y \
                footprint [list $x0 $y0 $x1 [expr {$via2_y + 40}]]]
}

proc layout::capacitor_draw {name plan ox oy} {
    getcell $name child 0 0 parent $ox $oy
    dict with plan {}
    set sx [expr {$ox + $strap}]
    set bx [expr {$ox + $bottom}]
    set y3 [expr {$oy + $via3_y}]
    set y2 [expr {$oy + $via2_y}]
    rect m4 [expr {$sx - 40}] [expr {$oy + [lindex $top 3] - 20}] [expr {$sx + 40}] [expr {$y3 + 37}]
    via3 $sx $y3
    rect m3 [expr {$sx - 38}] $y3 [expr {$sx + 38}] $y2
    via2 $sx $y2
    rect m3 [expr {$bx - 38}] [expr {$oy + [lindex $plate 3] - 20}] [expr {$bx + 38}] $y2
    via2 $bx $y2
    return [list T [list $sx $y2] B [list $bx $y2]]
}

# declarations of a cell script

proc layout::group {name list args} {
    variable groups
    variable entries
    variable options
    if {$name in $groups} {error "group $name is declared twice"}
    lappend groups $name
    set entries($name) $list
    set options($name) [dict merge {-segment 5} $args]
}

proc layout::guard_ring {name} {
    variable rings
    variable groups
    if {$name ni $groups} {error "guard ring around unknown group $name"}
    lappend rings $name
}

proc layout::row {direction names} {
    variable rows
    if {$direction ni {up down}} {error "row direction $direction is neither up nor down"}
    lappend rows [list $direction $names]
}

proc layout::supplies {high low} {
    variable supplies
    set supplies [list $high $low]
}

proc layout::sides {args} {
    variable left
    variable right
    dict for {side names} $args {
        switch -- $side {
            left {set left $names}
            right {set right $names}
            default {error "a port side is left or right, not $side"}
        }
    }
}

# groups

proc layout::piece_counts {} {
    variable groups
    variable entries
    set count [dict create]
    foreach name $groups {
        foreach entry $entries($name) {
            if {$entry ne "dummy"} {dict incr count $entry}
        }
    }
    return $count
}

proc layout::mos_pieces {name count} {
    variable entries
    variable pieces_drawn
    set pieces {}
    foreach entry $entries($name) {
        if {$entry eq "dummy"} {
            lappend pieces dummy
            continue
        }
        set nf [expr {int([size $entry nf])}]
        set parts [dict get $count $entry]
        dict incr pieces_drawn $entry
        set index [dict get $pieces_drawn $entry]
        set fingers [expr {$nf / $parts + ($index <= $nf % $parts ? 1 : 0)}]
        if {$fingers < 1} {error "$entry has $nf fingers, too few for $parts pieces"}
        set instance [instance $entry]
        lassign [dict get $instance nets] drain gate source bulk
        lappend pieces [dict create model [dict get $instance model] \
                            w [expr {[size $entry w] / double($nf)}] l [size $entry l] \
                            nf $fingers nets [list D $drain G $gate S $source] bulk $bulk]
    }

    set bulk {}
    foreach piece $pieces {
        if {$piece eq "dummy"} continue
        if {$bulk eq ""} {set bulk [dict get $piece bulk]}
        if {[dict get $piece bulk] ne $bulk} {
            error "group $name mixes bulk nets $bulk and [dict get $piece bulk]"
        }
    }
    if {$bulk eq ""} {error "group $name holds only dummies"}

    # a dummy copies its nearest real neighbour in one finger, all on the bulk
    set total [llength $pieces]
    set filled {}
    for {set index 0} {$index < $total} {incr index} {
        set piece [lindex $pieces $index]
        if {$piece ne "dummy"} {
            lappend filled $piece
            continue
        }
        set near {}
        for {set step 1} {$near eq ""} {incr step} {
            foreach other [list [expr {$index + $step}] [expr {$index - $step}]] {
                if {$near eq "" && [lindex $pieces $other] ni {dummy {}}} {
                    set near [lindex $pieces $other]
                }
            }
        }
        lappend filled [dict merge $near [dict create nf 1 nets [list D $bulk G $bulk S $bulk]]]
    }
    return [list $filled $bulk]
}

proc layout::build_mos {name count} {
    variable cell
    variable well_margin
    variable ring_width
    variable ring_margin
    variable device_gap
    lassign [mos_pieces $name $count] pieces bulk
    set kinds [lsort -unique [lmap piece $pieces {kind [dict get $piece model]}]]
    if {[llength $kinds] != 1} {error "group $name mixes nmos and pmos"}

    set plans {}
    foreach piece $pieces {
        set device [mos_cell [dict get $piece model] [dict get $piece w] [dict get $piece l] \
                        [dict get $piece nf]]
        lappend plans [list $device [mos_plan $device]]
    }

    set inner [expr {$well_margin + $ring_width + $ring_margin}]
    set x $inner
    set places {}
    set height 0
    foreach item $plans {
        lassign [dict get [lindex $item 1] footprint] x0 y0 x1 y1
        set ox [expr {$x - $x0}]
        set oy [expr {$inner - $y0}]
        lappend places [list $ox $oy]
        set x [expr {$ox + $x1 + $device_gap}]
        set height [expr {max($height, $oy + $y1)}]
    }
    set width [expr {$x - $device_gap + $inner}]
    set height [expr {$height + $inner}]

    open_cell ${cell}_$name
    set terminals {}
    foreach item $plans place $places piece $pieces {
        set ends [mos_draw {*}$item {*}$place]
        foreach terminal {G S D} {
            lassign [dict get $ends $terminal] tx ty
            stub $tx $ty $height
            lappend terminals [list [dict get $piece nets $terminal] $tx]
        }
    }
    if {$kinds eq "pmos"} {rect nwell 0 0 $width $height}
    return [dict create cell ${cell}_$name width $width height $height terminals $terminals \
                ring [expr {$kinds eq "pmos" ? "n" : "p"}] net $bulk]
}

proc layout::build_resistors {name} {
    variable cell
    variable entries
    variable options
    variable well_margin
    variable ring_width
    variable resistor_margin
    variable device_gap
    set segment [dict get $options($name) -segment]
    set inner [expr {$well_margin + $ring_width + $resistor_margin}]
    set chains {}
    set bulk {}
    foreach entry $entries($name) {
        set instance [instance $entry]
        lassign [dict get $instance nets] a b substrate
        if {$bulk eq ""} {set bulk $substrate}
        if {$substrate ne $bulk} {error "group $name mixes substrate nets $bulk and $substrate"}
        set l [size $entry l]
        set count [expr {max(1, int(ceil($l / double($segment) - 1e-9)))}]
        set device [generate [dict get $instance model] l [expr {$l / double($count)}] guard 0]
        lappend chains [list $a $b $count $device [resistor_plan $device]]
    }

    set x $inner
    set places {}
    set height 0
    foreach chain $chains {
        lassign $chain - - count - plan
        lassign [dict get $plan extent] x0 y0 x1 y1
        set ox [expr {$x - min($x0, -36)}]
        set oy [expr {$inner - $y0}]
        lappend places [list $ox $oy]
        set x [expr {$ox + [resistor_width $plan $count] + $device_gap}]
        set height [expr {max($height, $oy + $y1)}]
    }
    set width [expr {$x - $device_gap + $inner}]
    set height [expr {$height + $inner}]

    open_cell ${cell}_$name
    set terminals {}
    foreach chain $chains place $places {
        lassign $chain a b count device plan
        set ends [resistor_draw $device $count $plan {*}$place]
        foreach terminal {A B} net [list $a $b] {
            lassign [dict get $ends $terminal] tx ty
            stub $tx $ty $height
            lappend terminals [list $net $tx]
        }
    }
    return [dict create cell ${cell}_$name width $width height $height terminals $terminals \
                ring p net $bulk]
}

proc layout::build_capacitors {name} {
    variable cell
    variable entries
    variable well_margin
    variable ring_width
    variable ring_margin
    variable capacitor_gap
    set inner [expr {$well_margin + $ring_width + $ring_margin}]
    set x $inner
    set items {}
    set height 0
    foreach entry $entries($name) {
        set instance [instance $entry]
        set device [generate [dict get $instance model] w [size $entry w] l [size $entry l]]
        set plan [capacitor_plan $device]
        lassign [dict get $plan footprint] x0 y0 x1 y1
        set ox [expr {$x - $x0}]
        set oy [expr {$inner - $y0}]
        lappend items [list [dict get $instance nets] $device $plan $ox $oy]
        set x [expr {$ox + $x1 + $capacitor_gap}]
        set height [expr {max($height, $oy + $y1)}]
    }
    set width [expr {$x - $capacitor_gap + $inner}]
    set height [expr {$height + $inner}]

    open_cell ${cell}_$name
    set terminals {}
    foreach item $items {
        lassign $item nets device plan ox oy
        set ends [capacitor_draw $device $plan $ox $oy]
        foreach terminal {T B} net $nets {
            lassign [dict get $ends $terminal] tx ty
            stub $tx $ty $height
            lappend terminals [list $net $tx]
        }
    }
    return [dict create cell ${cell}_$name width $width height $height terminals $terminals \
                ring {} net {}]
}

# A tap ring of diffusion, licon, li, mcon and metal1 just inside the group's
# well margin, tied by a via1 and a stub at each top corner.
proc layout::draw_ring {group} {
    variable well_margin
    variable ring_width
    dict with group {}
    if {$ring eq ""} {error "group $cell takes no guard ring"}
    set diffusion [expr {$ring eq "p" ? "psd" : "nsd"}]
    set contact [expr {$ring eq "p" ? "psc" : "nsc"}]
    set x0 $well_margin
    set y0 $well_margin
    set x1 [expr {$width - $well_margin}]
    set y1 [expr {$height - $well_margin}]
    open_cell $cell
    foreach side [list \
        [list $x0 $y0 $x1 [expr {$y0 + $ring_width}]] \
        [list $x0 [expr {$y1 - $ring_width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $ring_width}] $y1] \
        [list [expr {$x1 - $ring_width}] $y0 $x1 $y1]] {
        rect $diffusion {*}$side
        rect li {*}$side
        rect m1 {*}$side
    }

    # contacts stop 0.12 um short of the corners (licon.7) and clear each other there
    set edge [expr {($ring_width - 34) / 2}]
    set end 24
    set clear [expr {$ring_width - $edge + 40}]
    foreach cut [list \
        [list [expr {$x0 + $end}] [expr {$y0 + $edge}] [expr {$x1 - $end}] [expr {$y0 + $ring_width - $edge}]] \
        [list [expr {$x0 + $end}] [expr {$y1 - $ring_width + $edge}] [expr {$x1 - $end}] [expr {$y1 - $edge}]] \
        [list [expr {$x0 + $edge}] [expr {$y0 + $clear}] [expr {$x0 + $ring_width - $edge}] [expr {$y1 - $clear}]] \
        [list [expr {$x1 - $ring_width + $edge}] [expr {$y0 + $clear}] [expr {$x1 - $edge}] [expr {$y1 - $clear}]]] {
        rect $contact {*}$cut
        rect viali {*}$cut
    }

    # ties
    set ties {}
    set y [expr {$y1 - $ring_width / 2}]
    foreach x [list [expr {$x0 + 36}] [expr {$x1 - 36}]] {
        via1 $x $y
        stub $x $y $height
        lappend ties [list $net $x]
    }
    return $ties
}

proc layout::build_groups {} {
    variable netlist
    variable groups
    variable entries
    variable rings
    variable rows
    set count [piece_counts]
    foreach name [dict keys $netlist] {
        if {![dict exists $count $name]} {error "instance $name is in no group"}
    }
    foreach name $groups {
        set times 0
        foreach row $rows {
            if {$name in [lindex $row 1]} {incr times}
        }
        if {$times != 1} {error "group $name is placed in $times rows"}
    }

    set built [dict create]
    foreach name $groups {
        set first [lsearch -inline -not $entries($name) dummy]
        if {$first eq ""} {error "group $name is empty"}
        switch [kind [dict get [instance $first] model]] {
            nmos - pmos {set group [build_mos $name $count]}
            resistor {set group [build_resistors $name]}
            capacitor {set group [build_capacitors $name]}
        }
        dict set built $name $group
    }
    foreach name $rings {
        set group [dict get $built $name]
        dict set built $name terminals [concat [dict get $group terminals] [draw_ring $group]]
    }
    return $built
}

# top level

proc layout::assign_tracks {intervals} {
    variable track_gap
    set ends {}
    set result {}
    foreach item [lsort -integer -index 1 $intervals] {
        lassign $item net x0 x1
        set track -1
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {[lindex $ends $index] + $track_gap <= $x0} {
                set track $index
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $x1
        } else {
            lset ends $track $x1
        }
        lappend result [list $net $track]
    }
    return $result
}

proc layout::plan_rows {built} {
    variable rows
    variable group_gap
    set plan {}
    set widest 0
    foreach row $rows {
        lassign $row direction names
        set x 0
        set height 0
        set members {}
        foreach name $names {
            set group [dict get $built $name]
            lappend members [list $name $x]
            set height [expr {max($height, [dict get $group height])}]
            set x [expr {$x + [dict get $group width] + $group_gap}]
        }
        set width [expr {$x - $group_gap}]
        set widest [expr {max($widest, $width)}]
        lappend plan [dict create direction $direction members $members height $height width $width]
    }

    # rows end flush on the right, where the A and B halves repeat group for group
    set shifted {}
    foreach row $plan {
        set shift [expr {$widest - [dict get $row width]}]
        set members {}
        set terminals {}
        foreach member [dict get $row members] {
            lassign $member name x
            lappend members [list $name [expr {$x + $shift}]]
            foreach terminal [dict get $built $name terminals] {
                lassign $terminal net tx
                lappend terminals [list $net [expr {$x + $shift + $tx}]]
            }
        }
        dict set row members $members
        dict set row terminals $terminals
        lappend shifted $row
    }
    return [list $shifted $widest]
}

proc layout::plan_spines {plan widest} {
    variable supplies
    variable spine_pitch
    variable supply_width
    variable edge_gap
    set channels_of [dict create]
    set positions [dict create]
    set index 0
    foreach row $plan {
        foreach terminal [dict get $row terminals] {
            lassign $terminal net x
            if {$net in $supplies} continue
            if {![dict exists $channels_of $net] || $index ni [dict get $channels_of $net]} {
                dict lappend channels_of $net $index
            }
            dict lappend positions $net $x
        }
        incr index
    }
    set west {}
    set east {}
    dict for {net list} $channels_of {
        if {[llength $list] < 2} continue
        set xs [dict get $positions $net]
        if {[tcl::mathop::+ {*}$xs] < [llength $xs] * $widest / 2.0} {
            lappend west $net
        } else {
            lappend east $net
        }
    }

    set spine [dict create]
    set x 0
    foreach net $supplies {
        set x [expr {$x + $supply_width / 2}]
        dict set spine $net left $x
        set x [expr {$x + $supply_width / 2 + $spine_pitch}]
    }
    foreach net [lsort $west] {
        dict set spine $net left $x
        incr x $spine_pitch
    }
    set origin [expr {$x + $edge_gap}]
    set x [expr {$origin + $widest + $edge_gap}]
    foreach net [lsort $east] {
        dict set spine $net right $x
        incr x $spine_pitch
    }
    foreach net [lreverse $supplies] {
        set x [expr {$x + $supply_width / 2}]
        dict set spine $net right $x
        set x [expr {$x + $supply_width / 2 + $spine_pitch}]
    }
    return [list $spine $origin [expr {$x - $spine_pitch}]]
}

proc layout::plan_channels {plan spine origin total} {
    variable supplies
    variable ports
    variable left
    variable right
    foreach net $ports {
        if {$net ni [concat $supplies $left $right]} {error "port $net is on no side"}
    }
    set reached [dict create]
    set planned {}
    set index 0
    foreach row $plan {
        set spans [dict create]
        foreach terminal [dict get $row terminals] {
            lassign $terminal net x
            if {$net in $supplies} continue
            set x [expr {$x + $origin}]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] x0 x1
                dict set spans $net [list [expr {min($x0, $x - 38)}] [expr {max($x1, $x + 38)}]]
            } else {
                dict set spans $net [list [expr {$x - 38}] [expr {$x + 38}]]
            }
        }
        set intervals {}
        dict for {net span} $spans {
            lassign $span x0 x1
            if {[dict exists $spine $net left]} {set x0 [expr {[dict get $spine $net left] - 38}]}
            if {[dict exists $spine $net right]} {set x1 [expr {[dict get $spine $net right] + 38}]}
            if {![dict exists $reached $net]} {
                if {$net in $left} {
                    set x0 0
                    dict set reached $net $index
                } elseif {$net in $right} {
                    set x1 $total
                    dict set reached $net $index
                }
            }
            lappend intervals [list $net $x0 $x1]
        }
        set tracks [assign_tracks $intervals]
        set used [llength [lsort -unique [lmap item $tracks {lindex $item 1}]]]
        set slots [expr {max($used + 2, 3)}]
        lassign $supplies high low
        set assigned [dict create $low 0 $high [expr {$slots - 1}]]
        foreach item $tracks {
            lassign $item net track
            dict set assigned $net [expr {$track + 1}]
        }
        dict set row slots $slots
        dict set row assigned $assigned
        dict set row intervals $intervals
        lappend planned $row
        incr index
    }
    foreach net [concat $left $right] {
        if {![dict exists $reached $net]} {error "port $net has no pin in the cell"}
    }
    return [list $planned $reached]
}

# From the bottom up: a down row has its channel below it, an up row above it,
# and the axis between the last up row and the first down row has no channel.
proc layout::stack_rows {plan} {
    variable axis_gap
    variable track_pitch
    variable channel_margin
    set y 0
    set previous {}
    set stacked {}
    foreach row [lreverse $plan] {
        set direction [dict get $row direction]
        set channel [expr {2 * $channel_margin + ([dict get $row slots] - 1) * $track_pitch}]
        if {$previous eq "down" && $direction eq "up"} {incr y $axis_gap}
        if {$direction eq "down"} {
            dict set row channel [list $y [expr {$y + $channel}]]
            incr y $channel
            dict set row base $y
            incr y [dict get $row height]
        } else {
            dict set row base $y
            incr y [dict get $row height]
            dict set row channel [list $y [expr {$y + $channel}]]
            incr y $channel
        }
        set previous $direction
        lappend stacked $row
    }
    return [list [lreverse $stacked] $y]
}

proc layout::draw_row {row built spine origin} {
    variable supplies
    variable track_pitch
    variable track_width
    variable channel_margin
    variable supply_width
    variable rail_width
    variable rail_via_pitch
    set direction [dict get $row direction]
    lassign [dict get $row channel] c0 c1
    set base [dict get $row base]
    set top [expr {$base + [dict get $row height]}]
    set ys [dict create]
    dict for {net track} [dict get $row assigned] {
        if {$direction eq "up"} {
            dict set ys $net [expr {$c0 + $channel_margin + $track * $track_pitch}]
        } else {
            dict set ys $net [expr {$c1 - $channel_margin - $track * $track_pitch}]
        }
    }

    # groups and their stubs
    set landed [dict create]
    foreach member [dict get $row members] {
        lassign $member name x
        set group [dict get $built $name]
        set gx [expr {$x + $origin}]
        set height [dict get $group height]
        if {$direction eq "up"} {
            getcell [dict get $group cell] child 0 0 parent $gx $base
            set from [expr {$base + $height - 10}]
        } else {
            getcell [dict get $group cell] v child 0 0 parent $gx $top
            set from [expr {$top - $height + 10}]
        }
        foreach terminal [dict get $group terminals] {
            lassign $terminal net tx
            set tx [expr {$gx + $tx}]
            set ty [dict get $ys $net]
            stub $tx $from $ty
            via2 $tx $ty
            dict lappend landed $net $tx
        }
    }

    # tracks
    set half [expr {$track_width / 2}]
    foreach item [dict get $row intervals] {
        lassign $item net x0 x1
        set ty [dict get $ys $net]
        rect m3 $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
    }

    # supply tracks and their rails
    foreach net $supplies {
        set ty [dict get $ys $net]
        set x0 [expr {[dict get $spine $net left] - $supply_width / 2}]
        set x1 [expr {[dict get $spine $net right] + $supply_width / 2}]
        rect m3 $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
        rect m4 $x0 [expr {$ty - $rail_width / 2}] $x1 [expr {$ty + $rail_width / 2}]
        set taken {}
        if {[dict exists $landed $net]} {set taken [dict get $landed $net]}
        for {set x [expr {$x0 + 120}]} {$x <= $x1 - 120} {incr x $rail_via_pitch} {
            set free 1
            foreach t $taken {
                if {abs($t - $x) < 110} {set free 0}
            }
            if {$free} {via3 $x $ty}
        }
    }
    return $ys
}

proc layout::draw_spines {spine track_y} {
    variable supplies
    variable supply_width
    dict for {net sides} $spine {
        set ys {}
        foreach list $track_y {
            if {[dict exists $list $net]} {lappend ys [dict get $list $net]}
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 38}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 38}]
        dict for {side x} $sides {
            if {$net in $supplies} {
                rect m2 [expr {$x - $supply_width / 2}] $y0 [expr {$x + $supply_width / 2}] $y1
                foreach ty $ys {
                    via2 [expr {$x - 50}] $ty
                    via2 [expr {$x + 50}] $ty
                }
            } else {
                stub $x $y0 $y1
                foreach ty $ys {via2 $x $ty}
            }
        }
    }
}

proc layout::draw_pins {spine track_y reached total} {
    variable ports
    variable supplies
    variable right
    variable supply_width
    variable rail_width
    variable track_width
    set index 0
    foreach net $ports {
        incr index
        if {$net in $supplies} {
            set ty [dict get [lindex $track_y 0] $net]
            set x0 [expr {[dict get $spine $net left] - $supply_width / 2}]
            pin $net metal4 $x0 [expr {$ty - $rail_width / 2}] [expr {$x0 + 200}] \
                [expr {$ty + $rail_width / 2}] $index
        } else {
            set ty [dict get [lindex $track_y [dict get $reached $net]] $net]
            set x0 [expr {$net in $right ? $total - 100 : 0}]
            pin $net metal3 $x0 [expr {$ty - $track_width / 2}] [expr {$x0 + 100}] \
                [expr {$ty + $track_width / 2}] $index
        }
    }
}

proc layout::draw {} {
    variable cell
    set built [build_groups]
    open_cell $cell
    lassign [plan_rows $built] plan widest
    lassign [plan_spines $plan $widest] spine origin total
    lassign [plan_channels $plan $spine $origin $total] plan reached
    lassign [stack_rows $plan] plan height
    set track_y {}
    foreach row $plan {
        lappend track_y [draw_row $row $built $spine $origin]
    }
    draw_spines $spine $track_y
    draw_pins $spine $track_y $reached $total
    return [list $total $height]
}

# Magic ends a batch run with status 0 after an error, so errors are caught,
# printed and turned into exit status 1, with no GDS left behind.
proc layout::run {name netlist_path gds body} {
    variable cell
    variable supplies
    set cell $name
    if {[catch {
        file delete -force $gds
        units internal
        snap internal
        open_cell $name
        read_netlist $netlist_path $name
        uplevel #0 $body
        if {$supplies eq ""} {error "the supplies are not named"}
        lassign [draw] width height
        file mkdir [file dirname $gds]
        gds write $gds
        puts [format "%s: %.3f x %.3f um" $name [expr {$width / 200.0}] [expr {$height / 200.0}]]
    } message]} {
        puts stderr "$name: $message"
        file delete -force [scratch_folder]
        exit 1
    }
    file delete -force [scratch_folder]
    quit -noprompt
}
