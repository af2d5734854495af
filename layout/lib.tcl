# Coordinates here are Magic internal units of 5 nm, kept as integers.  Sizes
# read from a netlist stay in um until a generator takes them.

namespace eval layout {
    variable stub 56
    variable track_pitch 140
    variable signal_pitch 240
    variable rail_pitch 200
    variable stub_clearance 84
    variable bar_clearance 70
    variable signal_weight 4
    variable track_width 66
    variable track_gap 120
    variable channel_margin 140
    variable spine_pitch 120
    variable supply_width 600
    variable rail_width 120
    variable rail_via_pitch 600
    variable well_margin 40
    variable ring_width 66
    variable ring_margin 70
    variable isolation 330
    variable isolation_overlap 80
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
    variable signals {}
    variable scratch {}
    variable generated {}
    variable pieces_drawn {}
    variable net_points {}
    variable wells {}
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
# bar below and drains on one above, each through a via1.  Metal1 covers only
# the end of each source and drain contact next to its bar, the share of its
# length that -coverage gives, so that source and drain metal never run side by
# side.  The bare li adds resistance, so a device whose source resistance
# matters keeps the default of half.

proc layout::mos_cell {model w l nf coverage} {
    return [generate $model w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 \
                viasrc -$coverage viadrn +$coverage viagate 0]
}

# Gate contacts go below, on the source side.  For short gates the generator
# alternates them between top and bottom whatever topc and botc say, and then
# each side's gate bar gets a via, so that the gate leaves on the side its net
# goes.  The source and drain bars keep clear of the gate bars.
proc layout::mos_plan {name} {
    variable bar_clearance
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
    set gate_ys [lmap bar $bars {expr {([lindex $bar 1] + [lindex $bar 3]) / 2}}]

    # bars
    lassign [bounds $boxes] - low - high
    set source_top [expr {$low - 28}]
    set drain_bottom [expr {$high + 28}]
    foreach bar $bars {
        lassign $bar - y0 - y1
        if {$y0 + $y1 > 0} {
            set drain_bottom [expr {max($drain_bottom, $y1 + $bar_clearance)}]
        } else {
            set source_top [expr {min($source_top, $y0 - $bar_clearance)}]
        }
    }
    set source_bar [list [expr {$source_top - 60}] $source_top]
    set drain_bar [list $drain_bottom [expr {$drain_bottom + 60}]]

    lassign [extent $found] x0 y0 x1 y1
    lassign [bounds [concat $bars [list [list $x0 $y0 $x1 $y1]]]] - y0 - y1
    return [dict create columns $columns boxes $boxes gate $gate bars $bars \
                gate_ys $gate_ys source_bar $source_bar drain_bar $drain_bar \
                footprint [list [expr {$gate - 36}] \
                               [expr {min($y0, [lindex $source_bar 0], [lindex $gate_ys end] - 36)}] \
                               [expr {max($x1, [lindex $boxes end 2])}] \
                               [expr {max($y1, [lindex $drain_bar 1], [lindex $gate_ys 0] + 36)}]]]
}

# An upside-down piece mirrors every y about its origin.
proc layout::mos_draw {name plan ox oy {flip 0}} {
    set sign [expr {$flip ? -1 : 1}]
    if {$flip} {
        getcell $name v child 0 0 parent $ox $oy
    } else {
        getcell $name child 0 0 parent $ox $oy
    }
    dict with plan {}

    # gate
    set gx [expr {$ox + $gate}]
    foreach bar $bars {
        lassign $bar x0 y0 x1 y1
        rect li [expr {$ox + $x0}] [expr {$oy + $sign * $y0}] [expr {$ox + $x1}] [expr {$oy + $sign * $y1}]
    }
    if {[llength $bars] == 2} {
        rect li [expr {$gx - 17}] [expr {$oy + $sign * [lindex $bars 1 1]}] \
            [expr {$gx + 17}] [expr {$oy + $sign * [lindex $bars 0 3]}]
    }
    set sides [expr {[llength $gate_ys] == 1 ? {any} : $flip ? {bottom top} : {top bottom}}]
    set gates {}
    foreach gate_y $gate_ys side $sides {
        set gy [expr {$oy + $sign * $gate_y}]
        mcon $gx $gy
        rect m1 [expr {$gx - 36}] [expr {$gy - 29}] [expr {$gx + 36}] [expr {$gy + 29}]
        via1 $gx $gy
        lappend gates [list $gx $gy $side]
    }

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
            rect m1 [expr {$ox + $x0}] [expr {$oy + $sign * $s0}] [expr {$ox + $x1}] [expr {$oy + $sign * $y0}]
        } else {
            lappend drains $box
            rect m1 [expr {$ox + $x0}] [expr {$oy + $sign * $y1}] [expr {$ox + $x1}] [expr {$oy + $sign * $d1}]
        }
    }
    set sx [expr {$ox + [lindex $columns 0 0]}]
    set dx [expr {$ox + [lindex $columns 1 0]}]
    lassign [bounds $sources] x0 - x1 -
    rect m1 [expr {min($ox + $x0, $sx - 36)}] [expr {$oy + $sign * $s0}] [expr {$ox + $x1}] [expr {$oy + $sign * $s1}]
    lassign [bounds $drains] x0 - x1 -
    set drain_x0 [expr {min($ox + $x0, $dx - 36)}]
    set drain_x1 [expr {max($ox + $x1, $dx + 36)}]
    rect m1 $drain_x0 [expr {$oy + $sign * $d0}] $drain_x1 [expr {$oy + $sign * $d1}]
    set sy [expr {$oy + $sign * ($s0 + $s1) / 2}]
    set dy [expr {$oy + $sign * ($d0 + $d1) / 2}]
    via1 $sx $sy
    via1 $dx $dy

    return [list G $gates S [list [list $sx $sy any]] D [list [list $dx $dy any]] \
                drain_bar [list $drain_x0 [expr {$oy + $sign * $d0}] $drain_x1 [expr {$oy + $sign * $d1}]]]
}

