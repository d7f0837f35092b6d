Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second set of
cases came from a later reading of both, and a third from a review of the corners and the drawn array, simulated
on the cells of that time. Each case below held for the design as it then stood. The fix is in the design, and the
last column names the bench or test that covers it. Benches are run by ``signoff run
signoff/sram16x16.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Write of a one into row 15: float_en fell at P4 and wwl at P5, so the cell could not settle within 250 ns
     - critical
     - float_en falls at mid P2 and wwl_en at P4, so vvdd is restored a phase and a half before the word line falls
     - write_far (row write_far, every corner and mismatch), control_smoke (row float_before_wwl)
   * - Standard-Vt PMOS (0.86 V) and a high-Vt periphery header are deep in sub-threshold at 0.6 V, and vddp sags
       on the precharge refill at ss_cold
     - critical
     - low-Vt PMOS on the access and restore paths, a 300 um low-Vt header with 5.4 pF of MIM on vddp, sized on its
       own bench
     - periphery_wake (row periphery_wake_time), march (row read_access)
   * - One kit inverter before each non-inverting level-down inverted every control in the benches
     - critical
     - benches drive the macro through sky130_fd_sc_hd__buf_2
     - macro_rig, function (rows function_tt and function_corners)
   * - Unread cells leak rbl at hot corners, and rbl floated from P0 to P4 without a keeper
     - major
     - precharge held until P1, a keeper on rbl, low-Vt M9 and a long M10
     - column_read (rows column_lone_one and column_lone_zero), function
   * - Wake counted 4 phases while vddp needed 300 ns, so ready came before vddp was up
     - minor
     - the wake counts 10 phases (625 ns) with hold high
     - sleep (rows sleep_errors and wake_read), periphery_wake
   * - Standard-Vt long pull-ups against 0.55 V NMOS left the core without bistability at 0.4 V
     - critical
     - low-Vt core, sized on the single-cell butterfly at all five corners
     - hold_snm (row hold_snm_0v4, 100 samples at each corner)
   * - The retention bench had no defined cell state, and a decoupling capacitor draining through the header could
       flatter the mean
     - major
     - every storage node is set by nodeset, and the figure is refused unless the last 2 us agree with the 2 us
       before within 5%
     - retention (row retention_current), tests/test_retention.py
   * - CI time on the plan's own per-run figures was at least 36 minutes on 8 cores
     - major
     - short block benches, KLU and device bypass in the whole-macro decks
     - the CI run time, printed by .ci/run
   * - Mismatch rows without corners ran at typical alone
     - major
     - the mismatch rows list all five corners
     - hold_snm_0v4, hold_snm_0v3, write_far
   * - The write was budgeted at sf, the easiest write in this PDK
     - major
     - the write is sized at fs_cold and ss_cold
     - write_far at every corner with 30 samples
   * - A write that changes one bit of a row fails where a whole-row write passes: only that cell discharges the
       floating vvdd, while the bit lines of the other 15 high nodes feed it
     - major
     - access devices three times the pull-up width, and write_far changes a single bit in each direction while
       the other 15 are rewritten unchanged
     - write_far (t_write_ns is the slower direction)
   * - The keeper was sized at fs_hot, and no bench read a lone value against 15 leaking cells at sf_hot
     - major
     - standard-Vt keeper checked at every corner with the worst column, and a function pattern in which columns 0
       to 7 hold a lone one and columns 8 to 15 a lone zero
     - column_read at every corner, function at every corner
   * - The tile could not tell when sleep had been entered and the supply could be lowered
     - major
     - a registered asleep output, set once sleep is high; the supply may be below 0.6 V only while asleep is set;
       ready is high only when a request will be taken
     - sleep (the measurement fails the run if vdd drops while asleep is low)
   * - Read access had 7 ns of margin at ss_cold, and 5 fF more on each rbl pushed the march past 200 ns, so the
       extracted array would miss the limit
     - critical
     - M8 and M10 widened, the dout stage shortened, and the read word line launched half a phase ahead of the
       precharge release so that rbl discharges from P1 at full current
     - march on the extracted array (row read_access), column_read (rows column_read_slowest and
       rwl_before_release in control_smoke)
   * - Read access was never run under mismatch, and 4 of 20 lone-zero reads at ss_cold took over 200 ns
     - critical
     - the changes above, with a column bench through the real row path from the P0 edge
     - column_read with 20 samples at ss_cold, fs_cold and sf_hot (row column_read_slowest)
   * - The 1 pF reservoir held vvdd within 5 mV while the row floated, so the write passed on sizing alone and the
       float did nothing
     - major
     - reservoir removed, the row float moved to mid P0 to mid P2 so that the row supply is restored before the
       word line falls, and the access devices sized so that the write at fs_cold needs the float
     - write_far (single-bit and whole-row writes, 30 samples a corner), write_float (row write_needs_float)
   * - dout fought its clamp while hold was high with vddp up in the wake
     - minor
     - the dout stage is a NOR of the latch output and hold
     - control_smoke (row dout_held_low)
   * - Retention current at 70 C was not stated
     - minor
     - a printed row at 0.4 V and 70 C at tt and ff_hot
     - retention (row retention_hot)
   * - CI took 182 CPU-minutes before the layout and its extracted benches were added
     - major
     - step limits and saved vectors per deck, looser tolerances and no operating point in the whole-macro decks,
       smaller block benches (the first digital tile clocks voided the cosimulation; the one of finding 34 below
       holds)
     - the CPU time printed at the end of .ci/run
   * - write_far left out the drawn cell's storage-node wire (2.1 fF on q, 3.8 fF on qb); with it, 30 samples at
       ss_cold wrote in up to 255.7 ns
     - critical
     - the drawn cell is written alone and simulated extracted in every single-cell bench, with only the wire
       beyond it in the bench; the core was widened at its ratios (pull-downs 2.4/0.5, pull-ups 1/1, access
       1.1/0.5), which speeds the restore. Ending the float at P2 failed single-bit writes at fs_cold and was
       dropped. The 225 ns aim is missed (242.0 ns worst), mean plus 4 sigma is 245.2 ns
     - write_far (30 samples at every corner) and cell_write_far in the bitcell10t configuration; write_float
       (row write_needs_float)
   * - Hold SNM at 0.4 V is worst at fs and 70 C, a case outside the five corners, with a 4.8 mV margin
     - major
     - hold_snm runs at 0 and 70 C at every corner; the wider core gives 46.7 mV at fs and 70 C. Wider pull-downs
       reach 48 mV only by pushing the write past 250 ns, so the 48 mV aim is missed by 1.3 mV. The 0.3 V stretch
       row stays missed after three recorded attempts
     - hold_snm (rows hold_snm_0v4 and hold_snm_0v3, 100 samples at each case)
   * - The sense inverter's comment put its trip point 120 mV below vddp; column_read had no rbl-to-rbl coupling;
       a sample whose latch started in the state the read ends in was timed as -151.8 ns
     - minor
     - DC trip points in the comment and in the model; 2.5 fF between the two bit lines; latches start opposite
       and a bit already in its final band at P0 fails the sample. The negative time came from a real fault: at fs
       and 70 C the latch lost a held zero in 10 of 300 samples, mended by a 1 um forward NMOS
     - column_read (rows column_read_slowest and column_read_slowest_fs_70c, 20 samples)
   * - The model was compared on a read in which bits already low do not move
     - minor
     - the model's read case writes and reads the inverse word first, and its write and retention parameters come
       from block simulations in the same bench
     - model (row model_agreement)
   * - dout is not held across sleep, since its latch is on vddp, while the integration notes said it was
     - minor
     - the integration notes and the datasheet say that dout is not valid from sleep entry until the first read
       after wake
     - sleep (every row read after wake)
   * - This table claimed a digital tile clock as a cost fix, though it had been reverted, and CI cost was quoted
       from a loaded machine
     - minor
     - the row now says what is in the code, and the design notes give each bench's cost with the machine's load
     - the CPU time printed at the end of .ci/run
   * - The write word line cannot move earlier, because the decode settles in 34.5 ns and a wwl raised at mid P0
       could glitch the previous row
     - note
     - wwl_en stays at P1 to P4; write time was sought on the restore side
     - control_smoke (row float_before_wwl), write_far
   * - The lone cell failed Magic's well rules, because its n-tap on the top edge lay half outside its own n-well
     - minor
     - the well reaches 0.33 um past the top edge, inside the mirrored neighbour's well in the array
     - drc of the bitcell10t and sram_array configurations
   * - The planted standard-Vt M7 stopped failing model_agreement once the model and the transistor read shared
       the drawn cell, because the model now follows the slower read
     - minor
     - the fault is drawn too (make layout) and caught by the lone-zero read at ss_cold; it still moves the
       model's read current from 953 to 241 nA
     - the faults check (spec:column_lone_zero)
   * - The write rig had the array alone on each bit line, so the route of wbl and wblb through the read column
       to the driver was in no write bench, and rbl sat on a 100 kohm resistor
     - minor
     - wbl and wblb are feed-through ports of read_column, and dout of write_driver, in both schematics and the
       macro's instances; the rig takes the sixteen read columns, precharging rbl
     - write_far with both blocks extracted (rows write_far and driver_write_far), lvs of both blocks
   * - ``load write_driver`` in Magic read the kit's SRAM library cell of that name instead of drawing ours
     - major
     - Magic's search path is our own folder only (layout/primitives.tcl)
     - lvs of the write_driver configuration
   * - Mirrored read columns had their keepers' p-implants 0.23 um apart across the right edge and their forward
       gates' nitride cuts 0.19 um apart across the left edge, though each block alone was clean
     - minor
     - keeper 0.32 um and forward gate contacts 0.33 um from the edges
     - the kit's KLayout deck and Magic on the stacked array and columns (tools/stack_columns.py), run by hand
       at commit 1c71998; the macro's top cell will carry this check in its own configuration
   * - rbl from the array to the sense gates is 4.8 um of met1, because the low-Vt precharge and the standard-Vt
       keeper cannot share a diffusion
     - note
     - kept 0.23 um wide and narrow of pads; 1.44 fF extracted against the 10 fF of route first estimated
     - column_read (rows column_read_slowest and column_read_access)
   * - The hold pair's inner devices (hold_p2, hold_n2) take their gate contacts on the right, unlike the forward
       inverter and the outer hold devices
     - note
     - the loop's two inverters (forward pair, hold_p1 and hold_n1) are drawn alike; the inner devices are the
       latch_en switches, whose mismatch does not bias the loop
     - column_read (row column_read_slowest_fs_70c, 20 samples, where a held zero was once lost)
   * - With the drawn read column, rbl lost its 10 fF route estimate, and the planted standard-Vt M7 read the lone
       zero at ss_cold in 291 ns, late but right, so column_lone_zero no longer caught it
     - minor
     - the entry on column_lone_zero stays as a listed miss in signoff/pending; a second entry holds the same
       patch to the read time (412.5 ns against 200 ns in its own run)
     - the faults check (spec:column_read_slowest, entry read_buffer_standard_vt_slow)
   * - The array's flt pins sat on the row-header gate contacts, 0.6 um inside the array, where an abutting row
       slice could not reach them; and the slice's n-well (vddp) would have met the header well (vdd)
     - major
     - a met1 strip takes each flt to the array's left edge; the slice keeps its well 1.27 um from its right edge
       and puts its three sleep clamps, NMOS only, in that margin
     - drc and lvs of the sram_array and row_decoder configurations, and the sixteen slices stacked at the array's
       edge, checked by hand with the kit's KLayout deck and Magic at commit fc03007
   * - row_decoder.sp carried eleven ideal wire capacitors and no sleep clamps, so its leaves could not be drawn or
       matched
     - major
     - rowdec_row holds its three clamps with hold as a port; the predecode and enable wire between the blocks
       is an estimate in the benches until the top cell draws it, and each bench with one slice carries the drawn
       slices' extracted wire for the others
     - lvs of the row_decoder configuration; write_far, column_read and control_smoke
   * - A level-down with its n-well at the top edge would sit 0.2 um below the write driver's well, against the
       1.27 um that two separate wells need
     - minor
     - the level-downs keep their NMOS row on top, 0.55 um from the driver's well
     - the kit's KLayout deck and Magic on level-downs under write drivers, mirrored, run by hand on the
       predecode_leveldown branch
   * - The header's 15 um switch fingers had an n-tap at one end only, 15.1 um from their far ends (LU.3 in Magic;
       the KLayout deck does not check it)
     - minor
     - an n-tap rings the switch on three sides
     - drc of the periphery_header configuration
   * - The header's extraction counts the plates' met4-over-met3 overlap on top of the MIM devices (309.5 fF from
       vddp to vss), so header_wake at ss_cold reads 224.2 ns against 211.2 ns on the schematic
     - note
     - kept, since it errs on the slow side; the wake has 1,276 ns to the locked 1,500 ns and 401 ns to the
       625 ns of the wake's ten hold phases
     - periphery_wake (rows header_wake and periphery_wake_time)
   * - The retention deck instantiated the macro without including row_decoder.sp, which no configuration lists
       once the decoder's leaves are the listed cells, so ngspice stopped on an unknown subcircuit
     - minor
     - every deck that instantiates the macro includes the decoder's level
     - retention (rows retention_current and retention_hot)
   * - With the drawn decoder the march read at ss_cold went from 137.7 to 153.5 ns: the predecoder's address
       lines and inverses, 0.5 um apart on met2, coupled about 2 fF to neighbours that move the other way on an
       11 to 00 change, and 1/0.84 um inverters drove the inverses, on a decode that settles after rwl_en
     - major
     - address lines 1 um apart, true lines first, and address inverters at 2/2 um: 149.3 ns, inside the 170 ns
       budget; the rest and the next levers are in the design notes (Layout)
     - march (row read_access at every corner), column_read (row column_read_slowest)
   * - With the header drawn, the planted polarity slip in circuits/periphery_header.sp alone no longer reached
       any bench, since every bench simulates the header's extraction
     - minor
     - the entry stays as a listed miss in signoff/pending; a second entry plants the slip in the drawing too,
       matched by LVS against the patched schematic (480.5 nA asleep at tt against 50 nA, by hand)
     - the faults check (spec:retention_current, entry periphery_header_polarity_drawn)
   * - With every leaf drawn, sram16x16 and sram_array had 13 whole-macro runs of 1.6 GB in flight beside the
       other configurations, and the kernel ended two array_rows runs
     - major
     - make signoff holds sram16x16 to 8 runs, sram_array to 2 and every other configuration to 1
     - the CI run of commit b101619 (peak memory in the design notes, Benches)
   * - Finding 34: a CI machine may have 2 cores and 120 minutes a run; the clean run of 249b1dd took 269.4
       CPU-minutes, and an idle tile-clock period cost about 40 time points after the analog clock's edge corners
     - major
     - the tile clock made in the digital domain of ngspice, with the driver's output delay (25 ns) above the 20 ns
       step limit so that d_cosim never cuts a step back; write_far back to back, timed by interpolation with a
       5 ns step limit. The run is still above 150 CPU-minutes; the levers tried and their cost are in the design
       notes (Benches), and the item stays open in signoff/pending with its best figure
     - the CPU time printed at the end of .ci/run (CI run of 12b5f64, cost table in the design notes) and the
       ci_cost row of signoff/pending
   * - Finding 36: the cost work aimed at 200 CPU-minutes while the margins and the top cell each add to the run
     - major
     - the cost work aims at 150 CPU-minutes and each later piece of work at most 25 more; the design notes give
       each bench's cost from the clean run
     - the cost table of the CI run of 12b5f64 in the design notes (Benches) and the ci_cost row of signoff/pending
   * - Finding 37: every configuration starts at once with every core, so 13 whole-macro runs of 1.6 GB could be
       in flight, and the top cell's configuration would add five
     - major
     - make signoff gives sram16x16 8 runs at once, sram_array 2, sram16x16_top 2 and every other configuration
       1, each at most the core count: at most 12 whole-macro runs at any core count
     - Makefile (CONFIG_JOBS) and the peak memory of the CI run of 12b5f64 in the design notes (Benches)
   * - With the clock's breakpoints gone, chgtol = 1e-13 read the march at tt 6% slow, and abstol = 1e-10 the first
       read after the wake at ss_cold 4.1% slow, against the same decks with the kit's tolerances and a 2 ns step
     - major
     - chgtol = 2e-14 and the kit's abstol = 1e-12: every read and wake of function, march, sleep and array_rows
       within 1% of the reference at tt and ss_cold
     - by-hand reference runs in the design notes (Benches, Charge tolerance and Absolute tolerance); march and
       sleep (rows read_access and wake_read)
   * - With the driver's 25 ns output delay, the model bench's transistor read ended before the driver's done and
       control_smoke's fixed held-dout window counted the fall of dout (CI run of 7d31b36)
     - major
     - the transistor read's stop adds the driver delay, read from the rig's driver_delay parameter, and
       control_smoke's window opens at 2.945 us, after hold rises with the delay
     - model (row model_agreement), control_smoke (row dout_held_low)
