proc um {value} {
    return [expr {int(round($value * 200.0))}]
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
proc place {inst generator x y params} {
    global device topcell
    set cell [magic::gencell_makecell sky130::$generator {*}$params]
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
proc strap {inst parity level} {
    set nf [param $inst nf]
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

proc label_port {name layer x y} {
    box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}