# Poly resistors: one instance is a chain of equal straight segments in series,
# joined by metal1 at alternate ends.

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
    set given [dict create -segment 5 -lines 1 -coverage 50 -flip {} -mirror 0 -isolated 0]
    foreach word $args {
        if {$word in {-mirror -isolated}} {
            dict set given $word 1
        } elseif {[info exists key]} {
            dict set given $key $word
            unset key
        } elseif {$word in {-segment -lines -coverage -flip}} {
            set key $word
        } else {
            error "group $name has no option $word"
        }
    }
    if {[info exists key]} {error "group $name: $key needs a value"}
    set lines [dict get $given -lines]
    if {![string is integer -strict $lines] || $lines < 1} {
        error "group $name: -lines takes a whole number from 1, not $lines"
    }
    set coverage [dict get $given -coverage]
    if {![string is integer -strict $coverage] || $coverage < 1 || $coverage > 100} {
        error "group $name: -coverage takes a percentage from 1 to 100, not $coverage"
    }
    foreach entry [dict get $given -flip] {
        if {$entry ni $list} {error "group $name flips $entry, which it does not hold"}
    }
    lappend groups $name
    set entries($name) $list
    set options($name) $given
}

proc layout::guard_ring {name} {
    variable rings
    variable groups
    if {$name ni $groups} {error "guard ring around unknown group $name"}
    lappend rings $name
}

# A row sends its nets to the channel on its face, up or down, and those named
# by -back to the channel behind it.
proc layout::row {direction names args} {
    variable rows
    if {$direction ni {up down}} {error "row direction $direction is neither up nor down"}
    set given [dict merge {-back {}} $args]
    foreach key [dict keys $given] {
        if {$key ne "-back"} {error "a row has no option $key"}
    }
    lappend rows [list $direction $names [dict get $given -back]]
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

proc layout::signals {names} {
    variable signals
    set signals $names
}

# groups

# A group takes fewer lines than it asks for where an instance has too few
# fingers to fill them.
proc layout::group_lines {name} {
    variable entries
    variable options
    set lines [dict get $options($name) -lines]
    set times [dict create]
    foreach entry $entries($name) {
        if {$entry ne "dummy"} {dict incr times $entry}
    }
    dict for {entry count} $times {
        if {[kind [dict get [instance $entry] model]] ni {nmos pmos}} continue
        set lines [expr {max(1, min($lines, int([size $entry nf]) / $count))}]
    }
    return $lines
}

proc layout::piece_counts {} {
    variable groups
    variable entries
    set count [dict create]
    foreach name $groups {
        set lines [group_lines $name]
        foreach entry $entries($name) {
            if {$entry ne "dummy"} {dict incr count $entry $lines}
        }
    }
    return $count
}

proc layout::mos_pieces {name count} {
    variable entries
    variable options
    variable pieces_drawn
    set lines {}
    for {set line 0} {$line < [group_lines $name]} {incr line} {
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
                                nf $fingers nets [list D $drain G $gate S $source] bulk $bulk \
                                flip [expr {$entry in [dict get $options($name) -flip]}]]
        }
        lappend lines $pieces
    }

    set bulk {}
    foreach piece [concat {*}$lines] {
        if {$piece eq "dummy"} continue
        if {$bulk eq ""} {set bulk [dict get $piece bulk]}
        if {[dict get $piece bulk] ne $bulk} {
            error "group $name mixes bulk nets $bulk and [dict get $piece bulk]"
        }
    }
    if {$bulk eq ""} {error "group $name holds only dummies"}

    # a dummy copies its nearest real neighbour in one finger, all on the bulk
    set filled_lines {}
    foreach pieces $lines {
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
        lappend filled_lines $filled
    }
    return [list $filled_lines $bulk]
}

