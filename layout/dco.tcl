# sizes from ip/dco.spice; w and l are the netlist's, nf its fingers. A snaked resistor's
# l is one segment's, chosen so that the extracted length (which counts the bends) is the netlist's
set size {
    ring_n      {w 8    l 0.15 nf 4}
    ring_p      {w 16   l 0.15 nf 8}
    fixed_cap   {w 5    l 5}
    bank_unit   {w 2    l 2.05}
    switch_unit {w 1    l 0.15}
    bleed       {nx 10 l 19.765}
    filter_res  {nx 4  l 4.485}
    header      {rows 7 fingers 29}
    diode       {24 23}
    park_switch {54 54}
    dac_switch  {48}
    dac_unit    {w 0.5  l 1.05}
}

set bank_bits 5
set ring_nodes {n1 n2 n3}

set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
source [file join $here draw.tcl]
read_netlist [file join $here .. ip dco.spice]

proc spec {key field} {
    global size
    return [dict get $size $key $field]
}

# generator parameters of a mos entry, with the width split over its fingers
proc mos {key {nf ""}} {
    global size
    set entry [dict get $size $key]
    if {$nf eq ""} {
        set nf [expr {[dict exists $entry nf] ? [dict get $entry nf] : 1}]
        set width [dict get $entry w]
    } else {
        set width [expr {[dict get $entry w] * $nf}]
    }
    return [list w [expr {$width / double($nf)}] l [dict get $entry l] nf $nf]
}

snap internal
drc off
set topcell dco
cellname create $topcell
load $topcell

# floorplan, um
set bank_pitch   56.0
set unit_dx      5.06
set unit_dy      4.05
set band_y0      0.5
set switch_y     9.0
set mim_y0       12.0
set strap_y      27.5
set track_y0     28.6
set track_pitch  2.0
set cell_left    -4.0

set mim_rows 4
set bit_columns {{8} {7} {6} {4 5} {0 1 2 3}}
set bit_rows    {1 2 4 4 4}

proc column_x {bank column} {
    global bank_pitch unit_dx
    return [expr {$bank * $bank_pitch + 2.53 + $column * $unit_dx}]
}

proc row_y {row} {
    global mim_y0 unit_dy
    return [expr {$mim_y0 + 1.225 + $row * $unit_dy}]
}

proc stage_x {stage} {
    global bank_pitch
    return [expr {$stage * $bank_pitch + 25.0}]
}

# node tracks, vss shields between and outside them
set track_order {vss n1 vss n2 vss n3 vss}
proc track_y {net {index ""}} {
    global track_y0 track_order track_pitch
    if {$index eq ""} {set index [lsearch $track_order $net]}
    return [expr {$track_y0 + $index * $track_pitch}]
}
set track_bottom [expr {$track_y0 - 0.3}]
set track_top    [expr {$track_y0 + 6 * $track_pitch + 0.3}]
set nmos_y       [expr {$track_top + 3.3}]
set pmos_y       [expr {$nmos_y + 5.8}]

