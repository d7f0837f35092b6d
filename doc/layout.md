# Layout

The array, sram_array, holds 256 bitcell10t cells in 16 rows and 16 columns, with one row_header at the start of
each row. One Magic Tcl script, layout/sram_array.tcl, draws it from the kit's device generators and wires it in
li1, met1 and met2. `make layout` runs the script in batch and writes build/layout/sram_array.gds and, after it,
build/layout/bitcell10t.gds, the same cell alone with its ports labelled, neither of which is ever committed. The script reads the kind, width and length of every device from circuits/bitcell10t.sp and
circuits/row_header.sp, so a resized device needs no edit of the layout. It stops with a message if the two devices
of a core pair differ, because both are drawn from one shape.

![bitcell10t](bitcell10t_layout.png)

## Bitcell

The cell is 9.96 um wide and 4.52 um tall. Every transistor lies with its gate along the row, so that current flows
up the column. From the bottom up the cell holds the access devices, then the pull-downs, then the pull-ups in the
n-well along the top edge. The core is drawn in two halves, M5, M1 and M3 on the left for q and M6, M2 and M4 on the
right for qb. The right half is the left half shifted by 3.76 um, so each pair has the same orientation, the same
shapes and the same neighbours above and below. The halves differ only beyond the end caps of the gates, where the
next poly in line lies at different distances (for M2 it is the gate contact of M8, 0.21 um away). The read buffer takes the right end, with M7, M8 and M10
stacked and M9 in the well. M8 and M10 share the n10 diffusion while they are equally wide.

The cell is mirrored about each of its edges, and each edge carries contacts that the neighbour shares.

| edge | shared with | contents |
|---|---|---|
| bottom | the cell below | drain contacts of M5, M6 and M7 on wbl, wblb and rbl |
| top | the cell above | n-well, n-tap and the vdd line; the well reaches 0.33 um past the edge to enclose the n-tap |
| left | the cell to the left | gate contact of M5 with its wwl via, a p-tap with its vss via |
| right | the cell to the right | gate contacts of M7 and M10 with the rwl via |

The read bit line therefore sees one drain contact for every two cells. Each cell also has a second p-tap where its
right half starts.

| layer | direction | nets |
|---|---|---|
| li1 | local | q, qb, qbb, gate links, tap contacts |
| met1 | up the column | wbl, wblb, rbl, qbb from M8 to M9, via pads |
| met2 | along the row | wwl, rwl, vss, vvdd, vdd, and qb back to the gates of M1 and M3 |

q reaches the gates of M2 and M4 in li1, while qb has to cross the left half in met2. That is why qb carries more
wire than q (4.3 against 2.4 fF).

## Row header and array

Each row_header is one PMOS, 16/0.35 um now, in its row's half of the n-well band at the left end of the row. Its gate
contact, flt, is at the far left. Two met1 straps between the headers and column 0 join every vss line and every vdd
line. Even rows and columns are placed as drawn and odd ones mirrored, so row r has its bit line edge at the bottom
when r is even. The array with headers and straps is 179.6 by 72.9 um (13,097 um2), and the cells take 159.4 by
72.3 um at their 9.96 by 4.52 um pitch (make layout at commit 5e522a9).

| ports | layer | pin |
|---|---|---|
| wbl0..15, wblb0..15, rbl0..15 | met1 | bottom end of each column |
| rwl0..15, wwl0..15 | met2 | left end of each row |
| flt0..15 | met1 | gate contact of each row header |
| vdd, vss | met1 | bottom end of each strap |

![sram_array](sram_array_layout.png)

## Extracted wiring

The table gives the capacitance that Magic extracts on each line, coupling to every other net included, from
`signoff extract signoff/sram_array.toml sram_array` summed by `python3 tools/line_caps.py --cell
build/extracted/bitcell10t.spice`, at commit 5e522a9. Device junctions and gates are not in it. The single-cell
benches simulate the extracted cell, which carries its own share of each line, and put only the rest of the line
in the bench.

| line | whole line | one cell's share | first estimate |
|---|---|---|---|
| rbl | 14.1 fF | 0.89 fF | 16 fF (1 fF a cell) plus 10 fF of route to the column |
| wbl, wblb | 15.7 fF | 1.07 fF | 16 fF (1 fF a cell) |
| rwl | 35.6 to 35.8 fF | 2.32 fF | 22.4 fF |
| wwl | 30.2 to 36.1 fF | 1.87 fF | 22.4 fF |
| vvdd | 46.4 fF | 2.45 fF | 22.4 fF |
| flt | 1.2 fF, header gate aside | | 4 fF |

The word lines and vvdd are heavier than first estimated, because each is a met2 line of about 160 um with a via
stack in every cell. vvdd couples 26.3 fF to the vdd line beside it, and rbl 2.5 fF to the rbl of the mirrored
column next to it. wwl of rows 0 and 15 is lighter because it has no mirrored row beside it. Inside each cell q
carries 2.4 fF of wire and qb 4.3 fF, since qb crosses the left half in met2.

## Column periphery