# A stub runs straight across its group from the terminal, so two terminals of
# different nets must not share a column.
proc layout::check_columns {name terminals} {
    variable stub_clearance
    foreach first $terminals {
        lassign $first net x
        foreach second $terminals {
            lassign $second other y
            if {$other ne $net && abs($x - $y) < $stub_clearance} {
                error "group $name puts $net and $other on one column"
            }
        }
    }
}

# Lines stack upwards with their pieces in aligned columns, so that equal lines
# put each net on the same columns.
proc layout::build_mos {name count} {
    variable cell
    variable options
    variable well_margin
    variable ring_width
    variable ring_margin
    variable device_gap
    variable isolation
    lassign [mos_pieces $name $count] lines bulk
    set kinds [lsort -unique [lmap piece [concat {*}$lines] {kind [dict get $piece model]}]]
    if {[llength $kinds] != 1} {error "group $name mixes nmos and pmos"}
    set isolated [dict get $options($name) -isolated]
    if {$isolated && $kinds ne "nmos"} {error "group $name: only NMOS groups are isolated"}
    set frame [expr {$isolated ? $isolation : 0}]

    set plans {}
    foreach pieces $lines {
        set line {}
        foreach piece $pieces {
            set device [mos_cell [dict get $piece model] [dict get $piece w] [dict get $piece l] \
                            [dict get $piece nf] [dict get $options($name) -coverage]]
            lappend line [list $device [mos_plan $device]]
        }
        lappend plans $line
    }

    # columns
    set inner [expr {$frame + $well_margin + $ring_width + $ring_margin}]
    set lefts {}
    set x $inner
    for {set column 0} {$column < [llength [lindex $plans 0]]} {incr column} {
        set widest 0
        foreach line $plans {
            lassign [dict get [lindex $line $column 1] footprint] x0 - x1 -
            set widest [expr {max($widest, $x1 - $x0)}]
        }
        lappend lefts $x
        set x [expr {$x + $widest + $device_gap}]
    }
    set width [expr {$x - $device_gap + $inner}]

    # lines, every second one upside down so that two lines share a drain bar
    set places {}
    set y $inner
    set index 0
    foreach line $plans {
        set flip [expr {$index % 2}]
        set tallest 0
        set row {}
        foreach item $line left $lefts piece [lindex $lines $index] {
            lassign [dict get [lindex $item 1] footprint] x0 y0 x1 y1
            set turn [expr {$flip != [dict get $piece flip]}]
            lappend row [list [expr {$left - $x0}] [expr {$turn ? $y + $y1 : $y - $y0}] $turn]
            set tallest [expr {max($tallest, $y1 - $y0)}]
        }
        lappend places $row
        set y [expr {$y + $tallest + $device_gap}]
        incr index
    }
    set height [expr {$y - $device_gap + $inner}]

    open_cell ${cell}_$name
    set terminals {}
    set bars {}
    foreach line $plans row $places pieces $lines {
        set drawn {}
        foreach item $line place $row piece $pieces {
            set ends [mos_draw {*}$item {*}$place]
            foreach terminal {G S D} {
                foreach end [dict get $ends $terminal] {
                    lappend terminals [list [dict get $piece nets $terminal] {*}$end]
                }
            }
            lappend drawn [dict get $ends drain_bar]
        }
        lappend bars $drawn
    }

    # shared drain bars, where an upright piece meets an upside-down one above it
    for {set index 1} {$index < [llength $bars]} {incr index} {
        set lower [expr {$index - 1}]
        foreach below [lindex $bars $lower] above [lindex $bars $index] \
            low [lindex $places $lower] high [lindex $places $index] {
            if {[lindex $low 2] || ![lindex $high 2]} continue
            lassign $below ax0 - ax1 ay1
            lassign $above bx0 - bx1 by1
            rect m1 [expr {max($ax0, $bx0)}] $ay1 [expr {min($ax1, $bx1)}] $by1
        }
    }
    check_columns $name $terminals
    if {$kinds eq "pmos"} {rect nwell 0 0 $width $height}
    return [dict create cell ${cell}_$name width $width height $height terminals $terminals \
                ring [expr {$kinds eq "pmos" ? "n" : "p"}] net $bulk \
                inset [expr {$frame + $well_margin}] isolated $isolated]
}

proc layout::mos_only {name} {
    variable options
    set given $options($name)
    if {[dict get $given -lines] != 1 || [dict get $given -coverage] != 50
        || [dict get $given -flip] ne "" || [dict get $given -isolated]} {
        error "group $name: -lines, -coverage, -flip and -isolated are for MOS groups"
    }
}

proc layout::build_resistors {name} {
    variable cell
    variable entries
    variable options
    variable well_margin
    variable ring_width
    variable resistor_margin
    variable device_gap
    mos_only $name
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
            lappend terminals [list $net $tx $ty any]
        }
    }
    check_columns $name $terminals
    return [dict create cell ${cell}_$name width $width height $height terminals $terminals \
                ring p net $bulk inset $well_margin isolated 0]
}