# ring: stage k drives node k+1 and sits over that node's bank
set track_left  [expr {[stage_x 0] - 3.2 - 0.3}]
set track_right [expr {[stage_x 2] + 3.5 + 0.3}]
set rail_vss_ring 0
set rail_vr 0
for {set stage 0} {$stage < 3} {incr stage} {
    set x [stage_x $stage]
    set in  [lindex $ring_nodes $stage]
    set out_node [lindex $ring_nodes [expr {($stage + 1) % 3}]]
    set n xr[expr {$stage + 1}]n
    set p xr[expr {$stage + 1}]p
    place $n sky130_fd_pr__nfet_01v8 $x $nmos_y [concat [mos ring_n] viagb 100]
    place $p sky130_fd_pr__pfet_01v8 $x $pmos_y [concat [mos ring_p] viagt 100]

    # gate
    set gn [gate_bars $n]
    set gp [gate_bars $p]
    set joint [expr {[lindex $gp 0] + 0.085}]
    set ntop [expr {$nmos_y + [param $n w] / 2.0 + [gate_offset $n]}]
    set pbottom [expr {$pmos_y - [param $p w] / 2.0 - [gate_offset $p]}]
    rect m1 [lindex $gn 0] [expr {$ntop - 0.115}] $joint [expr {$ntop + 0.115}]
    rect m1 [expr {$joint - 0.17}] [expr {$ntop - 0.115}] $joint [expr {$pbottom + 0.115}]
    set gate_y [expr {($nmos_y + $pmos_y) / 2.0}]
    rect m1 [expr {$joint - 0.17}] [expr {$gate_y - 0.2}] [expr {$x + 3.5}] [expr {$gate_y + 0.2}]
    stack 1 4 [expr {$x + 3.5}] $gate_y
    wire m4 0.6 [expr {$x + 3.5}] $gate_y [expr {$x + 3.5}] [expr {$track_bottom + 0.3}]
    via 3 [expr {$x + 3.5}] [track_y $in]

    # drain, joined on the left and taken down to the bank
    set dn [strap $n 1 high]
    set dp [strap $p 1 low]
    set drain_x [expr {$x - 3.2}]
    rect m2 $drain_x [expr {[lindex $dn 2] - 0.18}] [lindex $dn 0] [expr {[lindex $dn 2] + 0.18}]
    rect m2 $drain_x [expr {[lindex $dp 2] - 0.18}] [lindex $dp 0] [expr {[lindex $dp 2] + 0.18}]
    wire m2 0.4 $drain_x [lindex $dn 2] $drain_x [lindex $dp 2]
    stack 2 4 $drain_x $gate_y
    wire m4 0.6 $drain_x $gate_y $drain_x [expr {$strap_y - 0.3}]
    via 3 $drain_x [track_y $out_node]

    # sources to the rails
    set sn [strap $n 0 low]
    set sp [strap $p 0 high]
    set vss_y [expr {[guard_edge $n bottom] - 0.2}]
    set vr_y  [expr {[guard_edge $p top] + 0.2}]
    set tie [expr {[guard_edge $n right] + 0.4}]
    rect m2 [lindex $sn 1] [expr {[lindex $sn 2] - 0.18}] $tie [expr {[lindex $sn 2] + 0.18}]
    wire m2 0.4 $tie [lindex $sn 2] $tie $vss_y
    via 1 $tie $vss_y
    set tie [expr {[guard_edge $p right] + 0.4}]
    rect m2 [lindex $sp 1] [expr {[lindex $sp 2] - 0.18}] $tie [expr {[lindex $sp 2] + 0.18}]
    wire m2 0.4 $tie [lindex $sp 2] $tie $vr_y
    via 1 $tie $vr_y
    set rail_vss_ring $vss_y
    set rail_vr $vr_y
}
rect m1 $cell_left [expr {$rail_vss_ring - 0.4}] [expr {[stage_x 2] + 6.0}] [expr {$rail_vss_ring + 0.3}]
rect m1 $cell_left [expr {$rail_vr - 0.3}] [expr {[stage_x 2] + 6.0}] [expr {$rail_vr + 0.4}]

# node tracks and shields
set track_index -1
foreach net $track_order {
    set y [track_y $net [incr track_index]]
    if {$net eq "vss"} {
        wire m3 0.5 [expr {$cell_left + 1.0}] $y [expr {$track_right + 1.5}] $y
        via 2 [expr {$cell_left + 1.0}] $y
    } else {
        wire m3 0.5 $track_left $y $track_right $y
    }
}

