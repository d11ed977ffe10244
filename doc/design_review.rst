================================
sram64x4 Design Review Findings
================================

1. Review Table
===============

The findings against the sram64x4 plan are listed below with the case that
fails, its severity, the fix that was taken or the reason for none, and the
test or sign-off run that covers the finding. Findings R1 to R7 come from the
first review of the plan. Cases C1 and C2 come from the second review of the
plan, which was made by reading only. P1 was found in the project's own
benches, S1 and S2 in drawing and characterising the sense amplifier, and W1
in checking the write-driver sizing against the extracted bit slice. W2 and
W3 come from the review of the landed cells, which read the cells, slices
and benches and re-derived their figures with benches of its own. D1 and P2
were found in building and simulating the array core. A1 and A2 were found
in timing the clocked control on the extracted macro. M1 to M7 come from one
reviewer's reading of the control and its clocking, which differ from the
plan (the input registers are clocked by the gated clock and CS is not
registered), made with ngspice probes of the macro schematic. M8 to M11
come from a second reading of the control as built, made the same way.
M12, M13 and P3 were found in building the pattern bench and searching
the shortest cycle on the extracted macro. M-A is the finding of the
review of the macro that joins M8, M9 and M12, and M-B to M-E are the
other findings of that review. M-F was found by applying the input timing
figures together on the extracted macro. M14 comes from building its
fix, and the rows from M15 on from one reviewer's reading of the control
that the fix gave, made with ngspice probes of the macro schematic and
the stand-in core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - SLEEP rising during a write forces the word line low and loses the
       write. With CLK held high through sleep, SLEEP falling acts as a clock
       edge and starts a cycle on floating bitlines.
     - high
     - Latch-based clock gate (sky130_fd_sc_hd__dlclkp), SLEEP entry deferred
       until a running cycle has reset, wake-ready enabling the clock only
       after the array supply has recovered, and SLEEP setup and hold in the
       datasheet.
     - Specification row modes (bench modes). Not built yet, and listed in
       the pending list as ``sram64x4:spec:modes``.
   * - R2
     - The clamp holds the array supply at 1.13 V (ff, 1.62 V, 125 C). The
       first read after wake then upsets half-selected cells of its row, and a
       bench that checks only the four DOUT bits of one read passes it.
     - high
     - The wake bench reads the complement word before sleep and rereads all
       four words of the row and one other row, and prints no figure unless
       every read is right. Wake-ready waits until the array supply is within
       100 mV of VPWR.
     - Specification rows wake and wake_droop. Not built yet
       (``sram64x4:spec:wake``, ``sram64x4:spec:wake_droop``).
   * - R3
     - The macro benches as first planned need at least 68 minutes of a
       2-core CI run.
     - high
     - Access and wake benches start from an initial condition and simulate
       at most three cycles, the pattern test runs at each corner's own
       minimum cycle, leakage takes its three patterns in one run, each fault
       rebuilds only its cell, and the macro is extracted with capacitance
       only in CI.
     - The CI wall time printed by every CI run, and the 2-core timetable
       (CI timetable, section 2), which names its run. The pattern bench
       runs at each corner's shortest passing cycle plus 5 %, the
       extracted benches keep only the nets that their checks read, and
       the test suites run two at a time (CI timetable, section 5). The benches run with the parser and solver settings of
       P2.
   * - R4
     - A StrongARM latch with minimum latch devices has about 190 mV of offset
       sigma whatever its input pair, and a single Pelgrom coefficient
       understates small SKY130 devices by three times or more.
     - high
     - The offset is budgeted as a sum of variances over the input pair,
       latch pairs, tail and reset devices from a measured sigma table, with
       a design target of 12 mV.
     - Specification row sa_offset in every sign-off run. The worst sigma of
       the extracted amplifier is 9.97 mV at ff and 125 C (40 samples, the
       ``signoff run`` of section 3), against the 15 mV limit. Test
       offset-budget-1 compares the budget with 40 Monte Carlo samples at tt
       and 27 C (9.89 mV against 11.50 mV), and the sizing note (section 9)
       gives the table and budget. The fault shrink_sa_input must fail
       ``spec:sa_offset``.
   * - R5
     - A sampled row without a corners list runs at the typical corner
       alone, so ss at 1.62 V is never judged for the offset.
     - medium
     - The locked rows name the corners tt, ss and ff for every sampled row.
     - The sa_offset items of the sign-off report, 40 samples at each of the
       six points (tt, ss and ff at -40 and 125 C, 240 samples), in every
       sign-off run; section 3 gives them. The stretch rows read_snm_mismatch
       and sa_offset_spread run at the same six points.
   * - R6
     - One access device widened to 0.90 um (PG/PD 1.07) leaves read SNM at
       191 mV, so a fault just past the pull-down width is not caught by the
       100 mV row.
     - medium
     - The planted fault widen_access sets one access device to twice the
       pull-down width read from the sizing file. The sizing note records the
       access width at which read SNM falls below 100 mV.
     - The ``[[fault]]`` entry widen_access, which must fail
       ``spec:read_snm`` in every sign-off run, and the access-width sweep of
       the bitcell sizing note (section 7). In that sweep read SNM falls
       below 100 mV at an access width of 1.17 um (1.385 times the pull-down
       width) at ff and 125 C, and the planted fault reads 0 mV there.
   * - R7
     - The flip-flop clock-to-output at ss is 0.65 to 0.74 ns, not 0.6 ns. A
       write driver that only pulls low leaves a data line at 0 V, which
       shares charge into the next read.
     - low
     - The access budget is 3.25 ns against 6 ns, and the data lines are
       precharged with the bitlines.
     - Specification row access on the extracted macro at tt, ss and ff at
       -40 and 125 C, whose bench reads right after a write (datasheet of
       the control and macro, section 5, whose stage table gives the clock
       gate's and the cycle flop's share at ss and 125 C). The pattern row is not built
       yet (``sram64x4:spec:pattern``). The decode share of the budget,
       0.8 ns at ss, is held by the project row decode_time on the extracted
       array core. The data-line precharge is covered by the project row
       slice_errors on the extracted bit slice, whose bench reads right
       after writes of the opposite value, and by the fault
       drop_data_precharge, which must fail that row (datasheet of the
       column periphery, section 9).
   * - S1
     - The sense amplifier takes 478 to 1242 ps from SAE at half supply to
       OUT at half supply with a 90 mV input split (ss and 125 C slowest),
       against the 0.5 ns that the plan's access budget gives the sense
       amplifier and output latch.
     - medium
     - None in the amplifier: a faster latch (ln 1.0/0.5 um, tail 1.0/0.5
       um) decides in 602 ps rather than 769 ps at tt and 27 C but budgets
       17.5 mV of offset sigma, over the 12 mV target. The access budget
       grows from 3.25 ns to about 4.0 ns at ss and 125 C, still under the
       6 ns row, and the SAE timing of the control must allow 1.25 ns.
     - The decision-time study of section 3 on the extracted amplifier. The
       access row, once the macro exists (``sram64x4:spec:access``).
   * - S2
     - The first drawing of the amplifier coupled SAE into outn with 0.45 fF
       and into outp with 0.24 fF, through a SAE track next to one of the two
       cross-coupling tracks. The extracted amplifier then had 18.3 mV of
       systematic offset at tt and 27 C, where the schematic has 0.05 mV,
       and its mean plus three sigma came within 3 mV of the 45 mV stretch
       row.
     - medium
     - The reset gates are contacted above their strip, so that the SAE
       track lies away from both cross-coupling tracks. The sp and sn tracks
       of the input row span the same columns on either side of the tail
       track, and the latch gate bars run under both cross-coupling tracks.
       The systematic
       offset is now -3.4 to -4.3 mV at the six points, from the VGND
       coupling of the upper cross-coupling track (1.13 fF on outp against
       0.92 fF on outn), which is not balanced yet.
     - The nominal-offset study of section 3, and the stretch row
       sa_offset_spread in every sign-off run (worst -33.2 mV at ff and
       125 C).
   * - W1
     - The first write-driver sizing took the wiring of the bitline and the
       data line from the kit's metal 2 area and fringe values (5.7 fF and
       1.6 fF). It chose 0.47 um drivers with a predicted write time of
       0.488 ns at ss, 1.62 V and -40 C, and the extracted slice wrote in
       0.969 ns, nearly all of the 1.0 ns write window.
     - medium
     - The calculation takes the wiring from the extracted slice (14.48 fF
       on a bitline, 12.16 fF on a data line at the present width). It
       chose 0.77 um at ss and -40 C, which W2 then showed to be the wrong
       point. The present sizing is given under W2.
     - The project rows write_time_tt_cold to write_time_ff_hot (extracted
       slice within 30 % of the prediction at each point) in every sign-off
       run, and test write_time-row-1.
   * - W2
     - The write driver was sized, and its write_time row held, at ss,
       1.62 V and -40 C. At 0.77 um the extracted slice writes in 0.828 ns
       at ss and 125 C, outside the row's band and 83 % of the 1.0 ns write
       window, and 20 mismatch seeds there reached 1.044 ns. The slice bench
       held a write for 2.0 ns, so slice_errors could not see the overrun.
     - high
     - The write time is predicted at tt, ss and ff at -40 and 125 C and at
       sf and fs at 1.62 V and both temperatures, by a four-node integration
       of the data line, bitline and storage nodes with body effect in
       place of the earlier single discharge, which came out 17 % fast at
       ss and 125 C. The driver is sized at the slowest point, fs and
       125 C, to 1.49 um (0.499 ns predicted). The target of half the
       window leaves room for the 30 % band of the rows and three sigma of
       a spread of 0.08 of the mean, above the 0.070 measured at fs and
       125 C. The slice bench holds the word line and WDEN in a write for
       exactly the 1.0 ns window set in lib/cycle.tcl, and the mismatch
       rows sample ss and 125 C.
     - The rows write_time_tt_cold to write_time_ff_hot, one for each point
       of the specification (ss and 125 C: 0.486 ns extracted against
       0.494 ns predicted), the row write_time_mismatch (mean plus three
       sigma 0.562 ns over 20 samples at ss and 125 C, at most 1.0 ns) and
       slice_errors_mismatch at ss and 125 C, in every sign-off run. Tests
       slice-window-1 (a window a tenth shorter than the write gives wrong
       reads) and write_time-row-3. The skewed points are run outside CI
       by doc/studies/write_time_skewed.tcl (fs and 125 C: 0.490 ns,
       mean plus three sigma 0.594 ns over 20 seeds), column periphery
       datasheet, sections 6 and 8.
   * - W3
     - The data line that should stay high sits 215 to 341 mV below VDD at
       the slice bench's SAE edge, and the common mode 646 to 1133 mV below
       it, outside the amplifier's stated input range of 100 mV below VDD.
       Mirrored neighbour columns couple 5.81 fF between facing bitlines,
       and an unselected neighbour's read drags the selected high line down.
     - medium
     - Neither shield nor reorder. Reordering the columns moves the
       aggression to other data patterns and leaves the worst high-line
       drop within 6 mV of the drawn slice. A grounded
       shield would raise the least split at a 0.3 ns SAE from 158 mV to
       242 mV but widens every column from 2.55 um to 2.71 um, and the
       drawn slice already holds 158 mV there. The slice bench prints the
       common-mode and high-line drops, and the offset is sampled at each
       corner's measured common mode, where it is 2.61 mV sigma at worst.
     - The stretch rows dl_common_drop and dl_high_drop and the rows
       sa_offset_common_tt, sa_offset_common_ss and sa_offset_common_ff in
       every sign-off run, and the study doc/studies/bitline_coupling.tcl
       (column periphery datasheet, sections 8.3 and 9).
   * - D1
     - With nor2_1, nor2b_1 and and2_1 predecoders and _1 column-select
       gates, the decode bench on the extracted core at ss, 1.62 V and 125 C
       gave a t_decode of 0.951 ns against 0.544 ns in its first cycle,
       because the predecoded lines were still settling 0.6 ns after an
       address change when WLEN rose. On the decoders' stand-in the _1
       selects took 2.25 ns from COLEN to 90 % at ss and -40 C.
     - medium
     - The predecoders are nor2_2, and2b_2 and and2_2, column 0 is predecoded
       by a nor2_2 (CP0), and the selects are and2_2, and3b_2 and and3_2 with
       inv_2 complements. t_decode is now 0.656 ns at worst (ss, -40 C) and
       the select time 0.883 ns. The control must give the predecoders
       0.6 ns before WLEN and open the mux 0.9 ns before the split is
       sensed.
     - The rows decode_time (at most 0.8 ns at ss), decode_errors and
       decode_checked, and the stretch row select_time, in every sign-off
       run (array core datasheet, section 8).
   * - P2
     - ngspice's default parser expanded the kit's device subcircuits in a
       time that grew as the square of their count: 74 s for 2,100 nfets,
       and about 100 s to load the extracted core before any analysis. Every
       macro bench would spend that on each run, which the 2-core CI budget
       of R3 cannot carry.
     - high
     - Every run sets ngbehavior=hsa, whose expansion took 2.8 s for the same
       2,100 nfets, and the KLU solver, which ran the extracted core's
       transient 3.5 times faster with the same figures. lib/spice.tcl writes
       both into each run's .spiceinit, and the sign-off configuration's
       [spice] init lines set them for the sign-off command's runs.
     - One word-line pulse of the extracted core gave t_decode 0.5652 ns and
       0.5662 ns before and after the parser change, and t_rise 0.2755 ns with
       and without KLU. The 80 figures of ``signoff run`` that both the
       revision before the change and the revision that made it print
       differ by 0.16 % at most (write_margin at ss and 125 C, 540.6 mV
       against 539.7 mV). The suites sizing.test and offset.test rerun the
       bitcell sizing and the offset budget under the new settings.
   * - C1
     - CLK runs through sleep with CS high. Wake-ready rises at a time
       unrelated to CLK, and a CLK edge near that time meets the enable of
       the clock-gate latch while it changes, which can give a runt clock and
       a cycle with a mixed address or a stale WE. Edges between wake-ready
       and tWAKE_CLK are also served, although tWAKE_CLK is given as the
       first served edge. The wake bench clocks only at tWAKE_CLK, so no row
       sees this. The latch part of the case holds for the kit's clock gate
       (section 2).
     - high
     - Not built yet. The control logic must clear the captured CS in sleep
       and serve no CLK edge before tWAKE_CLK, and the datasheet must require
       CS low at every edge from SLEEP falling until tWAKE_CLK. The modes
       bench must add such edges, swept across wake-ready.
     - Specification row modes, once the control and the modes bench exist.
       The rule stands in the pending rows ``sram64x4:spec:modes`` and
       ``maatilekit:macro:control``.
   * - C2
     - A selected write is followed by a CLK edge with CS low. The captured CS
       of the previous cycle is still high when that edge arrives, so start
       logic that combines the clock with the captured CS can launch a false
       cycle and write the deselected word. No bench applies a deselected
       edge or checks that DOUT holds through writes.
     - high
     - CS is not registered. It enables the latch clock gate, whose latch
       is open while CLK is low, so an edge with CS low gives no GCLK
       pulse, captures nothing and starts no cycle, and a running cycle is
       ended only by its own reset chain. The modes bench must still follow
       a selected write with a deselected write edge to another word on the
       extracted macro, reread both, and count any DOUT change during
       writes or deselected edges as an error.
     - Test suite tests/control.test on the macro schematic with a stand-in
       core: a deselected write edge after a selected write gives no GCLK,
       ACTIVE, WLEN, WDEN or SAE and leaves DOUT unchanged, and CS changing
       while CLK is high gives no pulse. On the extracted macro the pattern
       bench follows the write of word 0 with a deselected write edge to
       word 44, rereads both and counts any DOUT change in writes and in
       that edge (row deselect_errors at tt, ss and ff, macro datasheet,
       section 6.1). Edges across wake-ready wait for the row modes
       (``sram64x4:spec:modes``). At ss and -40 C the edge was served
       with CS 0.5 ns before CLK by the earlier control (row M12), and is
       not served since the fix of row M-A (row deselect_errors_cold).
   * - P1
     - The read SNM bench traced the butterfly along 45-degree lines up to the
       ends of its sweep, where a forced node leaves the 0 to VDD box and the
       curves are no part of the butterfly. For a cell whose read lobe nearly
       closes, the bench reported the larger value found there, so a weak
       cell could pass the read_snm row.
     - high
     - Points of the sweep where a forced node lies outside 0 to VDD are
       left out of both lobes.
     - Test bench-snm-5 (a cell with one access device at four times the
       pull-down width, checked against lobes found by bisection between
       two plain transfer curves), and the fault widen_access.

   * - A1
     - The kit's gate netlists give no diffusion areas, so a schematic run of
       the control leaves out every junction capacitance of its gates. The
       first control, timed on the schematic at 3.66 ns (ss, 1.62 V, -40 C),
       gave 7.1 ns from CLK to DOUT on the extracted macro there, past the
       6 ns row. Every stage of the kit's gates ran about twice as slow.
     - high
     - The control is timed on the extracted macro alone. The sense delay
       chain was removed (SAE follows WLEN), the decode delay cut to one
       buf_1, and the cycle flop, clock gate, output latch and buffers made
       stronger. The control as built gives 5.015 ns there (macro
       datasheet, section 5.2). The schematic is used only for
       logic and for the stage-delay comparison, on both sides alike.
     - Specification row access on the extracted macro at six points, and
       the project row decode_margin, which keeps WLEN after the
       predecoded lines of a new address.
   * - A2
     - The kit's delay cells dlygate4sd1, 2 and 3 hold high-threshold pfets
       whose ss model parameters stop ngspice in its parameter check, so no
       run at ss can simulate them.
     - low
     - The delay chains use clkdlybuf4s50_1 and plain buffers.
     - Every ss run of the macro in ``signoff run signoff/sram64x4.toml``.
   * - M1
     - A selected CLK edge during a running cycle loaded the new address and
       data while the word line was up. A read of word 42 started 2 ns
       after a write of word 21 cut the write window to 1.02 ns and
       returned the written word (schematic, ss, 125 C). Edges near the end
       of the cycle met the cycle flop's reset recovery.
     - medium
     - First fixed with the enable CE = CS AND NOT ACTIVE AND RST_B,
       which row M-A replaced. The input registers now hold while a cycle
       runs and the cycle flop ignores an edge until the cycle has reset,
       so such an edge loads nothing and starts nothing, up to the window
       of row M15 early in the cycle. The shortest cycle is measured with
       the pattern bench.
     - tests/control.test (an edge during a running cycle starts nothing
       and loads nothing, and one in the reset tail starts nothing), and
       the pattern bench at each corner's bench cycle (macro datasheet,
       section 6).
   * - M2
     - The input registers are clocked by GCLK, one gate delay after CLK, so
       input hold grows by that delay (0.19 ns at ss and 125 C on the
       schematic). CS changing close to the edge makes GCLK late rather than
       absent (CS rising 0.07 ns before CLK moved GCLK from 0.24 ns to
       0.55 ns), and a late GCLK captured an ADDR0 change made 0.25 ns
       after CLK.
     - medium
     - No change to the circuit. CS setup and hold, and the setup and hold
       of ADDR, DIN and WE with the gate delay included, are characterised
       on the extracted macro (macro datasheet, section 7). They are judged
       by a wrong word, wrong data or an edge served against the rule, not
       by a GCLK shift.
     - Setup and hold searches outside CI and their boundary rows in CI.
       The Liberty views that are to carry the same figures are not built
       (``maatilekit:view:liberty``, ``maatilekit:view:arcs``).
   * - M3
     - A CLK high pulse of 0.26 to 0.27 ns raised ACTIVE and WLEN in full
       while the address registers kept their old value (schematic, ss,
       125 C). A 0.28 ns pulse was served correctly.
     - low
     - The datasheet must give a least CLK high time, and the behavioural
       model must check it. Neither exists yet.
     - Not built yet (``maatilekit:view:liberty``,
       ``maatilekit:view:verilog``).
   * - M4
     - The 1.0 ns write window of lib/cycle.tcl no longer describes the
       macro, whose word line stays up as long in a write as in a read
       (2.68 ns at ss and 125 C, 1.28 ns at ff on the schematic). At ff,
       precharge returned 0.185 ns after the word line fell.
     - low
     - The slice bench keeps writing for the 1.0 ns window, the least that
       the macro must give. The access bench prints the macro's write
       window and the time from the word line falling to PCH_B falling.
     - Project rows write_window (at least 1.0 ns) and precharge_gap (at
       least 0 ns) on the extracted macro at six points.
   * - M5
     - SAE follows WLEN, not the far end of the word line, and the access
       bench reads columns 1 and 2 only. The capacitance-only extraction
       makes each word line one node, so the split at the far column is
       never seen with the word line's resistance.
     - low
     - No change. The word line's metal 3 has about 7 ohm against its
       driver's 4.4 kohm (array core datasheet, section 7).
     - The "rc" access run at ss outside CI (macro datasheet, section 8.1):
       the least split is 112.6 mV at 125 C against 111.6 mV without the
       resistance. Column 3 of bit 3, at the far end, is still not read,
       and is a listed miss.
   * - M6
     - At power-up the cycle flop may come up high and run one cycle on
       random inputs, and the output latch may sit between its states. The
       extracted access bench first saw ACTIVE rise 0.3 ns into the run,
       before any edge, with only ACTIVE set by initial conditions.
     - low
     - The access bench holds RST_B low in its operating point as well, so
       the flop's inner latches follow its reset. The datasheet gives DOUT
       undefined until the first read after power-up, and the first served
       edge after the supply is up no earlier than one cycle time.
     - Access bench initial conditions (tests access-deck-4), and the
       datasheet of the control and macro, section 3.4.
   * - M7
     - The sleep circuit will need an idle signal, a precharge release that
       does not come from ACTIVE, and a SLEEP entry that waits for RST_B,
       not for ACTIVE (at ss, ACTIVE falls 3.97 ns after CLK and RST_B
       returns at 6.17 ns). The modes bench raises SLEEP 1 ns after the
       edge, before the word line rises, so it never tests SLEEP during the
       write itself.
     - medium
     - The idle term of M1 (NOT ACTIVE AND RST_B) now gates the clock. The
       precharge release and the SLEEP entry wait for the sleep circuit,
       and the modes bench must sweep SLEEP from the edge to past RST_B.
     - Not built yet (``maatilekit:macro:control``,
       ``sram64x4:spec:modes``).

   * - M8
     - The clock gate's enable CE rises when RST_B returns, while CLK may be
       low. At ff and -40 C on the schematic, an edge 0.091 ns after RST_B
       returned was served with GCLK 0.207 to 0.221 ns after CLK instead of
       0.105 ns, and the address register took an ADDR2 change made 0.2 ns
       after CLK. An edge 0.1 ps earlier was ignored cleanly.
     - medium
     - Fixed with row M-A. The clock gate is enabled by CS alone, so the
       return of RST_B no longer reaches it.
     - Recovery bench and search at ff and -40 C on the extracted macro
       (macro datasheet, section 6.3): with the earlier control GCLK came
       up to 158 ps late near the boundary, and with this one it kept
       within 0.3 ps over the search. Rows recovery_refused and
       recovery_served in CI.
   * - M9
     - The enable gate lengthens the CS setup. At ss and -40 C on the
       schematic, CS to CE takes 0.159 ns, GCLK moved by 18 ps with CS
       rising 0.30 ns before CLK, and an edge with CS rising 0.20 ns before
       was not served. The access bench holds CS high throughout.
     - medium
     - Fixed with row M-A. CS drives the clock gate's GATE with no gate
       before it. CS setup and hold are characterised on the extracted
       macro, judged by an edge served or not served against the rule
       rather than by a GCLK shift of 20 ps.
     - Setup and hold searches and their boundary rows (macro datasheet,
       section 7).
   * - M10
     - SAE fires 0.293 ns after the word line at ss and 125 C (extracted),
       so the split at SAE follows gate delays, not the cell's current. A
       DC probe at ss, 1.62 V and 125 C lowered the read current from 75.1
       to 56.4 uA with the access gate 192 mV low, three single-device
       sigmas. Scaled by that current, the nominal 111.6 mV split would be
       about 84 mV, below the stretch row's 90 mV.
     - medium
     - No change in this revision, because a later SAE adds its delay to
       the access, which leaves 0.400 ns at ss and -40 C with wiring
       resistance (macro datasheet, section 8.1). A replica-bitline timer,
       planned for the next release, makes SAE follow the cell's current.
     - Mismatch run of the access bench at ss and 125 C outside CI (macro
       datasheet, section 8.2). Every read of ten samples was right, but
       the split fell below 90 mV in two of them (least 77.8 mV), so the
       finding stands. Not in CI.
   * - M11
     - In a read that returns the value DOUT holds, a split near the
       amplifier's offset can pulse the other amplifier output. With a
       1 mV split the nor2_2 latch's Q fell to 0 and recovered (schematic,
       ss and 125 C). With 10 mV it held.
     - low
     - No change to the circuit. The datasheet says that DOUT can glitch
       in such a read.
     - Not covered. The access bench reads only complemented data.
   * - M12
     - At ss and -40 C on the extracted macro, a deselected write edge
       with CS falling 0.5 ns before CLK was served. CE fell through half
       supply 0.31 ns after CS and 0.19 ns before CLK, GCLK rose 0.36 ns
       after CLK, and the edge wrote word 44.
     - high
     - Fixed with row M-A. The enable gate is gone, and CS sets the
       clock gate's enable directly.
     - Row deselect_errors_cold in CI, with CS 0.5 ns before the
       deselected write edge at ss and -40 C, and the CS setup search,
       which gives 0.28 ns there (macro datasheet, sections 6.1 and 7).
   * - M13
     - The shortest cycle at ss is 9.359 ns at -40 C against 8.450 ns at
       125 C. The bench's 8.9 ns cycle at ss, set from the corner's own
       temperature, would fail at -40 C, and 10 % above 9.359 ns is
       10.3 ns, over the plan's 10 ns.
     - medium
     - Fixed with row M-A, without a change to the reset chain. The
       shortest cycle at ss is now 7.9948 ns at -40 C, and the cycle to use
       at ss is 8.8 ns. The reset chain's delay still does not track the
       array.
     - Cycle searches at the four points outside CI (macro datasheet,
       section 6.2), and the rows pattern_cold, pattern_checked_cold and
       deselect_errors_cold at ss and -40 C at 8.8 ns in CI. The row
       cycle_ready holds the return of the cycle flop's reset at every
       point since the fix of row M-B.
   * - M-A
     - The enable CE = CS AND NOT ACTIVE AND RST_B of the dlclkp_4 latch
       changed while the latch was open, so a late CE moved GCLK. (a) At
       ss, 1.62 V and -40 C, CS falling 0.5 ns before a write edge that
       followed a selected write was served and wrote word 44. (b) At ff
       and -40 C, an edge just after RST_B returned got GCLK late and
       captured an ADDR2 change made after CLK. (c) At ss and -40 C with a
       9.3 ns cycle, GCLK's delay from CLK grew from cycle to cycle until
       an edge was dropped.
     - high
     - CS alone enables the clock gate, so no internal term reaches the
       enable and GCLK follows CLK whenever CS is high. The input
       registers are scan flops that reload their own output while HOLD =
       ACTIVE OR WLGO is high, so an edge inside a cycle loads nothing.
       The cycle flop ignores an edge while it is set or held in reset,
       so an edge well before the reset's return starts nothing. The only race
       left is the cycle flop's reset recovery against GCLK, which can
       delay ACTIVE but never the capture of the inputs (row M14). This
       differs from the plan's rule 1, which keeps an idle term in the
       enable, ordered to change only while the latch is shut. Such a
       term, sampled while CLK is high, would need CLK high until the
       cycle has ended, so the duty cycle would no longer be free.
     - (a) Row deselect_errors_cold (pattern bench at ss and -40 C, 8.8 ns,
       CS 0.5 ns before the deselected write edge) and the CS setup
       boundary rows, whose case 10 ps outside the setup serves a
       deselected edge. (b) Rows recovery_refused and recovery_served at
       ff and -40 C, and the recovery search on both controls (macro
       datasheet, section 6.3). (c) Row gclk_spread_cold, which prints
       GCLK's delay for every edge at ss and -40 C at 8.8 ns and holds its
       spread to 20 ps, and gclk_spread at the other pattern points.
   * - M14
     - With the clock gate enabled by CS alone, the cycle flop takes an
       edge whose GCLK comes up to 0.245 ns before RST_B crosses half
       supply at ff and -40 C, and 0.39 ns at ss and -40 C in a probe run
       with an 8.0 ns cycle. The plan's rule 3 asks that an edge before
       the cycle has reset is not served.
     - low
     - No change. Such an edge is served with the inputs that its own
       GCLK took on time, as the recovery bench shows with an ADDR2 change
       0.3 ns after CLK, and ACTIVE rose 0.89 ns after GCLK in the probe
       run against 0.88 ns at the edge before. Edges earlier in the
       reset tail start nothing. The datasheet's cycle keeps every edge
       10 % away from this window. Near the exact point of the race the
       cycle flop can resolve late, which delays that cycle.
     - Recovery bench rows at ff and -40 C, and the cycle searches (macro
       datasheet, sections 3.3, 6.2 and 6.3). A late resolution of the
       cycle flop at the exact point of the race was not simulated.
   * - M15
     - An edge with CS high that comes before HOLD has risen, early in a
       running cycle, loads the registers underneath it. With HOLD from an
       or2_1, on the schematic with the real core at ss, 1.62 V and
       -40 C, a second edge 0.8 ns after a write of word 21 left the
       registers at the OR of the old and new values, raised word lines 5
       and 15 and wrote words 21 and 63 wrongly. At 1.2 ns AQ1 changed
       while WLEN was high. Edges 0.6 to 1.2 ns apart did this on the
       stand-in at ss and -40 C, and 0.3 to 0.4 ns apart at ff and
       -40 C. The earlier control also served such edges, cleanly to the
       new address, up to 0.8 ns.
     - high
     - XHLD is an or2_4, so HOLD rises sooner after ACTIVE. On the
       stand-in that closed the window at 0.8 ns, with the release margin
       unchanged. The window cannot close, because HOLD follows ACTIVE,
       which follows GCLK. Two edges that close break the cycle of the
       datasheet many times over, and the datasheet states that an edge
       which breaks the cycle or the least CLK high and low times can
       corrupt any word (macro datasheet, sections 3.3 and 3.4).
     - tests/control.test (the busy cycle's inner edge 1.0 ns after the
       served one at tt loads nothing, and the fault with registers that
       never hold loads it). The window on the extracted macro was not
       measured, and no test places an edge just inside and just outside
       it.
   * - M16
     - A CS setup violation gives a partial GCLK pulse. On the schematic
       with the real core at ss and -40 C, CS falling 0.20196 ns before the
       edge of a write of word 42 wrote word 0 with 0000 and left word 42,
       and 0.20189 ns before wrote both words. A CLK high pulse of 0.20 ns
       on the stand-in started a write of word 0, as with the earlier
       control.
     - medium
     - No change to the circuit. The datasheet gives CS setup and hold
       from the extracted macro and states that a violation of them, or
       of the least CLK high time, can corrupt any word. The least CLK
       high and low times are not characterised (row M3).
     - CS setup and hold boundary rows in CI (macro datasheet, section
       7). The least CLK high time is not covered.
   * - M17
     - At the exact point of the cycle flop's race with RST_B, ACTIVE can
       stay undecided for several ns. On the stand-in at ss and -40 C,
       CLK to ACTIVE grew from 0.62 ns to 1.04 ns 1.65 ps from the
       boundary, to 5.11 ns 0.09 ps from it and to 7.56 ns closer still,
       a time constant of about 1.4 ns, and runs that did not resolve
       left ACTIVE at 0.4 to 0.6 V for 8 ns. The registers were always
       loaded on time. A cycle delayed that long would overlap the next
       edge.
     - medium
     - No change to the circuit. The datasheet requires edges to keep the
       cycle apart and states that an edge closer than that can be served
       late, by up to a cycle, or dropped. SLEEP's setup and hold, once
       built, must keep this race out.
     - Recovery bench rows at ff and -40 C, which stand 0.3 ps from the
       boundary and see no late ACTIVE there. The long resolution itself
       is covered by no test.
   * - M18
     - The tests, benches and datasheet still described the earlier
       enable. tests/control.test looked for the dfxtp register lines,
       its busy case expected one GCLK pulse and unchanged registers after
       the reset-tail edge, its fault with the gate enabled by CS alone
       became the design itself, the pattern deck's probes read CE, and
       sizing/access_stages.tcl gave a level for CE.
     - medium
     - All updated in this revision. The busy case accepts a GCLK pulse
       for every edge and a load in the reset tail. The fault plants
       registers that never hold. The probes read RST_B. A fault with HOLD
       taken from ACTIVE alone, without its WLGO term, was not planted.
     - tests/control.test, tests/pattern.test and tests/access_stages.test
       in CI.
   * - M-B
     - The 32 cycles of the pattern bench addressed words 0, 1, 3, 11, 32,
       44, 56, 59, 60, 61 and 63, so ADDR[1:0] was never 10 and a fault in
       column 2's own select or data path passed the pattern rows. The row
       cycle_time printed the period of the deck's own CLK source, so it
       held whatever the macro did.
     - high
     - The cycle list now writes and reads words 62 and 2 of column 2
       with 1010 and 0101, and words 1 and 9 of column 1 likewise, and the
       generator refuses a list in which any column is not read with both
       values in every bit. The corner words, a neighbour in every address
       bit and the deselected edge stay, in 32 cycles. cycle_time is
       replaced by cycle_ready, the latest return of the cycle flop's
       reset (RST_B, now labelled in the top cell) after CLK in the access
       bench, held to at most 10 ns at every point. The row
       cycle_ready_search compares it once with the shortest-cycle search
       at ff and -40 C.
     - Rows pattern and pattern_checked at each corner, pattern_cold and
       pattern_checked_cold at ss and -40 C at 8.8 ns, cycle_ready and
       cycle_ready_search in CI. Tests pattern-plan-14 and -15 (a column
       read with one value is refused) and access-ready-1 and -2. No
       planted fault in column 2's path is run. On a model of the array
       in which selecting one column also opens a second one, the list
       catches 5 of the 12 such faults (2 before), and test
       pattern-columns-5 is a listed miss (tests/misses).
   * - M-C
     - The access bench timed the last DOUT crossing and the pattern bench
       read DOUT at the next edge, both on reads of complemented data, so
       a DOUT that swung away and back within a read failed no row (row
       M11).
     - medium
     - The pattern bench reads word 44 (1010) in cycle 16 right after word
       3 (1010), and judges every read bit over its window, to the next
       edge from the edge where the bit already stood at its level and
       otherwise from its first crossing of it, against 90 % of the supply
       for a one and 10 % for a zero. The least one and greatest zero over
       the whole windows are printed.
     - Rows pattern, pattern_cold and their checked rows in CI, and tests
       pattern-deck-22 to -29 (dips to 89 % and 91 %, lifts to 11 % and
       9 %, in the same-value read and in a read that changes DOUT, and
       the least and greatest found in either bit order).
   * - M-D
     - 40 fixed-seed samples of the access bench at ss, 1.62 V and 125 C
       gave a least data-line split at SAE of mean 101.8 mV, sigma
       20.3 mV and lowest 52.5 mV, with 13 samples below the stretch row's
       90 mV. SAE fires 0.29 ns after the word line there, by gate delays
       that do not follow the cell's read current.
     - medium
     - The split bench (the access bench without its write) gives the
       stretch row split_mismatch, mean less three sigma over 10 samples
       at ss and 125 C, with every read held right. A draw of 40 samples
       gave a mean less three sigma of 30.3 mV and no wrong bit, and a
       read margin of 3.3 sigma for the worst bit of word 21 against the
       amplifier's offset. The weak-cell study found no read wrong up to
       6 sigma of the cell with an amplifier free of offset, so SAE is
       not moved in this revision. A 5-sigma cell needs SAE 0.53 ns after
       the word line at ss and 125 C and 0.57 ns at -40 C for 90 mV,
       which the replica-bitline timer of the next release must give.
     - Rows split_mismatch (stretch), split_reads_mismatch and
       split_checked_mismatch in CI. The 40-sample draw and the weak-cell
       study (doc/studies/weak_cell.tcl) outside CI (macro datasheet,
       sections 9.3 and 9.4). The read yield is stated for bits placed
       like those of word 21 only.
   * - M-E
     - CI on two cores took 3456 s for 8a56b61, at the edge of its budget,
       with the sleep benches and the views' checks still to come.
     - medium
     - The planted fault alias_address fails the project row pattern_tt,
       the pattern row at tt alone, so it reruns one pattern run rather
       than three. The split bench leaves out the access bench's write,
       so a mismatch sample runs 16.3 ns in place of 27.5 ns. Holding
       only the high node of each cell in the operating point was tried
       and not taken, because it slowed the setup and hold benches. No
       row, corner or sample was dropped.
     - The timetable (doc/timetable.rst), which names this landing's run.
   * - M-F
     - At ss and -40 C, the input timing figures fail together. CS's
       window serves a deselected edge, and ADDR, DIN and WE changing just
       after their holds write wrong data.
     - medium
     - Datasheet sections 3.4 and 7.1 state it.
     - None.
   * - P3
     - A bench that sets initial conditions or reads nets inside the
       macro cannot run when a planted fault changes the layout, because
       only the nets labelled in the top cell keep their names there.
       Such a bench fails under every layout fault, whether or not its
       checks would see it. The first pattern deck set the array and
       the output latch by initial conditions.
     - high
     - The pattern deck reads the ports alone and starts from the
       operating point, with the first edge one cycle later. Every word
       is written before it is read, and DOUT is not judged before the
       first read.
     - Test pattern-deck-18 (no initial condition and no inner net in the
       committed deck), pattern-deck-16 (the deck runs on a stand-in with
       the ports alone), and the planted fault alias_address in the
       sign-off run of CI on commit 352b267, where the row pattern failed
       with 4 wrong bits at tt, ss and ff (macro datasheet, section 6.4).