# The plates fill the space below the exits, so a capacitor leaves only upwards.
proc layout::build_capacitors {name} {
    variable cell
    variable entries
    variable options
    variable well_margin
    variable ring_width
    variable ring_margin
    variable capacitor_gap
    mos_only $name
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
            lappend terminals [list $net $tx $ty top]
        }
    }
    return [dict create cell ${cell}_$name width $width height $height terminals $terminals \
                ring {} net {} inset $well_margin isolated 0]
}

# A tap ring of diffusion, licon, li, mcon and metal1 just inside the group's
# well margin, or inside its isolation frame, with a via1 at each corner for ties
# upwards or downwards.
proc layout::draw_ring {group} {
    dict with group {}
    if {$ring eq ""} {error "group $cell takes no guard ring"}
    open_cell $cell
    return [tap_ring $ring $net $inset $inset [expr {$width - $inset}] [expr {$height - $inset}]]
}

proc layout::tap_ring {ring net x0 y0 x1 y1} {
    variable ring_width
    set diffusion [expr {$ring eq "p" ? "psd" : "nsd"}]
    set contact [expr {$ring eq "p" ? "psc" : "nsc"}]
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
    foreach side {top bottom} y [list [expr {$y1 - $ring_width / 2}] [expr {$y0 + $ring_width / 2}]] {
        foreach x [list [expr {$x0 + 36}] [expr {$x1 - 36}]] {
            via1 $x $y
            lappend ties [list $net $x $y $side]
        }
    }
    return $ties
}

# An isolated NMOS group sits in its own p-well on deep n-well, so that its bulk
# can be a signal.  The n-well ring overlaps the deep n-well's edge by 0.4 um
# outside and 1.03 um inside (nwell.5a), and its tap ring ties it to the high supply.
proc layout::draw_isolation {group} {
    variable supplies
    variable well_margin
    variable isolation
    variable isolation_overlap
    variable ring_width
    variable wells
    dict with group {}
    open_cell $cell
    set across [expr {$width - 2 * $isolation}]
    set up [expr {$height - 2 * $isolation}]
    lappend wells [list $net [lindex $supplies 0] [expr {$across * $up}] [expr {2 * ($across + $up)}]]
    set x0 $well_margin
    set y0 $well_margin
    set x1 [expr {$width - $well_margin}]
    set y1 [expr {$height - $well_margin}]
    foreach side [list \
        [list $x0 $y0 $x1 $isolation] \
        [list $x0 [expr {$height - $isolation}] $x1 $y1] \
        [list $x0 $y0 $isolation $y1] \
        [list [expr {$width - $isolation}] $y0 $x1 $y1]] {
        rect nwell {*}$side
    }
    rect dnwell [expr {$x0 + $isolation_overlap}] [expr {$y0 + $isolation_overlap}] \
        [expr {$x1 - $isolation_overlap}] [expr {$y1 - $isolation_overlap}]
    set tap [expr {$well_margin + ($isolation - $well_margin - $ring_width) / 2}]
    return [tap_ring n [lindex $supplies 0] $tap $tap [expr {$width - $tap}] [expr {$height - $tap}]]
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
    foreach name $groups {
        set group [dict get $built $name]
        if {![dict get $group isolated]} continue
        if {$name ni $rings} {error "isolated group $name needs a guard ring to tie its p-well"}
        dict set built $name terminals [concat [dict get $group terminals] [draw_isolation $group]]
    }
    return $built
}

# top level

proc layout::plan_rows {built} {
    variable rows
    variable group_gap
    set plan {}
    set widest 0
    foreach row $rows {
        lassign $row direction names back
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
        lappend plan [dict create direction $direction back $back members $members \
                          height $height width $width]
    }

    # rows end flush on the right, where the A and B halves repeat group for group
    set shifted {}
    foreach row $plan {
        set shift [expr {$widest - [dict get $row width]}]
        dict set row members [lmap member [dict get $row members] {
            lassign $member name x
            list $name [expr {$x + $shift}]
        }]
        lappend shifted $row
    }
    return [list $shifted $widest]
}