# band banks, the same on every node
set fixed_dx [expr {9 * $unit_dx + 0.6 + 3.43}]
set switch_left 0
set rail_vss_bank 0
for {set bank 0} {$bank < 3} {incr bank} {
    set node [lindex $ring_nodes [expr {($bank + 1) % 3}]]
    set nodeindex [expr {($bank + 1) % 3 + 1}]
    set x0 [expr {$bank * $bank_pitch}]

    # units, bottom plates merged a bit at a time
    for {set bit 0} {$bit < $bank_bits} {incr bit} {
        set columns [lindex $bit_columns $bit]
        set rows [lindex $bit_rows $bit]
        set count 0
        foreach column $columns {
            for {set row 0} {$row < $rows} {incr row} {
                place xc${nodeindex}_${bit}_$count sky130_fd_pr__cap_mim_m3_1 \
                    [column_x $bank $column] [row_y $row] \
                    [list w [spec bank_unit w] l [spec bank_unit l]]
                incr count
            }
        }
        set left [expr {[column_x $bank [lindex $columns 0]] - 1.93}]
        set right [expr {[column_x $bank [lindex $columns end]] + 1.93}]
        rect m3 $left $mim_y0 $right [expr {[row_y [expr {$rows - 1}]] + 1.225}]

        # switch under its units
        set s xs${nodeindex}_$bit
        set fingers [expr {1 << $bit}]
        set sx [expr {($left + $right) / 2.0}]
        place $s sky130_fd_pr__nfet_01v8 $sx $switch_y [concat [mos switch_unit $fingers] viagb 100]
        set d [strap $s 1 high]
        set tail [expr {([lindex $d 0] + [lindex $d 1]) / 2.0}]
        via 2 $tail [lindex $d 2]
        rect m3 [expr {$tail - 0.5}] [expr {[lindex $d 2] - 0.2}] [expr {$tail + 0.5}] $mim_y0
        label_net b${nodeindex}_$bit m3 $tail [expr {$mim_y0 - 0.5}]

        set source [strap $s 0 low]
        set vss_y [expr {[guard_edge $s bottom] - 0.2}]
        set tie [expr {[guard_edge $s left] - 0.4}]
        rect m2 $tie [expr {[lindex $source 2] - 0.18}] [lindex $source 0] [expr {[lindex $source 2] + 0.18}]
        wire m2 0.4 $tie [lindex $source 2] $tie $vss_y
        via 1 $tie $vss_y
        set rail_vss_bank $vss_y

        set g [gate_bars $s]
        set gx [expr {[guard_edge $s right] + 0.4}]
        set gy [lindex $g 1]
        rect m1 [lindex $g 0] [expr {$gy - 0.115}] $gx [expr {$gy + 0.115}]
        via 1 $gx $gy
        set band_y [expr {$band_y0 + $bit * 1.0}]
        wire m2 0.4 $gx $gy $gx $band_y
        via 2 $gx $band_y
    }

    # top plates up to the bank strap
    for {set column 0} {$column < 9} {incr column} {
        set cx [expr {[column_x $bank $column] - 0.73}]
        rect m4 [expr {$cx - 0.6}] [row_y 0] [expr {$cx + 0.6}] $strap_y
    }

    # fixed load, bottom plate to vss
    set fx [expr {$x0 + $fixed_dx}]
    set fy [expr {([row_y 2] + [row_y 3]) / 2.0}]
    place xc0_$nodeindex sky130_fd_pr__cap_mim_m3_1 $fx $fy \
        [list w [spec fixed_cap w] l [spec fixed_cap l]]
    rect m4 [expr {$fx - 0.73 - 0.6}] $fy [expr {$fx - 0.73 + 0.6}] $strap_y
    rect m3 [expr {$fx + 2.4}] $rail_vss_bank [expr {$fx + 3.4}] [expr {$fy - 2.5}]
    stack 1 3 [expr {$fx + 2.9}] $rail_vss_bank

    rect m4 [expr {[column_x $bank 0] - 1.33}] [expr {$strap_y - 0.3}] [expr {$fx - 0.13}] [expr {$strap_y + 0.3}]
}
set cell_right [expr {2 * $bank_pitch + $fixed_dx + 4.0}]
rect m1 $cell_left [expr {$rail_vss_bank - 0.4}] $cell_right [expr {$rail_vss_bank + 0.3}]

# band lines under the three switch rows
for {set bit 0} {$bit < $bank_bits} {incr bit} {
    set y [expr {$band_y0 + $bit * 1.0}]
    wire m3 0.4 $cell_left $y [expr {$cell_right - 1.0}] $y
    label_port band$bit m3 [expr {$cell_left + 0.3}] $y
}