2. Clock Gate Enable Near a CLK Edge
====================================

Case C1 was simulated on the kit's sky130_fd_sc_hd__dlclkp_1 alone at tt,
1.80 V and 27 C, with a 5 fF load on GCLK and 100 ps edges. GATE rises at an
offset before the CLK edge, which stands for wake-ready arriving at a time
unrelated to CLK. The run is ``tclsh doc/studies/clock_gate_wake.tcl``, which
works in ``build/studies/clock_gate_wake``. Its results are given below.

.. list-table::
   :header-rows: 1

   * - GATE before CLK (ps)
     - CLK to GCLK at 50 % (ps)
   * - 50.00
     - 164.4
   * - 46.00
     - 196.5
   * - 45.00
     - 218.0
   * - 44.50
     - 238.0
   * - 44.00
     - 286.3
   * - 43.75
     - no edge

The gated edge is pushed out from 164 ps to 286 ps within 6 ps of offset,
as a latch near its decision point is, so an input flip-flop clocked from GCLK can capture inputs
that have already changed after CLK. The fix must therefore keep wake-ready
from reaching the clock gate's enable near a CLK edge that is served.

3. Sense Amplifier Runs
=======================

The figures of rows R4, R5, S1 and S2 come from the runs below, made on the
layout that this revision builds.

