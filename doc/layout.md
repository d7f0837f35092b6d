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
| flt0..15 | met1 | left end of each row, a strip to the gate contact of its row header |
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

## Row periphery

Left of the array each row has a rowdec_row slice, drawn by layout/rowdec_row.tcl at the array's row pitch (the
script reads it from the array's GDS) and mirrored on odd rows as the array is. The slice's right edge meets the
array's left edge, where rwl and wwl arrive on met2 and flt on met1 at the heights of the array's pins. The slice
holds the row select (a NAND2 of its two predecode lines and an inverter), a NAND2 and an inverter for each of rwl,
flt and wwl, in that order from left to right, and the row's three sleep clamps. The NMOS sit in two rows over a
p-tap on the bottom edge and the PMOS in two rows under an n-tap on the top edge, so that mirrored slices share
their taps, their n-well and their supply rails, as the array's rows do. Each inverter is drawn as two fingers
with its output strip between them.

The slice's n-well is on vddp and the array's on vdd, so the right 1.27 um of the slice has no n-well. The three
clamps, which are NMOS only, sit in that margin. vddp, vss, rwl_en, wwl_en, float_en and hold run on met1 from the
bottom edge to the top edge, so that the sixteen slices join them with no wire of their own. plow and phigh are
met2 pins on the left edge, where the eight predecode lines of the top cell will reach them. The slice is 34.455 by
4.52 um, and the sixteen slices form a column 34.455 um wide beside the array. tools/stack_columns.py places them
there for the figure below and for the area.

The two predecoders, rowdec_predecode, are drawn by layout/rowdec_predecode.tcl. No pitch binds them, since they
sit below the column of slices. From the top down, each holds its output NMOS, the output PMOS, the NAND PMOS and
the NAND NMOS, the two middle bands in one n-well. The two address inverters come first, then the four decode
slices at a 3.5 um pitch. The address lines and their inverses run on met2 under the bands, 1 um apart with the true
lines first, because the decode settles after rwl_en rises and its delay adds to the read (design notes, Layout).
The inputs x0 and x1 leave on met1 at the bottom edge, and the outputs p0 to p3 at the top edge, where the predecode
lines start. The block is 21.42 by 10.515 um.

![Row slices of rows 0 and 1 at the array's left edge](rowdec_row_layout.png)

![rowdec_predecode](rowdec_predecode_layout.png)

## Level-downs

layout/level_down.tcl draws the three level-down cells, level_down, level_down_x2 and level_down_x4, and writes
each to a GDS of its own. The three are 7.2 um wide and differ only in height (3.11, 4.39 and 6.95 um), because
the output devices of the stronger cells are 2 um fingers stacked on shared strips. Each cell has its NMOS row on
top and its PMOS row below, in an n-well over the full width. The input stage is on the left, with in leaving at
the bottom edge, which faces the 1.8 V domain. The output devices are on the right, with out leaving at the top
edge at x = 6.4 um. vsup and vss run on met2 over the full width, so cells placed side by side in a strip join
them.

Each din has its own level-down under its write driver, so the plain cell keeps to the column. Its out pin lies
under the write driver's din pin, and it stops 0.4 um short of the dout wire at x = 7.6 um, which runs beside it
to the macro's edge. The write driver's n-well ends 0.2 um above its bottom edge, too close for a second well, so
the level-down keeps its NMOS row on top, 0.55 um from that well. In the strip, the cells on vdd (sleep and hold)
and those on vddp must stand 1.27 um apart, with their vsup lines broken between them, because each cell's well
and vsup line run the full width.

| cell | level-down of | size | devices |
|---|---|---|---|
| level_down | addr, din, sleep, hold | 7.2 by 3.11 um | 4 |
| level_down_x2 | precharge_b, latch_en | 7.2 by 4.39 um | 4, output in two fingers |
| level_down_x4 | rwl_en, wwl_en, float_en | 7.2 by 6.95 um | 4, output in four fingers |

![level_down](level_down_layout.png) ![level_down_x2](level_down_x2_layout.png)
![level_down_x4](level_down_x4_layout.png)

## Periphery header

layout/periphery_header.tcl draws the header as a column of its own, 31.86 by 96.4 um, for the left edge of the
macro. The three 30 by 30 um MIM plates of the vddp decoupling are stacked up the column on met3 and met4, and the
devices under them stop at met2. The twenty 15/1 um switch fingers are stacked at a 1.29 um pitch, sharing their
source and drain strips, with their gate contacts down the left joined by a met1 gate line. An n-tap rings the
switch on the other three sides, since with a tap along one end only the far end of each finger lay 15.1 um from
it. The gate driver sits in a 7 um band under the switch. The devices fill only the lower 36 um of the block.

Each source and drain strip has a full-length row of contacts under a 0.5 um met1 strip, and these join four met2
stripes of 3.3 um, two on vdd and two on vddp in turn. Below the switch the vdd stripes meet a spine that feeds the
4 um vdd strap to the bottom edge, and above it the vddp stripes meet a 2 um spine that feeds the vddp strap on the
right edge. The plates are turned so that their bottom-plate contacts (vss) run along the left edge over the met2
vss strap, and the top plates reach vddp through a met3 island 1.4 um above them, because other met3 must stay
1.34 um from capm and the 1.2 um gaps between the plates leave no room for it. Whatever the top cell draws on met3
next to the header must keep 1.14 um from its right edge and 0.54 um from its bottom edge for the same rule.

![periphery_header, devices and met2 (the plates are left out)](periphery_header_layout.png)

### Pins of the row periphery, level-downs and header

| block | ports | layer | pin |
|---|---|---|---|
| rowdec_row | rwl, wwl | met2 | right edge, at the array's heights (1.27 and 0.395 um on row 0) |
| rowdec_row | flt | met1 | right edge, at 3.61 um on row 0 |
| rowdec_row | plow, phigh | met2 | left edge, at 1.52 and 0.835 um |
| rowdec_row | vddp, rwl_en, float_en, wwl_en, vss, hold | met1 | full-height lines at x 0.3, 6.485, 12.75, 21.335, 29.975 and 33.36 um |
| rowdec_predecode | x0, x1 | met1 | bottom edge, x 0.4 and 3.6 um |
| rowdec_predecode | p0, p1, p2, p3 | met1 | top edge, x 9.275, 12.775, 16.275 and 19.775 um |
| rowdec_predecode, level-downs | vddp or vsup, vss | met2 | full-width lines |
| level-downs | in | met1 | bottom edge, x 0.4 um |
| level-downs | out | met1 | top edge, x 6.4 um |
| periphery_header | sleep | met1 | bottom edge, x 10.6 um |
| periphery_header | vdd | met2 | bottom edge, a 4 um strap at x 13.0 to 17.0 um |
| periphery_header | vss | met2 | a 1.4 um strap up the left edge |
| periphery_header | vddp | met2 | a 2 um strap up the right edge |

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

`signoff run signoff/row_decoder.toml`, `signoff run signoff/level_down.toml` and `signoff run
signoff/periphery_header.toml` check the row slice and the predecoder, the three level-downs and the header in the
same way, each with its locked rows on the write rig, column_read or periphery_wake, and the rest of the bench as
schematic. The sixteen slices abutted at the array's left edge were checked by hand on the output of
tools/stack_columns.py with the kit's KLayout deck (no marker; with the slices moved 0.3 um into the array it reports
two nwell.2a, so the deck does see the abutment) and with Magic's full rules (only the markers that it also finds on
the array alone, at the row headers). The level-downs were checked the same way beside their mirror images, in a
strip and under the write driver, and the predecoder beside its mirror image, with nothing found.