# vss spine on the left edge
set spine [expr {$cell_left + 1.0}]
wire m2 0.6 $spine $rail_vss_bank $spine [track_y vss]
foreach y [list $rail_vss_bank $rail_vss_ring] {
    via 1 $spine $y
}
wire m2 0.6 $spine [track_y vss] $spine $rail_vss_ring
label_port vss m1 [expr {$cell_left + 0.3}] $rail_vss_bank
label_net vr m1 [expr {$cell_left + 0.3}] $rail_vr
foreach node $ring_nodes {
    label_net $node m3 [expr {$track_left + 0.3}] [track_y $node]
}

# ring keepers on the left, output stage on the right, both between the ring's rails
set keepers {xmk n1 xmk2 n2 xmk3 n3}
set x 0.0
foreach {inst node} $keepers {
    set extent [pair $inst "" [expr {$x + 1.5}] $rail_vss_ring $rail_vr]
    set x [expr {[lindex $extent 1] + 1.0}]
}
set keeper_top 0
foreach {inst node} $keepers {
    foreach p $pins($node) {set keeper_top [expr {max($keeper_top, [lindex $p 1])}]}
}
set node_left [expr {$keeper_top * 0}]
set node_span {}
foreach {inst node} $keepers {
    lassign [lindex $pins($node) 0] px py
    stack 2 4 $px $py
    column $node $px $track_bottom $keeper_top
    via 3 $px [track_y $node]
    lappend node_span $px
}
route park [expr {$rail_vr - 1.6}] [expr {$cell_left + 1.8}]

set out_x [expr {[stage_x 2] + 15.0}]
rect m1 [expr {[stage_x 2] + 6.0}] [expr {$rail_vss_ring - 0.4}] [expr {$out_x + 14.0}] [expr {$rail_vss_ring + 0.3}]
set rail_out [expr {$rail_vr + 1.5}]
rect m1 [expr {$out_x - 4.0}] [expr {$rail_out - 0.3}] [expr {$out_x + 14.0}] [expr {$rail_out + 0.4}]
set extent [pair xb1n xb1p $out_x $rail_vss_ring $rail_out]
pair xb2n xb2p [expr {[lindex $extent 1] + 4.0}] $rail_vss_ring $rail_out
route ckv [expr {$rail_vss_ring + 2.0}] [expr {$out_x + 14.0}]
label_port ckv m3 [expr {$out_x + 13.8}] [expr {$rail_vss_ring + 2.0}]

# n3 rises to the output stage; n1 and n2 get the same rise, open, to keep the nodes alike
lassign [lindex $pins(n3) end] gx gy
stack 1 4 $gx $gy
column n3 $gx $track_bottom $gy
via 3 $gx [track_y n3]
set dummy_x [expr {$track_right + 2.5}]
foreach node {n1 n2} {
    column $node $dummy_x $track_bottom $gy
    via 3 $dummy_x [track_y $node]
    set dummy_x [expr {$dummy_x + 1.2}]
}
set node_right [expr {$gx + 0.3}]
set node_left [expr {[tcl::mathfunc::min {*}$node_span] - 0.3}]
foreach node $ring_nodes {
    wire m3 0.5 $node_left [track_y $node] $node_right [track_y $node]
}

# pulse delay and generator
set row1_pairs {xe1n xe1p xe2n xe2p xe3n xe3p xe4n xe4p xd1n xd1p xd2n xd2p xd3n xd3p
                xpgn1 xpgp1 xpgn2 xpgp2 xpin xpip xpbn xpbp}
set row1_bottom $rail_out
set row1_top [expr {$row1_bottom + [row_height $row1_pairs]}]
rect m1 $cell_left [expr {$row1_bottom - 0.4}] [expr {$out_x - 6.0}] [expr {$row1_bottom + 0.3}]
rect m1 $cell_left [expr {$row1_top - 0.3}] $cell_right [expr {$row1_top + 0.4}]
row $row1_pairs 0.0 $row1_bottom $row1_top