# Row i lies between channel i above it and channel i + 1 below it.  A down row
# is drawn upside down, so an exit to the face leaves a group through the top
# edge of its cell and an exit to the back through the bottom edge.  Terminals
# of one net on one column share the stub from the one farthest from the edge.
proc layout::plan_exits {plan built} {
    variable options
    set index 0
    set planned {}
    foreach row $plan {
        set up [expr {[dict get $row direction] eq "up"}]
        set back [dict get $row back]
        set exits {}
        foreach member [dict get $row members] {
            lassign $member name x
            set group [dict get $built $name]
            set wanted {}
            set found {}
            set farthest [dict create]
            foreach terminal [dict get $group terminals] {
                lassign $terminal net tx ty side
                if {$net ni $wanted} {lappend wanted $net}
                set behind [expr {$net in $back}]
                if {$side ni [list any [expr {$behind ? "bottom" : "top"}]]} continue
                if {[dict get $options($name) -mirror]} {set tx [expr {[dict get $group width] - $tx}]}
                set channel [expr {$up != $behind ? $index : $index + 1}]
                set key [list $net [expr {$x + $tx}] $channel]
                if {![dict exists $farthest $key] || ($behind ? $ty > [dict get $farthest $key]
                                                      : $ty < [dict get $farthest $key])} {
                    dict set farthest $key $ty
                }
                if {$net ni $found} {lappend found $net}
            }
            dict for {key ty} $farthest {
                lassign $key net tx channel
                lappend exits [dict create net $net x $tx y $ty group $name channel $channel]
            }
            foreach net $wanted {
                if {$net ni $found} {error "group $name has no exit for $net on that side of its row"}
            }
        }
        dict set row exits $exits
        lappend planned $row
        incr index
    }
    return $planned
}

# Spines of nets whose channels do not overlap share a column, the first
# column next to the rows.
proc layout::pack_spines {nets reach} {
    set order [lsort -command [list apply {{reach a b} {
        set first [expr {[lindex [dict get $reach $a] 0] - [lindex [dict get $reach $b] 0]}]
        if {$first != 0} {return $first}
        return [string compare $a $b]
    }} $reach] $nets]
    set columns {}
    foreach net $order {
        lassign [dict get $reach $net] first last
        set column 0
        while {$column < [llength $columns] && [lindex $columns $column 0] >= $first} {incr column}
        if {$column == [llength $columns]} {lappend columns [list 0 {}]}
        lset columns $column [list $last [concat [lindex $columns $column 1] [list $net]]]
    }
    return [lmap column $columns {lindex $column 1}]
}

proc layout::plan_spines {plan widest} {
    variable supplies
    variable signals
    variable signal_weight
    variable spine_pitch
    variable supply_width
    variable edge_gap
    set spans [dict create]
    foreach row $plan {
        foreach exit [dict get $row exits] {
            set net [dict get $exit net]
            if {$net in $supplies} continue
            set key [list $net [dict get $exit channel]]
            set x [dict get $exit x]
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] x0 x1
                dict set spans $key [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
            } else {
                dict set spans $key [list $x $x]
            }
        }
    }

    # A spine goes to the side that needs the shorter tracks to reach it, and
    # track lengths count several times over in a channel with signals.
    set loud {}
    dict for {key span} $spans {
        lassign $key net channel
        if {$net in $signals && $channel ni $loud} {lappend loud $channel}
    }
    set channels_of [dict create]
    set cost [dict create]
    dict for {key span} $spans {
        lassign $key net channel
        lassign $span x0 x1
        set weight [expr {$channel in $loud ? $signal_weight : 1}]
        dict lappend channels_of $net $channel
        dict incr cost $net [expr {$weight * ($x0 - ($widest - $x1))}]
    }
    set west {}
    set east {}
    set reach [dict create]
    dict for {net list} $channels_of {
        if {[llength $list] < 2} continue
        set list [lsort -integer $list]
        dict set reach $net [list [lindex $list 0] [lindex $list end]]
        if {[dict get $cost $net] < 0} {lappend west $net} else {lappend east $net}
    }
    set west [lreverse [pack_spines $west $reach]]
    set east [pack_spines $east $reach]

    set spine [dict create]
    set x 0
    foreach net $supplies {
        set x [expr {$x + $supply_width / 2}]
        dict set spine $net left $x
        set x [expr {$x + $supply_width / 2 + $spine_pitch}]
    }
    foreach column $west {
        foreach net $column {dict set spine $net left $x}
        incr x $spine_pitch
    }
    set origin [expr {$x + $edge_gap}]
    set x [expr {$origin + $widest + $edge_gap}]
    foreach column $east {
        foreach net $column {dict set spine $net right $x}
        incr x $spine_pitch
    }
    return [list $spine $origin $x]
}

