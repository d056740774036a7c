# Routed test block

The block proves the 5.04 um row template in a real place and route before more cells are drawn. It is
a structural netlist that is never synthesised, so nothing in the flow resizes or buffers a cell. This
matters once domino gates join it, because a resizer can break their monotonic paths.

![Routed block](ibd_block.png)

The picture is drawn by `make picture` (`klayout -b -r block/picture.py`) from `build/block/ibd_block.gds`
with the kit's layer properties, at commit d1234a1. nSD, pSD and prBoundary are hidden, and NWell is drawn
in outline.

## Netlist

`block/ibd_block.v` holds fourteen `ibd_inv_4`, five `ibd_dand2_1`, one `ibd_dor2_1`, one `ibd_dxor2_1`,
one `ibd_plat_1` and four `ibd_dff2_1`. The launch DFF2 takes `d0` and `d1` on the rising `clk`, while the
domino gates precharge. The AND2 takes Q0 through the pulsed latch, whose P is the port `p`, and Q1
directly, and the OR2 takes both directly. Four more AND2s, each with both inputs on one net, make the
dual rails of Q0 and Q1 and of their inverses for the XOR2. Every domino gate evaluates while `clk` is low,
since its CLK pin takes the clock through one inverter, and a capture DFF2 for the AND2, the OR2 and the
XOR2 takes the output and its inverse (Y_N for the XOR2) at the next rising `clk`. The pulse on `p` must
lie within the high phase of `clk`, after Q0 has settled. The inverter and the precharge delay the fall of
each domino output past that edge, which is the capture flop's hold margin.

| port | direction | drives or is driven by |
|---|---|---|
| `a` | input | a chain of four inverters |
| `y_chain` | output | the last inverter of the chain |
| `b` | input | one inverter whose output drives four more (a node at fanout four) |
| `y_fo[3:0]` | output | the four loads of that node |
| `clk` | input | every DFF2, and an inverter whose output is the CLK of every domino gate |
| `d0`, `d1` | input | D0 and D1 of the launch DFF2, whose Q0 and Q1 are A and B of the AND2 (A through the latch) and of the OR2, and the XOR2's pairs through the rail AND2s |
| `p` | input | P of `ibd_plat_1`, which holds Q0 for the AND2 |
| `y_and` | output | Q0 of the AND2's capture DFF2, which takes the AND2's output |
| `y_nand` | output | Q1 of the AND2's capture DFF2, which takes the AND2's output through an inverter |
| `y_or` | output | Q0 of the OR2's capture DFF2, which takes the OR2's output |
| `y_nor` | output | Q1 of the OR2's capture DFF2, which takes the OR2's output through an inverter |
| `y_xor`, `y_xnor` | output | Q0 and Q1 of the XOR2's capture DFF2, which takes Y and Y_N |
| `VDD`, `VSS` | supply | Metal4 straps, made pins by the power grid |

## Flow

`block/flow.tcl` runs in `openroad -exit`. It reads the kit's technology LEF, `lef/ibd_site.lef`, the
committed cell LEFs and the tt Liberty.

| step | setting |
|---|---|
| floorplan | core of 44 sites by 10 rows (21.12 x 50.40 um) at (4.80, 5.04) um, die 30.72 x 60.48 um, so the core origin is on the site grid. A row holds a 27-site DFF2 between its two taps |
| tracks | the kit's pitches and offsets on every layer except Metal2, which runs at the core origin plus 0.24 um on a 0.48 um pitch, through the site centres where every pin offers its Via1 landing |
| taps | `tapcell` puts `ibd_tap_1` at both ends of every row |
| power | Metal1 followpins 0.48 um wide over the cell rails, Metal4 straps 0.80 um wide on a 7.20 um pitch, no Metal2 straps |
| pins | Metal3 on the left and right edges or Metal2 on the top and bottom, at the placer's choice; of the seventeen signal ports, `clk`, `y_nor`, `y_xor` and `y_xnor` land on Metal3 and the others on Metal2 (at d04504c) |
| placement | global placement at a target density of 0.6, then detailed placement; the cells take half of the core |
| routing | Metal2 to Metal5 (`set_routing_layers`), detailed routing with seed 1; any violation left stops the flow |
| fill | `ibd_fill_1` in every gap |

The flow writes `build/block/ibd_block.odb` and `ibd_block.def`. `block/stream.py` then reads the DEF
in KLayout with the kit's technology and layer map, takes every macro from `build/gds/CELL.gds`, and
writes `build/block/ibd_block.gds`. KLayout's DEF reader makes an empty stand-in for a macro whose LEF it
cannot find and then places the GDS wrongly (NW.c and pSD.c errors at the row edges), so the script
gives every LEF by absolute path and stops on the warning "creating dummy macro".

The result does not depend on the thread count: DEFs written with `-threads 1` and `-threads 8` are
identical.

## Pin landings

`python -m ibdomino.pin_tracks build/block/ibd_block.odb` reads the ODB through OpenROAD's Python
(`ibdomino/odb_pins.py`). For each placed instance it takes the site centres of the instance where a
Via1 landing of Metal1 (0.21 x 0.29 um, from V1.a, V1.c and V1.c1) fits on a signal pin, and requires
each of them to lie on a vertical Metal2 track of the ODB. A pin with no such landing, an unplaced
instance, an ODB with no Metal2 tracks and a missing or unreadable ODB all fail.

The planted fault `tests/faults/block_metal2_tracks_on_site_edges.patch` moves the Metal2 tracks to the
kit's offset of 0. The test routes the patched copy, and the check reports all 53 landings 0.24 um off
their nearest track.

## Results

Figures of `make block` and `signoff run signoff/ibdomino.toml` on eight cores at commit d1234a1, the first
with `ibd_dor2_1` in the block, and of `build/block/flow.log` from that run. The two-core run of commit
0583a39 took 11 s for the whole `make block` stage and 101 s for signoff `routed`, and it has not been
repeated for this block.

| item | value |
|---|---|
| instances | 176 (12 `ibd_inv_4`, 1 `ibd_dand2_1`, 1 `ibd_dor2_1`, 3 `ibd_dff2_1`, 16 `ibd_tap_1`, 143 `ibd_fill_1`) |
| effective utilisation (OpenROAD's figure) | 0.45 |
| signal wire | 320 um (229 um Metal2, 90 um Metal3), 78 vias |
| detailed-routing violations | 0 |
| pin landings on Metal2 tracks | 47 of 47 pins, 53 landings (the output bars of the AND2 and the OR2 offer four each) |
| signoff `routed` | 8 of 8 items pass: each cell as now drawn, the kit's KLayout DRC with no violation, LVS with 196 devices matched |
| run time on eight cores | the block flow 3 s, signoff `routed` 7 s |

The picture was drawn by `make picture` from the block of the same commit.

signoff's `routed` does not check the block's timing, antennas or metal density, and neither does the
flow.