# retiming, bleeds and arm switches in one slice a bit
set slices {}
for {set bit 0} {$bit < 8} {incr bit} {
    set retime [list xi${bit}n xi${bit}p xt${bit}n xt${bit}p]
    if {$bit == 7} {set retime [concat {xh7an xh7ap xh7bn xh7bp} $retime]}
    set hold [list xy${bit}n xy${bit}p]
    set arms [list xsa${bit}n xsa${bit}p xsb${bit}n xsb${bit}p]
    set width 0
    foreach group [list $retime $hold $arms] {
        set span 0
        foreach {n p} $group {set span [expr {$span + [pair_span $n $p]}]}
        if {$group eq $hold} {set span [expr {$span + 10.5}]}
        set width [expr {max($width, $span)}]
    }
    lappend slices [list $retime $hold $arms $width]
}

set channel1 [expr {$row1_top + 0.6}]
set row2_bottom [expr {$channel1 + 13.0}]
set all2 {}
set all3 {}
set all4 {}
foreach slice $slices {
    set all2 [concat $all2 [lindex $slice 0]]
    set all3 [concat $all3 [lindex $slice 1]]
    set all4 [concat $all4 [lindex $slice 2]]
}
set row2_top [expr {$row2_bottom + [row_height $all2]}]
set channel2 [expr {$row2_top + 0.6}]
set row3_bottom [expr {$channel2 + 5.0}]
set row3_top [expr {$row3_bottom + [row_height $all3]}]
set channel3 [expr {$row3_bottom + 24.6}]
set row4_bottom [expr {$channel3 + 4.6}]
set row4_top [expr {$row4_bottom + [row_height $all4]}]
rails $cell_left $cell_right $row2_bottom $row2_top
rails $cell_left $cell_right $row3_bottom $row3_top
rails $cell_left $cell_right $row4_bottom $row4_top

set x 0.0
set bit 0
foreach slice $slices {
    lassign $slice retime hold arms width
    row $retime $x $row2_bottom $row2_top
    row $hold [bleed xr$bit $x $row3_bottom [spec bleed nx] [spec bleed l]] $row3_bottom $row3_top
    row $arms $x $row4_bottom $row4_top 0.6 vdd
    set x [expr {$x + $width}]
    incr bit
}
set slices_right $x

# channel between the pulse generator and the retiming
set fine_ends {}
for {set bit 0} {$bit < 8} {incr bit} {dict set fine_ends fine$bit [expr {$cell_left + 0.2}]}
set top [channel {ckvb e1 e2 e3 ckd d1 d2 d3 pulsen pm} $channel1 13.0 $rail_vss_ring $row2_top]
set top [channel {pulse pulseb} $top [expr {$channel1 + 13.0 - $top}] $rail_vss_ring $row2_top]
channel [dict keys $fine_ends] $top [expr {$channel1 + 13.0 - $top}] $rail_vss_ring $row2_top $fine_ends
for {set bit 0} {$bit < 8} {incr bit} {
    label_port fine$bit m3 [expr {$cell_left + 0.3}] $track_of(fine$bit)
}

set nets2 {h7a h7b}
set nets3 {}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend nets2 i$bit x$bit
    lappend nets3 x$bit y$bit
}
set top [channel {h7a h7b} $channel2 5.0 $row2_bottom $row3_top]
channel [lrange $nets2 2 end] $top [expr {$channel2 + 5.0 - $top}] $row2_bottom $row3_top
channel $nets3 $channel3 4.6 $row3_bottom $row4_top

# power spines: vss on the left edge, vdd on the right
set spine_vdd [expr {$cell_right - 1.0}]
wire m2 0.6 $spine $rail_vss_ring $spine $row4_bottom
foreach y [list $row1_bottom $row2_bottom $row3_bottom $row4_bottom] {
    via 1 $spine $y
}
wire m2 0.6 $spine_vdd $rail_out $spine_vdd $row4_top
foreach y [list $rail_out $row1_top $row2_top $row3_top $row4_top] {
    via 1 $spine_vdd $y
}
label_port vdd m1 [expr {$cell_right - 0.3}] $row4_top
puts "slices end at $slices_right, cell right edge at $cell_right"