# Where a stub from the row above and one from the row below share a column,
# the track of the upper one must lie higher, or the two would overlap.  Among
# the nets free to go next, the one whose stubs come most from above goes
# highest, and signal stubs count several times over.  A net then joins the
# track above it where the two neither overlap nor constrain each other.
proc layout::order_tracks {nets stubs spans} {
    variable stub_clearance
    variable track_gap
    variable signals
    variable signal_weight
    set score [dict create]
    set later [dict create]
    foreach net $nets {
        dict set score $net 0
        dict set later $net {}
    }
    foreach part {upper lower} sign {1 -1} {
        foreach stub [dict get $stubs $part] {
            set net [lindex $stub 0]
            if {$net ni $nets} continue
            dict incr score $net [expr {$sign * ($net in $signals ? $signal_weight : 1)}]
        }
    }
    foreach upper [dict get $stubs upper] {
        lassign $upper net x
        if {$net ni $nets} continue
        foreach lower [dict get $stubs lower] {
            lassign $lower other y
            if {$other eq $net || $other ni $nets || abs($x - $y) >= $stub_clearance} continue
            if {$other ni [dict get $later $net]} {dict lappend later $net $other}
        }
    }

    set waiting [lsort $nets]
    set order {}
    while {$waiting ne ""} {
        set best {}
        foreach net $waiting {
            set free 1
            foreach other $waiting {
                if {$net in [dict get $later $other]} {set free 0}
            }
            if {$free && ($best eq "" || [dict get $score $net] > [dict get $score $best])} {
                set best $net
            }
        }
        if {$best eq ""} {error "stubs of [join $waiting {, }] cross in one channel"}
        lappend order $best
        set waiting [lsearch -all -inline -not -exact $waiting $best]
    }

    set tracks {}
    foreach net $order {
        lassign [dict get $spans $net] x0 x1
        set joins [expr {[llength $tracks] > 0}]
        foreach other [lindex $tracks end] {
            lassign [dict get $spans $other] y0 y1
            if {!($x1 + $track_gap <= $y0 || $y1 + $track_gap <= $x0)
                || $net in [dict get $later $other] || $other in [dict get $later $net]} {
                set joins 0
            }
        }
        if {$joins} {
            lset tracks end [concat [lindex $tracks end] [list $net]]
        } else {
            lappend tracks [list $net]
        }
    }
    return $tracks
}

# A channel holds, from the top, the supply rails of the row above, the tracks
# and the supply rails of the row below, at offsets that count down from its
# top edge.  Signal tracks keep a wider pitch from their neighbours.
proc layout::plan_channel {stubs spine origin total ports_here} {
    variable supplies
    variable signals
    variable left
    variable right
    variable channel_margin
    variable track_pitch
    variable signal_pitch
    variable rail_pitch
    lassign $supplies high low

    set parts [dict create]
    set spans [dict create]
    foreach part {upper lower} {
        foreach stub [dict get $stubs $part] {
            lassign $stub net x
            if {![dict exists $parts $net] || $part ni [dict get $parts $net]} {
                dict lappend parts $net $part
            }
            if {$net in $supplies} continue
            set x [expr {$x + $origin}]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] x0 x1
                dict set spans $net [list [expr {min($x0, $x - 38)}] [expr {max($x1, $x + 38)}]]
            } else {
                dict set spans $net [list [expr {$x - 38}] [expr {$x + 38}]]
            }
        }
    }
    dict for {net span} $spans {
        lassign $span x0 x1
        if {[dict exists $spine $net left]} {set x0 [expr {[dict get $spine $net left] - 38}]}
        if {[dict exists $spine $net right]} {set x1 [expr {[dict get $spine $net right] + 38}]}
        if {$net in $ports_here && $net in $left} {set x0 0}
        if {$net in $ports_here && $net in $right} {set x1 $total}
        dict set spans $net [list $x0 $x1]
    }

    # slots from the top
    set slots {}
    foreach net [list $low $high] {
        if {[dict exists $parts $net] && "upper" in [dict get $parts $net]} {
            lappend slots [list rail upper $net]
        }
    }
    foreach track [order_tracks [lsort [dict keys $spans]] $stubs $spans] {
        lappend slots [list track $track]
    }
    foreach net [list $high $low] {
        if {[dict exists $parts $net] && "lower" in [dict get $parts $net]} {
            lappend slots [list rail lower $net]
        }
    }

    set offset $channel_margin
    set rails [dict create]
    set ys [dict create]
    set previous {}
    foreach slot $slots {
        if {$previous ne ""} {
            set loud 0
            foreach item [list $previous $slot] {
                if {[lindex $item 0] eq "track"} {
                    foreach net [lindex $item 1] {
                        if {$net in $signals} {set loud 1}
                    }
                }
            }
            if {$loud} {
                incr offset $signal_pitch
            } elseif {[lindex $previous 0] eq "rail" && [lindex $slot 0] eq "rail"} {
                incr offset $rail_pitch
            } else {
                incr offset $track_pitch
            }
        }
        if {[lindex $slot 0] eq "rail"} {
            dict set rails [lindex $slot 1] [lindex $slot 2] $offset
        } else {
            foreach net [lindex $slot 1] {dict set ys $net $offset}
        }
        set previous $slot
    }
    return [dict create rails $rails ys $ys spans $spans \
                height [expr {$offset + $channel_margin}]]
}

