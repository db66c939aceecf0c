# half-grid centres (averages of two edges) must round the same way every time,
# whatever the float error, or stacked contacts land one unit apart
proc um {value} {
    return [expr {int(floor($value * 200.0 + 0.5 + 1e-6))}]
}

proc box_um {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# horizontal or vertical wire of a given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        error "wire is neither horizontal nor vertical: $x1 $y1 $x2 $y2"
    }
}

# one via of the kit's minimum size, centred
proc via {level x y} {
    set size [dict get {0 0.17 1 0.26 2 0.28 3 0.32 4 1.18} $level]
    set h [expr {$size / 2.0}]
    box_um [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$level == 0} {
        sky130::mcon_draw
    } else {
        sky130::via${level}_draw
    }
}

# via1 on a diffusion strip, its metal1 enclosure taken along the strip
proc strip_via {x y} {
    box_um [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# vias from metal `from` up to metal `to` at one point, with landing pads
proc stack {from to x y} {
    for {set level [expr {$from + 1}]} {$level <= $to} {incr level} {
        via [expr {$level - 1}] $x $y
    }
    for {set level [expr {max($from, 1)}]} {$level <= $to} {incr level} {
        rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# place one kit generator cell centred at x y; the SPICE name becomes the instance name
# cells are named here because the generator's own hash of the parameters collides
# (an nfet of 4 x 4 um fingers came out with the name of one of 16 x 1 um)
proc make_cell {generator params} {
    global made_cells
    set key [list $generator $params]
    if {[info exists made_cells($key)]} {return $made_cells($key)}
    set parameters [magic::gencell_defaults $generator sky130 [dict create {*}$params]]
    set cell ${generator}_[array size made_cells]
    suspendall
    cellname create $cell
    pushstack $cell
    sky130::${generator}_draw $parameters
    property library sky130
    property gencell $generator
    property parameters $parameters
    popstack
    resumeall
    set made_cells($key) $cell
    return $cell
}

proc place {inst generator x y params} {
    global device topcell
    set cell [make_cell $generator $params]
    load $topcell
    box_um $x $y $x $y
    getcell $cell child 0 0
    identify $inst
    set parameters [dict merge [sky130::${generator}_defaults] $params]
    set device($inst) [dict merge $parameters [dict create x $x y $y generator $generator]]
    select clear
    return $cell
}

proc param {inst key} {
    global device
    return [dict get $device($inst) $key]
}

proc is_pmos {inst} {
    return [string match *pfet* [param $inst generator]]
}

# finger pitch of the mos generator, from its rules for short gates
proc pitch {inst} {
    set l [param $inst l]
    return [expr {ceil((max($l, 0.185) + 0.29) * 100.0 - 1e-6) / 100.0}]
}

# x of diffusion strip i (0 to nf); even strips are the source, odd the drain
proc strip {inst i} {
    set nf [param $inst nf]
    return [expr {[param $inst x] + ($i - $nf / 2.0) * [pitch $inst]}]
}

proc gate_offset {inst} {
    expr {[is_pmos $inst] ? 0.32 : 0.275}
}

# outer edge of the guard ring's metal, from the drawn device bounds
proc guard_edge {inst side} {
    set nf [param $inst nf]
    set w [param $inst w]
    set x [param $inst x]
    set y [param $inst y]
    set halfx [expr {($nf * [pitch $inst]) / 2.0 + 0.115 + 0.37 + 0.17}]
    set halfy [expr {$w / 2.0 + [gate_offset $inst] + 0.115 + 0.31 + 0.17}]
    switch $side {
        left   {return [expr {$x - $halfx}]}
        right  {return [expr {$x + $halfx}]}
        bottom {return [expr {$y - $halfy}]}
        top    {return [expr {$y + $halfy}]}
    }
}

# tie the gate contacts together; short gates alternate top and bottom contacts,
# so both bars are joined on metal1 just outside the last strip. Returns the joint.
proc gate_bars {inst} {
    set nf [param $inst nf]
    set w [param $inst w]
    set y [param $inst y]
    set offset [gate_offset $inst]
    set left [expr {[strip $inst 0] + 0.14}]
    set right [expr {[strip $inst $nf] + 0.49}]
    set top [expr {$y + $w / 2.0 + $offset}]
    set bottom [expr {$y - $w / 2.0 - $offset}]
    rect m1 $left [expr {$top - 0.115}] $right [expr {$top + 0.115}]
    if {[param $inst l] < 0.26} {
        rect m1 $left [expr {$bottom - 0.115}] $right [expr {$bottom + 0.115}]
    }
    if {[param $inst l] < 0.26 && $nf > 1} {
        rect m1 [expr {$right - 0.17}] [expr {$bottom - 0.115}] $right [expr {$top + 0.115}]
    }
    return [list [expr {$right - 0.085}] $top]
}

# metal2 strap over the source (even) or drain (odd) strips, low or high on the strips
# a single finger may take its drain on the left strip, so both straps leave outward
proc strap {inst parity level {swap 0}} {
    set nf [param $inst nf]
    if {$nf == 1 && $swap} {set parity [expr {1 - $parity}]}
    set w [param $inst w]
    set y [param $inst y]
    if {$nf == 1} {
        set yc $y
    } elseif {$level eq "low"} {
        set yc [expr {$y - $w / 2.0 + 0.18}]
    } else {
        set yc [expr {$y + $w / 2.0 - 0.18}]
    }
    set first ""
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [strip $inst $i]
        strip_via $x $yc
        if {$first eq ""} {set first $x}
        set last $x
    }
    rect m2 [expr {$first - 0.13}] [expr {$yc - 0.18}] [expr {$last + 0.13}] [expr {$yc + 0.18}]
    return [list $first $last $yc]
}

proc label_net {name layer x y} {
    box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

proc label_port {name layer x y} {
    label_net $name $layer $x $y
    port make
}

# devices of the schematic: name -> terminals, model and parameters
proc read_netlist {path} {
    global netlist
    set text [read [set handle [open $path]]]
    close $handle
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {![string match x* $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set params {}
        set terminals {}
        set model ""
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(\w+)=(.*)$} $field -> key value]} {
                dict set params $key $value
            } elseif {[string match sky130_* $field]} {
                set model $field
            } else {
                lappend terminals $field
            }
        }
        set netlist([lindex $fields 0]) [dict create terminals $terminals model $model params $params]
    }
}

proc terminal {inst index} {
    global netlist
    return [lindex [dict get $netlist($inst) terminals] $index]
}

# generator parameters of a schematic mos, its width split over its fingers
proc mos_params {inst} {
    global netlist
    set params [dict get $netlist($inst) params]
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    return [list w [expr {[dict get $params w] / double($nf)}] l [dict get $params l] nf $nf]
}

proc half_height {params pmos} {
    set offset [expr {$pmos ? 0.32 : 0.275}]
    return [expr {[dict get $params w] / 2.0 + $offset + 0.115 + 0.31 + 0.17}]
}

proc half_width {params} {
    set l [dict get $params l]
    set pitch [expr {ceil((max($l, 0.185) + 0.29) * 100.0 - 1e-6) / 100.0}]
    return [expr {[dict get $params nf] * $pitch / 2.0 + 0.115 + 0.37 + 0.17}]
}

proc pin {net x y layer} {
    global pins
    lappend pins($net) [list $x $y $layer]
}

# an nmos on the bottom rail under a pmos on the top rail, gates and drains joined
# where their nets agree; sources on vss and vdd go to the rails, every other
# terminal becomes a pin on the left (drains) or right (sources, gates)
proc pair {nname pname x bottom_rail top_rail {top_net vdd}} {
    global netlist
    set items {}
    if {$nname ne ""} {
        set np [mos_params $nname]
        set yn [expr {$bottom_rail + 0.2 + [half_height $np 0]}]
        place $nname sky130_fd_pr__nfet_01v8 $x $yn [concat $np viagb 100]
        lappend items $nname
    }
    if {$pname ne ""} {
        set pp [mos_params $pname]
        set yp [expr {$top_rail - 0.2 - [half_height $pp 1]}]
        place $pname sky130_fd_pr__pfet_01v8 $x $yp [concat $pp viagt 100]
        lappend items $pname
    }
    set left $x
    set right $x
    foreach inst $items {
        set left [expr {min($left, [guard_edge $inst left])}]
        set right [expr {max($right, [guard_edge $inst right])}]
    }
    if {$nname ne "" && $pname ne ""} {
        set mid [expr {([guard_edge $nname top] + [guard_edge $pname bottom]) / 2.0}]
        if {[guard_edge $pname bottom] - [guard_edge $nname top] < 1.4} {
            error "row too low for $nname and $pname"
        }
    }

    # gates
    set gates {}
    foreach inst $items {
        set g [gate_bars $inst]
        dict set gates $inst [list [lindex $g 0] [lindex $g 1] [terminal $inst 1]]
    }
    if {[llength $items] == 2 && [terminal $nname 1] eq [terminal $pname 1]} {
        set gn [dict get $gates $nname]
        set gp [dict get $gates $pname]
        set joint [expr {max([lindex $gn 0], [lindex $gp 0]) + 0.085}]
        rect m1 [lindex $gn 0] [expr {[lindex $gn 1] - 0.115}] $joint [expr {[lindex $gn 1] + 0.115}]
        rect m1 [lindex $gp 0] [expr {[lindex $gp 1] - 0.115}] $joint [expr {[lindex $gp 1] + 0.115}]
        rect m1 [expr {$joint - 0.17}] [expr {[lindex $gn 1] - 0.115}] $joint [expr {[lindex $gp 1] + 0.115}]
        rect m1 [expr {$joint - 0.17}] [expr {$mid - 0.2}] [expr {$right + 1.45}] [expr {$mid + 0.2}]
        pin [terminal $nname 1] [expr {$right + 1.2}] $mid m1
    } else {
        set offset 1.2
        foreach inst $items {
            set g [dict get $gates $inst]
            set gx [expr {$right + $offset}]
            rect m1 [lindex $g 0] [expr {[lindex $g 1] - 0.115}] [expr {$gx + 0.25}] [expr {[lindex $g 1] + 0.115}]
            pin [terminal $inst 1] $gx [lindex $g 1] m1
            set offset [expr {$offset + 1.0}]
        }
    }

    # drains on the left
    set drains {}
    foreach inst $items {
        set level [expr {[is_pmos $inst] ? "low" : "high"}]
        dict set drains $inst [strap $inst 1 $level 1]
    }
    if {[llength $items] == 2 && [terminal $nname 0] eq [terminal $pname 0]} {
        set dx [expr {$left - 0.6}]
        foreach inst $items {
            set d [dict get $drains $inst]
            rect m2 $dx [expr {[lindex $d 2] - 0.18}] [lindex $d 0] [expr {[lindex $d 2] + 0.18}]
        }
        wire m2 0.4 $dx [lindex [dict get $drains $nname] 2] $dx [lindex [dict get $drains $pname] 2]
        pin [terminal $nname 0] $dx $mid m2
    } else {
        set offset 0.6
        foreach inst $items {
            set d [dict get $drains $inst]
            set dx [expr {$left - $offset}]
            rect m2 [expr {$dx - 0.2}] [expr {[lindex $d 2] - 0.18}] [lindex $d 0] [expr {[lindex $d 2] + 0.18}]
            pin [terminal $inst 0] $dx [lindex $d 2] m2
            set offset [expr {$offset + 1.0}]
        }
    }

    # sources on the right, to a rail or a pin
    set tie [expr {$right + 0.4}]
    set source_pins {}
    foreach inst $items {
        set pmos [is_pmos $inst]
        set level [expr {$pmos ? "high" : "low"}]
        set s [strap $inst 0 $level 1]
        set net [terminal $inst 2]
        rect m2 [lindex $s 1] [expr {[lindex $s 2] - 0.18}] $tie [expr {[lindex $s 2] + 0.18}]
        if {(!$pmos && $net eq "vss") || ($pmos && $net eq $top_net)} {
            set rail_y [expr {$pmos ? $top_rail : $bottom_rail}]
            wire m2 0.4 $tie [lindex $s 2] $tie $rail_y
            via 1 $tie $rail_y
        } else {
            lappend source_pins [list $net [lindex $s 2]]
        }
    }
    if {[llength $source_pins] == 2 && [lindex $source_pins 0 0] eq [lindex $source_pins 1 0]} {
        wire m2 0.4 $tie [lindex $source_pins 0 1] $tie [lindex $source_pins 1 1]
        pin [lindex $source_pins 0 0] $tie $mid m2
    } elseif {[llength $source_pins] == 2} {
        error "$nname and $pname have two sources off the rails"
    } elseif {[llength $source_pins] == 1} {
        pin [lindex $source_pins 0 0] $tie [lindex $source_pins 0 1] m2
    }
    return [list $left [expr {$right + 2.4}]]
}

proc pair_span {nname pname {gap 0.6}} {
    set width 0
    foreach inst [list $nname $pname] {
        if {$inst ne ""} {
            set width [expr {max($width, 2 * [half_width [mos_params $inst]])}]
        }
    }
    return [expr {$width + 4.6 + $gap}]
}

# a bleed resistor standing on the bottom rail; its two ends are pins
proc bleed {inst x bottom_rail segments length} {
    set half_y [expr {$length / 2.0 + 1.99}]
    set half_x [expr {($segments - 1) * 0.83 / 2.0 + 1.005}]
    set xc [expr {$x + $half_x}]
    set yc [expr {$bottom_rail + 0.2 + $half_y}]
    place $inst sky130_fd_pr__res_xhigh_po_0p35 $xc $yc \
        [list l $length nx $segments snake 1 viagb 100]
    set end_x [expr {($segments - 1) * 0.83 / 2.0}]
    set end_y [expr {$yc - $length / 2.0 - 0.26}]
    pin [terminal $inst 0] [expr {$xc - $end_x}] $end_y li
    pin [terminal $inst 1] [expr {$xc + $end_x}] $end_y li
    return [expr {$x + 2 * $half_x + 1.0}]
}

# a row of pairs left to right from x, with rails of the row's height
proc row {pairs x bottom_rail top_rail {gap 0.6} {top_net vdd}} {
    foreach {nname pname} $pairs {
        set width 0
        foreach inst [list $nname $pname] {
            if {$inst ne ""} {
                set width [expr {max($width, 2 * [half_width [mos_params $inst]])}]
            }
        }
        set center [expr {$x + 2.2 + $width / 2.0}]
        set extent [pair $nname $pname $center $bottom_rail $top_rail $top_net]
        set x [expr {[lindex $extent 1] + $gap}]
    }
    return $x
}

# the height a row needs between its rails
proc row_height {pairs} {
    set low 0
    set high 0
    foreach {nname pname} $pairs {
        if {$nname ne ""} {set low [expr {max($low, [half_height [mos_params $nname] 0])}]}
        if {$pname ne ""} {set high [expr {max($high, [half_height [mos_params $pname] 1])}]}
    }
    return [expr {2 * $low + 2 * $high + 1.6 + 0.4}]
}

# metal4 columns already drawn, as {net x bottom top}, to refuse a short
set metal4_columns {}
proc column {net x y1 y2} {
    global metal4_columns
    set bottom [expr {min($y1, $y2) - 0.2}]
    set top [expr {max($y1, $y2) + 0.2}]
    foreach c $metal4_columns {
        lassign $c other cx cb ct
        if {abs($cx - $x) < 0.78 && $cb < $top + 0.3 && $ct > $bottom - 0.3} {
            if {$other ne $net} {
                error "metal4 of $net at $x ($y1 to $y2) runs into $other at $cx ($cb to $ct)"
            }
            rect m4 $cx [expr {max($cb, $bottom)}] $x [expr {min($ct, $top)}]
        }
    }
    lappend metal4_columns [list $net $x $bottom $top]
    wire m4 0.4 $x $y1 $x $y2
}

# pins of a net between two heights
proc pins_between {net low high} {
    global pins
    set found {}
    foreach p $pins($net) {
        if {[lindex $p 1] >= $low && [lindex $p 1] <= $high} {lappend found $p}
    }
    return $found
}

# join pins: each rises to metal4 and drops onto the net's metal3 track
proc route {net track_y {x_from ""} {x_to ""} {low -1e9} {high 1e9}} {
    global track_of taps
    set track_of($net) $track_y
    if {$x_from ne ""} {lappend taps($net) [list $x_from $track_y]}
    set xs {}
    foreach p [pins_between $net $low $high] {
        lassign $p x y layer
        set level [string index $layer end]
        if {$layer eq "li"} {set level 0}
        if {$level < 4} {stack $level 4 $x $y}
        column $net $x $y $track_y
        via 3 $x $track_y
        lappend xs $x
    }
    if {$x_from ne ""} {lappend xs $x_from}
    if {$x_to ne ""} {lappend xs $x_to}
    wire m3 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $track_y [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $track_y
}

# tracks of a channel: each net takes the lowest track that its span leaves free;
# only pins between low and high take part, and extend names a far end for a net
proc channel {nets y0 height low high {extend {}}} {
    set spans {}
    foreach net $nets {
        set xs {}
        foreach p [pins_between $net $low $high] {lappend xs [lindex $p 0]}
        if {[dict exists $extend $net]} {lappend xs [dict get $extend $net]}
        if {[llength $xs] < 2} {error "net $net has one pin in the channel at $y0"}
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set used {}
    set top $y0
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set track 0
        while {1} {
            set free 1
            foreach u $used {
                lassign $u t l h
                if {$t == $track && $left < $h + 1.0 && $right > $l - 1.0} {set free 0}
            }
            if {$free} break
            incr track
        }
        lappend used [list $track $left $right]
        set y [expr {$y0 + 0.4 + $track * 0.8}]
        set top [expr {max($top, $y + 0.4)}]
        if {$top > $y0 + $height} {error "channel at $y0 needs more than $height um"}
        if {[dict exists $extend $net]} {
            route $net $y [dict get $extend $net] "" $low $high
        } else {
            route $net $y "" "" $low $high
        }
    }
    return $top
}

proc rails {x1 x2 bottom top} {
    rect m1 $x1 [expr {$bottom - 0.4}] $x2 [expr {$bottom + 0.3}]
    rect m1 $x1 [expr {$top - 0.3}] $x2 [expr {$top + 0.4}]
}

# a vertical metal4 trunk joining the tracks that were run out to x
proc trunk {net x {extra {}}} {
    global taps
    set ys $extra
    foreach tap $taps($net) {
        lassign $tap tx ty
        if {abs($tx - $x) < 1e-6} {
            via 3 $x $ty
            lappend ys $ty
        }
    }
    column $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# taps of tracks run out to a metal2 spine
proc spine_taps {net x} {
    global taps
    foreach tap $taps($net) {
        lassign $tap tx ty
        if {abs($tx - $x) < 1e-6} {via 2 $x $ty}
    }
}

# split a schematic device into instances of the given finger counts
proc split_device {inst counts} {
    global netlist
    set entry $netlist($inst)
    set params [dict get $entry params]
    set unit [expr {[dict get $params w] / double([dict exists $params nf] ? [dict get $params nf] : 1)}]
    set names {}
    set index 0
    foreach fingers $counts {
        set name ${inst}_$index
        set p [dict create w [expr {$unit * $fingers}] l [dict get $params l] nf $fingers]
        set netlist($name) [dict replace $entry params $p]
        lappend names $name
        incr index
    }
    return $names
}