# fine dac: four columns of unit rows, arm a on vr and arm b on vss
set channel4 [expr {$row4_top + 0.6}]
set dac_y0 [expr {$channel4 + 14.5}]
set dac_x0 20.0
set dac_pitch 2.6
set dac_columns {
    a {7 7 7 7 7 7 7 7 1 0}
    a {6 6 6 6 5 5 4 3 2}
    b {7 7 7 7 7 7 7 7 1 0}
    b {6 6 6 6 5 5 4 3 2}
}
set dac_rows 10
set dac_pins {}
set dac_top [expr {$dac_y0 + $dac_rows * $dac_pitch}]
set column 0
foreach {arm bits} $dac_columns {
    set x0 [expr {$dac_x0 + $column * 30.0}]
    set drain_x [expr {$x0 + 0.3}]
    set gate_x [expr {$x0 + 1.15}]
    set order [lsort -unique -integer -decreasing $bits]
    set count [dict create]
    set first_row [dict create]
    set last_row [dict create]
    for {set row 0} {$row < [llength $bits]} {incr row} {
        set bit [lindex $bits $row]
        set j [lsearch $order $bit]
        dict incr count $bit
        set index [dict get $count $bit]
        if {![dict exists $first_row $bit]} {dict set first_row $bit $row}
        dict set last_row $bit $row
        set inst xu${arm}${bit}_[expr {$index - 1}]
        set fingers [expr {$bit == 7 || $bit == 6 || $bit == 5 ? 16 : (1 << $bit)}]
        set params [list w [spec dac_unit w] l [spec dac_unit l] nf $fingers topc 1 botc 0 viagt 100]
        set half [expr {$fingers * 1.34 / 2.0 + 0.655}]
        set xc [expr {$x0 + 1.6 + $half}]
        set yc [expr {$dac_y0 + 0.99 + $row * $dac_pitch}]
        place $inst sky130_fd_pr__pfet_01v8 $xc $yc $params
        set yd [expr {$yc - 0.18}]
        set first [expr {$xc - $fingers * 1.34 / 2.0}]
        set bus_x [expr {$x0 + 24.35 + 0.5 + 0.9 * $j}]

        # gate bar over the top contacts, to the gate bus
        rect m1 [expr {$gate_x - 0.15}] [expr {$yc + 0.275}] [expr {$first + $fingers * 1.34 - 0.3}] [expr {$yc + 0.505}]

        # sources: even strips run down to a bar, out to the bit's bus
        for {set i 0} {$i <= $fingers} {incr i 2} {
            set sx [expr {$first + $i * 1.34}]
            rect m1 [expr {$sx - 0.115}] [expr {$yc - 0.75}] [expr {$sx + 0.115}] [expr {$yc - 0.43}]
        }
        rect m1 [expr {$first - 0.115}] [expr {$yc - 0.75}] [expr {$bus_x + 0.13}] [expr {$yc - 0.57}]
        box_um [expr {$bus_x - 0.13}] [expr {$yc - 0.79}] [expr {$bus_x + 0.13}] [expr {$yc - 0.53}]
        paint via1
        rect m1 [expr {$bus_x - 0.18}] [expr {$yc - 0.79}] [expr {$bus_x + 0.18}] [expr {$yc - 0.53}]

        # drains: odd strips to a metal2 strap, out to the drain bus
        for {set i 1} {$i <= $fingers} {incr i 2} {
            strip_via [expr {$first + $i * 1.34}] $yd
        }
        rect m2 $drain_x [expr {$yd - 0.18}] [expr {$first + (($fingers - 1) | 1) * 1.34 + 0.13}] [expr {$yd + 0.18}]

        # well tie up to the column's vdd line on metal3
        stack 1 3 [expr {$xc}] [expr {$yc + 0.9}]
    }
    set top_y [expr {$dac_y0 + 0.99 + ([llength $bits] - 1) * $dac_pitch}]
    set bottom_y [expr {$dac_y0 + 0.99 - 0.66}]
    rect m1 [expr {$gate_x - 0.15}] $bottom_y [expr {$gate_x + 0.15}] [expr {$dac_top + 0.2}]
    wire m2 0.4 $drain_x $bottom_y $drain_x [expr {$dac_top + 0.2}]
    set tie_x [expr {$x0 + 1.6 + 8 * 1.34 + 0.655}]
    wire m3 0.5 $tie_x [expr {$dac_y0 + 0.99 + 0.9}] $tie_x [expr {$dac_top + 0.2}]
    rect nwell [expr {$x0 + 1.4}] [expr {$dac_y0 - 0.2}] [expr {$x0 + 24.6}] [expr {$top_y + 1.2}]
    pin vg $gate_x [expr {$dac_top + 0.2}] m1
    pin [expr {$arm eq "a" ? "vr" : "vss"}] $drain_x [expr {$dac_top + 0.2}] m2
    pin vdd $tie_x [expr {$dac_top + 0.2}] m3
    foreach bit $order {
        set j [lsearch $order $bit]
        set bus_x [expr {$x0 + 24.35 + 0.5 + 0.9 * $j}]
        set low [expr {$dac_y0 + 0.99 + [dict get $first_row $bit] * $dac_pitch - 0.66}]
        set high [expr {$dac_y0 + 0.99 + [dict get $last_row $bit] * $dac_pitch - 0.66}]
        wire m2 0.4 $bus_x $low $bus_x $high
        lappend dac_pins [list s${arm}$bit $bus_x $low]
    }
    incr column
}