The run ``signoff run signoff/sram64x4.toml`` (5 min 30 s on 8 cores) gave
the sa_offset items (sigma over 40 samples of the extracted amplifier) and
the sa_offset_spread items (mean less and plus three sigma) in the table
below.

=========  ===============  ===================  ==================
Point      Sigma (mV)       Mean - 3 sigma (mV)  Mean + 3 sigma (mV)
=========  ===============  ===================  ==================
tt -40 C   9.38             -31.4                24.9
tt 125 C   9.50             -31.6                25.4
ss -40 C   8.97             -29.9                23.9
ss 125 C   8.97             -29.7                24.1
ff -40 C   9.76             -32.8                25.7
ff 125 C   9.97             -33.2                26.6
=========  ===============  ===================  ==================

The same run caught all three planted faults. shrink_sa_input was caught by
``spec:sa_offset``: 106 of its 240 runs gave no figure, because the decision
did not flip within the 100 mV search span, and the others gave offsets up
to 96 mV.

``tclsh doc/studies/senseamp_nominal.tcl`` runs the offset bench on the
extracted amplifier without mismatch. It gave -3.96, -3.66, -3.56, -3.37,
-4.25 and -3.96 mV at tt, ss and ff at -40 and 125 C, -3.76 mV at tt and
27 C, and 0.05 mV for the schematic at tt and 27 C.

The run ``tclsh doc/studies/senseamp_decision.tcl`` times SAE at half supply
to OUT at half supply on the extracted amplifier, with 5 fF on each output,
and gave the times in the table below.

=========  ====================  ====================
Point      90 mV split (ps)      10 mV split (ps)
=========  ====================  ====================
tt -40 C   639                   799
tt 125 C   911                   1113
ss -40 C   934                   1215
ss 125 C   1242                  1536
ff -40 C   478                   584
ff 125 C   717                   869
=========  ====================  ====================

The same study times the schematic at tt and 27 C with a 10 mV split at
771 ps, against 769 ps from the bias run of sizing/size_senseamp.tcl, which
times the same edge with another deck. That run is the second simulation
that the decision time is compared with.
