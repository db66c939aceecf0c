# DCO layout

The DCO is drawn by `dco.tcl`, a Magic script that places the kit's device generators (the `sky130::*_draw` procedures of sky130A.tcl) for every device of `ip/dco.spice` and draws the wires between them. `draw.tcl` holds its helpers: device placement, via stacks, the nmos-under-pmos pair, rows, channel tracks and trunks. Terminals are read from `ip/dco.spice` itself, so a changed connection follows the netlist. Sizes that are expected to change (ring devices, MIM units, resistor segments, the split of the header mirror, diode and park switches into rows) sit in the table at the top of `dco.tcl`, and every other size is read from the netlist.

`make layout` (from `layout.mk`) runs the script and writes to `build/layout/`: `dco.gds`, the Magic cells and `dco.png`. It fails when Magic's full-rule DRC count is not 0. `make drawn`, which CI runs, writes what the DCO's configuration (`signoff/dco.toml`) reads: the GDS, `dco.pex.spice` and `lvs/dco.spice`. `extract.tcl` reads the written GDS in a newly started Magic and extracts it with capacitance, parallel fingers merged into `m` with their junction areas shared out by width, and the ports in the schematic's order. That netlist is the drawn DCO wherever it is simulated. `lvs/dco.spice` is `ip/dco.spice` less its wire estimates (`cw*`), which the extraction replaces. Nothing in `build/layout/` is committed.

## Floorplan

The cell is 169.6 um wide and 355.1 um tall. From the bottom up:

| rows | contents |
|---|---|
| band lines | band0 to band4 on metal3, shared by the three banks |
| banks | per node: 31 MIM units (2 x 2.05 um) in binary blocks with their switches below and the fixed MIM (5 x 5 um) at the right; left to right the banks of n2, n3 and n1 |
| node tracks | n1, n2 and n3 on metal3 at 2 um pitch, with vss shields between and outside them |
| ring | three stages at 56 um pitch, each over the bank of the node it drives; keepers at the left, output stage at the right |
| pulse | pulse delay and generator |
| retiming | input inverters and pass gates of the eight bits, one slice a bit |
| bleeds | the 200 um bleed resistors (ten segments) and the hold inverters |
| arm switches | the inverters on vsf that switch the DAC units' sources |
| DAC | 255 arm a units (drains on vr) and 255 arm b units (drains on vss) in four columns |
| header | park switches, DAC switch, bypass, vsd copy and filter resistor; 20 rows of header units and the diode; the 15 filter capacitors and the vr decoupling |

Every MIM has its top plate on the ring node, so bank bottom plates load the switch nodes (b1_0 to b3_4) and not the ring. Each node runs across the full width of the ring, so n1, n2 and n3 have the same track length, the same neighbours and the same risers. The rise of n3 to the output stage is repeated, open, on n1 and n2.

Signals between rows run on metal3 tracks in the channels, and each pin rises to metal4 and drops onto its track. vr, vsf and park run on metal4 trunks at the left edge, and vg, vsh, ibias and vsd at the right edge. vss is a metal2 spine on the left edge and vdd on the right. Every port is labelled on metal in the top cell.

## Results

These come from `signoff run signoff/dco.toml` in the clean-clone CI run of commit c9e8fa5, on the GDS that `make drawn` writes (Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8), schematic `lvs/dco.spice`.

| check | result |
|---|---|
| Magic DRC, drc(full), on the GDS | 0 errors |
| KLayout, the kit's deck, on the GDS | 0 violations |
| LVS of the GDS's own extraction against the schematic less its wire estimates | 192 devices and 19 ports match, the nine xhigh_po resistors among them |
| `dco.pex.spice` taken for the extraction | accepted, 4858 fF of wiring |

The drawn DCO's band table (dco bench with `--range`, on `dco.pex.spice`, extracted):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lowest frequency, band 31 at fine 0 | 0.343 GHz | 0.284 GHz | 0.423 GHz |
| highest frequency, band 0 at fine 255 | 1.047 GHz | 0.916 GHz | 1.208 GHz |
| worst band overlap, share of the fine range | 74.4% | 71.1% | 77.6% |

The configuration's planted fault (`tests/faults/layout_bank_node.patch`, the first stage's bank joined to n1 in the script) keeps DRC at 0 and is caught by LVS, with n1 on 11 MIM top-plate groups against 6 and n2 on none.

The fastest band misses 1.1 GHz at tt and ss_hot, against 1.492 and 1.277 GHz on the schematic with its wire estimates, and stays listed in `signoff/pending`.

Capacitance of the ring nodes in `dco.pex.spice` (coupling included):

| node | total | to vss | to its bank's bottom plates | to vr | to other nets |
|---|---|---|---|---|---|
| n1 | 76.0 fF | 30.2 fF | 32.8 fF | 5.8 fF | 7.2 fF |
| n2 | 74.7 fF | 29.0 fF | 32.8 fF | 5.8 fF | 7.1 fF |
| n3 | 79.4 fF | 33.8 fF | 32.8 fF | 5.8 fF | 7.1 fF |

The coupling to the bottom plates (about 1 fF a unit) lies in parallel with the MIM units and scales with the bit. n3 carries about 4 fF more to vss than the other nodes, from the output stage's input.

The ring nodes carry about 43 to 47 fF of wire and shields beyond their banks, against the schematic's estimate of 5 fF, which is why the drawn fastest band is slow. It must be restored in the schematic, for example with a smaller fixed MIM, which gives back up to about 54 fF a node.

## Notes

The generator's own cell names come from a hash of the parameters, and that hash collided (an nfet of 4 x 4 um fingers took the name of one of 16 x 1 um fingers), so `place` names the cells itself.

The GDS is written in the `gdsii` output style before the full-rule DRC style is selected. Selecting that style loads a CIF output style of its own, which has no URPM layer (79/20), and a GDS written under it turns every xhigh_po resistor into plain poly.

The extraction shares each node's junction area among its devices by width (`ext2spice -d`). Without it Magic puts a node's whole diffusion on one device, and merging multiplies that device by its `m`, which makes the ring's nodes and vr carry several times their junction capacitance.

A snaked resistor's extracted length counts its bends, so the table gives the segment length that brings the extracted length within 1% of the netlist's (200.9 um for the bleeds, 19.9 um for the filter resistor).

The narrow DAC fingers (0.5 um) are drawn without bottom gate contacts, so their sources leave on a metal1 bar under the diffusion and their drains on a metal2 strap.