# each bit's pin leaves its bus on metal3 to a place clear of the arm switches' pins,
# so that no column to the channel crosses another
set taken {}
foreach net [concat vsf [lsort [array names pins s?\[0-7\]]]] {
    foreach p [pins_between $net $row4_bottom $row4_top] {lappend taken [lindex $p 0]}
}
foreach p $dac_pins {
    lassign $p net bus_x low
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10} {
        set x [expr {$bus_x + 0.3 * $step}]
        set clear 1
        foreach t $taken {if {abs($t - $x) < 0.85} {set clear 0}}
        if {$clear} break
    }
    if {!$clear} {error "no room for the pin of $net near $bus_x"}
    lappend taken $x
    via 2 $bus_x $low
    wire m3 0.4 $bus_x $low $x $low
    pin $net $x $low m3
}

set trunk_park  [expr {$cell_left + 1.8}]
set trunk_vr    [expr {$cell_left + 2.6}]
set trunk_vsf   [expr {$cell_left + 3.6}]
set trunk_vg    [expr {$cell_right - 2.5}]
set trunk_vsh   [expr {$cell_right - 3.5}]
set trunk_ibias [expr {$cell_right - 4.5}]
set trunk_vsd   [expr {$cell_right - 5.5}]
set top [channel {vsf} $channel4 14.5 $row4_bottom $dac_top [dict create vsf $trunk_vsf]]
set nets4 {}
for {set bit 0} {$bit < 8} {incr bit} {lappend nets4 sa$bit sb$bit}
channel $nets4 $top [expr {$channel4 + 14.5 - $top}] $row4_bottom $dac_top

# header, park switches, bypass and filter
set ends [dict create vr $trunk_vr vg $trunk_vg vdd $spine_vdd vss $spine vsh $trunk_vsh \
    ibias $trunk_ibias vsd $trunk_vsd park $trunk_park vsf $trunk_vsf \
    bypass [expr {$cell_left + 0.2}]]
proc header_channel {nets y0 height low high} {
    global ends
    set extend {}
    foreach net $nets {
        if {[dict exists $ends $net]} {dict set extend $net [dict get $ends $net]}
    }
    return [channel $nets $y0 $height $low $high $extend]
}

set channel5 [expr {$dac_top + 0.6}]
set top [header_channel {vg vr vss vdd} $channel5 4.0 $dac_y0 [expr {$dac_top + 1.0}]]

set header_rows {}
lappend header_rows [concat {xmkh} [lindex [split_device xmps [dict get $size park_switch]] 0] \
    {xmkr} [lindex [split_device xmps [dict get $size park_switch]] 1] \
    {""} [split_device xmpf [dict get $size dac_switch]] {xbin xbip xbn xbp xbnd xbpd "" xmsd}]