proc layout::plan_channels {plan spine origin total} {
    variable supplies
    variable ports
    variable left
    variable right
    foreach net $ports {
        if {$net ni [concat $supplies $left $right]} {error "port $net is on no side"}
    }
    set count [expr {[llength $plan] + 1}]
    set stubs [lrepeat $count {upper {} lower {}}]
    set index 0
    foreach row $plan {
        foreach exit [dict get $row exits] {
            set channel [dict get $exit channel]
            set part [expr {$channel == $index ? "lower" : "upper"}]
            set list [lindex $stubs $channel]
            dict lappend list $part [list [dict get $exit net] [dict get $exit x]]
            lset stubs $channel $list
        }
        incr index
    }

    # a port leaves the cell from the first channel that holds it
    set reached [dict create]
    set channels {}
    for {set channel 0} {$channel < $count} {incr channel} {
        set here [lindex $stubs $channel]
        set nets [lsort -unique [lmap stub [concat [dict get $here upper] [dict get $here lower]] {
            lindex $stub 0
        }]]
        if {$nets eq ""} {
            lappend channels {}
            continue
        }
        set ports_here {}
        foreach net [concat $left $right] {
            if {$net in $nets && ![dict exists $reached $net]} {
                dict set reached $net $channel
                lappend ports_here $net
            }
        }
        lappend channels [plan_channel $here $spine $origin $total $ports_here]
    }
    foreach net [concat $left $right] {
        if {![dict exists $reached $net]} {error "port $net has no pin in the cell"}
    }
    return [list $channels $reached]
}

# Where two rows meet with no channel between them, the axis gap parts them.
proc layout::stack {plan channels} {
    variable axis_gap
    set height 0
    foreach channel $channels row [concat $plan {{}}] {
        if {$channel ne ""} {
            incr height [dict get $channel height]
        } elseif {$height > 0 && $row ne ""} {
            incr height $axis_gap
        }
        if {$row ne ""} {incr height [dict get $row height]}
    }

    set y $height
    set rows {}
    set tops {}
    foreach channel $channels row [concat $plan {{}}] {
        if {$channel ne ""} {
            lappend tops $y
            incr y -[dict get $channel height]
        } else {
            lappend tops {}
            if {$y < $height && $row ne ""} {incr y -$axis_gap}
        }
        if {$row ne ""} {
            dict set row top $y
            incr y -[dict get $row height]
            dict set row base $y
            lappend rows $row
        }
    }
    return [list $rows $tops $height]
}

proc layout::track_y {channels tops channel net part} {
    variable supplies
    set planned [lindex $channels $channel]
    set top [lindex $tops $channel]
    if {$net in $supplies} {return [expr {$top - [dict get $planned rails $part $net]}]}
    return [expr {$top - [dict get $planned ys $net]}]
}

proc layout::draw_row {row index built channels tops origin} {
    variable options
    set up [expr {[dict get $row direction] eq "up"}]
    set base [dict get $row base]
    set tall [dict get $row height]
    set placed [dict create]
    foreach member [dict get $row members] {
        lassign $member name x
        set group [dict get $built $name]
        set gx [expr {$x + $origin}]
        set height [dict get $group height]
        set oy [expr {$up ? $base + $tall - $height : $base + $height}]
        set turn [lindex {{} v h 180} [expr {!$up + 2 * [dict get $options($name) -mirror]}]]
        if {[dict get $options($name) -mirror]} {incr gx [dict get $group width]}
        getcell [dict get $group cell] {*}$turn child 0 0 parent $gx $oy
        dict set placed $name $oy
    }

    set landed {}
    foreach exit [dict get $row exits] {
        set net [dict get $exit net]
        set channel [dict get $exit channel]
        set oy [dict get $placed [dict get $exit group]]
        set py [expr {$up ? $oy + [dict get $exit y] : $oy - [dict get $exit y]}]
        set part [expr {$channel == $index ? "lower" : "upper"}]
        set px [expr {[dict get $exit x] + $origin}]
        lappend landed [list $channel $part $net $px $py [track_y $channels $tops $channel $net $part]]
    }
    return $landed
}

# Two stubs of one net that land on a track too close for two via2 cuts share
# the cut of the first, joined to it on metal2.
proc layout::draw_stubs {landed} {
    variable stub_clearance
    set cuts {}
    foreach item $landed {
        lassign $item - - net px py ty
        stub $px $py $ty
        set near {}
        foreach cut $cuts {
            lassign $cut other x y
            if {$other eq $net && $y == $ty && abs($x - $px) < $stub_clearance} {set near $x}
        }
        if {$near eq ""} {
            via2 $px $ty
            lappend cuts [list $net $px $ty]
        } else {
            rect m2 [expr {min($near, $px) - 28}] [expr {$ty - 38}] [expr {max($near, $px) + 28}] [expr {$ty + 38}]
        }
    }
}