Below the array each column has a read_column and under it a write_driver, both one column wide and drawn by
their own scripts, layout/read_column.tcl and layout/write_driver.tcl. `make layout` runs them after the array,
because each script reads the column pitch and the x of wbl0, wblb0 and rbl0 from the array's GDS (the pitch is the
mean of the x of rbl0 and rbl1, since odd columns are mirrored). Like the array, odd columns take the blocks
mirrored. Each block's top edge is its y = 0, so read_column sits at the array's origin and write_driver at the
read column's bottom edge. tools/stack_columns.py places the array over all 32 blocks for the figure below and for
the area, and prints both.

| block | width | height | devices |
|---|---|---|---|
| read_column | 9.96 um | 8.26 um | 20 |
| write_driver | 9.96 um | 4.39 um | 4 |

The column periphery is 12.65 um high, and the array with its columns takes 179.6 by 85.3 um (15,315 um2, against
13,097 um2 for the array alone, make layout at commit 1c71998).

![Column 0 under rows 0 and 1](column_layout.png)

### Read column

rbl comes down from the array at its own x and meets the keeper drain, the precharge drain and both sense gates
within about 4.8 um of met1, 0.23 um wide, since every femtofarad on rbl costs about 3 ns of read. The precharge
(low-Vt) and the keeper (standard Vt) cannot share a diffusion, which is what sets that length. The upper band holds
the rbl group, the latch_en inverter, the pass gate and the latch, with the PMOS row on top in the n-well. The
lower band holds the buffer, the dout stage and the clamp. The latch's forward inverter and the hold pair's outer
devices all have their gate contacts on the left, so the two halves of the loop are drawn alike. The series pairs
share their middle diffusion, so the script stops if a pair is resized to two different widths.

The keeper sits 0.32 um from the right edge, so that its p-implant stays 0.38 um from the mirrored keeper's, and
the forward gate contacts sit 0.33 um from the left edge, so that their nitride cut stays 0.27 um from the mirrored
column's. Neither shows in the block's own DRC, only with the columns abutted (see Checks).

### Write driver

The two inverters are stacked, the NMOS pair on top and the PMOS pair in the n-well below, each pair on one
diffusion with its supply in the middle. All four gate contacts line up on the right, where din runs down to the
bottom edge. The taps sit beside dout at the right. The n-well spans the full width, so it joins the mirrored
neighbours'. Note that the kit's SRAM library, which is on Magic's default search path, has a cell named
write_driver, so layout/primitives.tcl limits the search path to our own folder.

### Pins

| block | ports | layer | pin |
|---|---|---|---|
| read_column | rbl, wbl, wblb | met1 | top edge, at the array's x (rbl 9.365, wbl 1.71, wblb 5.47 um) |
| read_column | dout, wbl, wblb | met1 | straight through the bottom edge (dout at 7.6 um) |
| read_column | precharge_b, latch_en, hold | met2 | full-width lines at y -0.51, -1.10 and -4.70 um |
| read_column | vddp, vss | met2 | full-width lines, two each (vddp -2.135 and -5.675, vss -4.225 and -7.765 um) |
| write_driver | wbl, wblb, dout | met1 | top edge, at the same x |
| write_driver | din | met1 | bottom edge at 6.4 um |
| write_driver | vddp, vss | met2 | full-width lines |

wbl and wblb pass through read_column, and dout through write_driver, as ports of both schematics, so LVS holds the
routes and the extraction carries them into every bench.

## Checks

`signoff run signoff/sram_array.toml --only drc,lvs,pex` finds no DRC error in the kit's KLayout deck or in Magic's
full rules, matches all 2,576 devices, and extracts the capacitance (parasitics "c"). The row array_checkerboard of
the locked limits runs the bench array_rows on the extracted array with the periphery as schematic. The planted fault
tests/faults/mirrored_bitline_pins.patch swaps the wbl and wblb pins of the mirrored columns, and LVS catches it.

`signoff run signoff/bitcell10t.toml` checks the lone cell the same way (both DRC decks clean, LVS matched) and
holds its locked row cell_write_far, the write of row 15 with sixteen extracted cells behind the schematic
periphery. In the CI run of commit 5e522a9 it wrote in 217.9 ns at ss_cold without mismatch, against 250 ns.
signoff/sram16x16.toml gives the cell the same layout, so hold_snm, write_far, write_float and column_read simulate
it extracted. The array extraction stays flat, so the array's benches are not affected by the lone cell.

Both figures are drawn by `make layout-plots` (tools/plot_layout.py in KLayout) from the GDS that `make layout`
writes. The array figure leaves out li1, met2 and the labels, to keep the tiling readable.

`signoff run signoff/read_column.toml` and `signoff run signoff/write_driver.toml` check each block alone (both DRC
decks, LVS, extraction) and hold its locked row, column_read_access and driver_write_far, with the rest of its bench
as schematic. The abutted columns are checked by hand on the output of tools/stack_columns.py, with the kit's
KLayout deck (sky130A_mr.drc, feol and beol) and Magic's full rules on the flattened cell. At commit 1c71998 KLayout
finds nothing, and Magic finds only what it finds on the array alone with the same script, at the row headers. The
first pass found the two cases of the read column above, on the mirrored edges.