set header_units [dict get $netlist(xmh) params m]
if {$header_units % [spec header fingers]} {error "xmh m=$header_units does not split into [spec header fingers] fingers"}
set units [split_device xmh [lrepeat [expr {$header_units / [spec header fingers]}] [spec header fingers]]]
set diodes [split_device xmd [dict get $size diode]]
for {set r 0} {$r < [spec header rows]} {incr r} {
    set members {}
    foreach unit [lrange $units [expr {$r * 3}] [expr {$r * 3 + 2}]] {lappend members "" $unit}
    lappend header_rows $members
}
set members {}
foreach d $diodes {lappend members "" $d}
lappend header_rows $members
set caps {}
set filter_count [dict get $netlist(xcf) params m]
for {set i 0} {$i < $filter_count} {incr i} {lappend caps "" xcf}
set half [expr {($filter_count + 1) / 2 * 2}]
lappend header_rows [lrange $caps 0 [expr {$half - 1}]] [concat [lrange $caps $half end] {xmcr ""}]

set y [expr {$top + 0.8}]
foreach members $header_rows {
    set bottom $y
    set top_rail [expr {$y + [row_height $members]}]
    rails $cell_left $cell_right $bottom $top_rail
    via 1 $spine $bottom
    via 1 $spine_vdd $top_rail
    set nets {}
    foreach inst $members {
        if {$inst eq ""} continue
        foreach t [lrange [dict get $netlist($inst) terminals] 0 2] {
            if {[lsearch $nets $t] < 0} {lappend nets $t}
        }
    }
    set end [row $members 0.0 $bottom $top_rail]
    if {[lsearch $members xmsd] >= 0} {
        lappend nets ibias vg
        bleed xrf [expr {$end + 1.0}] $bottom [spec filter_res nx] [spec filter_res l]
    }
    set used {}
    foreach net $nets {
        if {[info exists pins($net)] && [llength [pins_between $net $bottom $top_rail]] > 0} {lappend used $net}
    }
    set y [header_channel $used [expr {$top_rail + 0.6}] 9.0 $bottom $top_rail]
    set y [expr {$y + 0.8}]
}
set header_top $y
# trunks and spines
stack 1 4 $trunk_vr $rail_vr
trunk vr $trunk_vr [list $rail_vr]
trunk park $trunk_park [list [expr {$header_top - 0.4}]]
trunk vsf $trunk_vsf
trunk ibias $trunk_ibias [list [expr {$header_top - 0.4}]]
foreach net {vg vsh vsd} {trunk $net [set trunk_$net]}
wire m2 0.6 $spine $row4_bottom $spine $header_top
wire m2 0.6 $spine_vdd $row4_top $spine_vdd $header_top
spine_taps vss $spine
spine_taps vdd $spine_vdd
label_port bypass m3 [expr {$cell_left + 0.3}] $track_of(bypass)
label_port park m4 $trunk_park [expr {$header_top - 0.4}]
label_port ibias m4 $trunk_ibias [expr {$header_top - 0.4}]
puts "cell is [expr {$cell_right - $cell_left}] by $header_top um"

# schematic names on the inner nets, for the extracted netlist's readers
set ports {band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
           park bypass ibias ckv vdd vss n1 n2 n3 vr}
foreach net [lsort [array names pins]] {
    if {[lsearch $ports $net] >= 0} continue
    foreach p $pins($net) {
        lassign $p x y layer
        if {$layer ne "li"} {
            label_net $net $layer $x $y
            break
        }
    }
}

select top cell
cd $out
writeall force

# the gds is written in the gdsii output style before the full-rule drc style is chosen, because that
# style loads a cif output of its own without the xhigh_po implant (urpm, 79/20)
cif ostyle gdsii
gds write $topcell.gds

drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "drc_errors = $errors"
foreach {why boxes} [drc listall why] {
    puts "drc: [llength $boxes] x $why, at [lmap b [lrange $boxes 0 5] {lmap v $b {expr {$v / 200.0}}}]"
}
quit -noprompt