proc layout::draw_channels {channels tops spine landed total} {
    variable supplies
    variable net_points
    variable track_width
    variable supply_width
    variable rail_width
    variable rail_via_pitch
    set half [expr {$track_width / 2}]
    set channel -1
    foreach planned $channels top $tops {
        incr channel
        if {$planned eq ""} continue

        # tracks
        dict for {net span} [dict get $planned spans] {
            lassign $span x0 x1
            set ty [expr {$top - [dict get $planned ys $net]}]
            rect m3 $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
            if {![dict exists $net_points $net]} {dict set net_points $net [list [expr {($x0 + $x1) / 2}] $ty]}
        }

        # supply rails
        dict for {part list} [dict get $planned rails] {
            dict for {net offset} $list {
                set ty [expr {$top - $offset}]
                set x0 [expr {[dict get $spine $net left] - $supply_width / 2}]
                set x1 $total
                rect m3 $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
                rect m4 $x0 [expr {$ty - $rail_width / 2}] $x1 [expr {$ty + $rail_width / 2}]
                set taken {}
                foreach item $landed {
                    if {[lrange $item 0 2] eq [list $channel $part $net]} {lappend taken [lindex $item 3]}
                }
                for {set x [expr {$x0 + 120}]} {$x <= $x1 - 120} {incr x $rail_via_pitch} {
                    set free 1
                    foreach t $taken {
                        if {abs($t - $x) < 110} {set free 0}
                    }
                    if {$free} {via3 $x $ty}
                }
            }
        }
    }
}

proc layout::spine_ys {channels tops net} {
    variable supplies
    set ys {}
    foreach planned $channels top $tops {
        if {$planned eq ""} continue
        if {$net in $supplies} {
            dict for {part list} [dict get $planned rails] {
                if {[dict exists $list $net]} {lappend ys [expr {$top - [dict get $list $net]}]}
            }
        } elseif {[dict exists $planned ys $net]} {
            lappend ys [expr {$top - [dict get $planned ys $net]}]
        }
    }
    return $ys
}

proc layout::draw_spines {spine channels tops} {
    variable supplies
    variable supply_width
    dict for {net sides} $spine {
        set ys [spine_ys $channels $tops $net]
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

proc layout::draw_pins {spine channels tops reached total} {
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
            set ty [lindex [spine_ys $channels $tops $net] 0]
            set x0 [expr {[dict get $spine $net left] - $supply_width / 2}]
            pin $net metal4 $x0 [expr {$ty - $rail_width / 2}] [expr {$x0 + 200}] \
                [expr {$ty + $rail_width / 2}] $index
        } else {
            set channel [dict get $reached $net]
            set ty [expr {[lindex $tops $channel] - [dict get [lindex $channels $channel] ys $net]}]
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
    set plan [plan_exits $plan $built]
    lassign [plan_spines $plan $widest] spine origin total
    lassign [plan_channels $plan $spine $origin $total] channels reached
    lassign [stack $plan $channels] plan tops height
    set landed {}
    set index 0
    foreach row $plan {
        lappend landed {*}[draw_row $row $index $built $channels $tops $origin]
        incr index
    }
    draw_stubs $landed
    draw_channels $channels $tops $spine $landed $total
    draw_spines $spine $channels $tops
    draw_pins $spine $channels $tops $reached $total
    return [list $total $height]
}

# The extraction labels each inner net at one point of its metal3 track, so that
# its resistance network keeps the schematic's name. The GDS carries no such labels.
proc layout::write_net_points {path} {
    variable net_points
    variable ports
    set handle [open $path w]
    dict for {net point} $net_points {
        if {$net in $ports} continue
        lassign $point x y
        puts $handle [format "%s metal3 %.3f %.3f" $net [expr {$x / 200.0}] [expr {$y / 200.0}]]
    }
    close $handle
}

# Magic extracts no junction between an isolated p-well and its deep n-well, so
# the p-well's area and perimeter, bounded by the inner edge of its n-well ring,
# are written for the extraction to add it.
proc layout::write_wells {path} {
    variable wells
    set handle [open $path w]
    foreach well $wells {
        lassign $well net supply area perimeter
        puts $handle [format "%s %s %.4f %.3f" $net $supply [expr {$area / 40000.0}] [expr {$perimeter / 200.0}]]
    }
    close $handle
}

# Magic ends a batch run with status 0 after an error, so errors are caught,
# printed and turned into exit status 1, with no GDS left behind.
proc layout::run {name netlist_path gds body} {
    variable cell
    variable supplies
    set cell $name
    if {[catch {
        file delete -force $gds [file rootname $gds].nets [file rootname $gds].wells
        units internal
        snap internal
        open_cell $name
        read_netlist $netlist_path $name
        uplevel #0 $body
        if {$supplies eq ""} {error "the supplies are not named"}
        lassign [draw] width height
        file mkdir [file dirname $gds]
        gds write $gds
        write_net_points [file rootname $gds].nets
        write_wells [file rootname $gds].wells
        puts [format "%s: %.3f x %.3f um" $name [expr {$width / 200.0}] [expr {$height / 200.0}]]
    } message]} {
        puts stderr "$name: $message"
        file delete -force [scratch_folder]
        exit 1
    }
    file delete -force [scratch_folder]
    quit -noprompt
}
