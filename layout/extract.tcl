# the written gds, read back in a fresh magic, is what the benches simulate and lvs compares
crashbackups stop
drc off

set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set topcell dco
set handle [open [file join $here .. ip $topcell.spice]]
regexp -line "^\\.subckt\\s+$topcell\\s+(.*)\$" [read $handle] -> ports
close $handle
set gds [file normalize [file join $out $topcell.gds]]
file delete -force [file join $out extract]
file mkdir [file join $out extract]
cd [file join $out extract]

gds read $gds
load $topcell
select top cell

# ports in the schematic's order; the port command needs a box
box values 0 0 1 1
set index 1
foreach port $ports {
    port $port index $index
    incr index
}

extract do local
extract do aliases
extract no resistance
extract all

# parallel fingers merged into m, which keeps the band run near the schematic's time. -d shares each
# node's junction area by width, because merging multiplies the one device that would carry it
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -d -o [file join $out $topcell.pex.spice]
quit -noprompt
