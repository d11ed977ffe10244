==================================
CI Timetable on a Two-Core Machine
==================================

1 Budget
========

CI builds every cell and view, runs the test suites, runs ``signoff run
signoff/sram64x4.toml`` whole and prints the pending list. It must end
within 90 minutes on a machine that may have only two cores, with a target
of 60 minutes (design review of the plan, row S-E). The figures below were
measured on a clean clone of main pinned to two cores with taskset and run
with an empty HOME, and each table names its run.

2 Whole Run
===========

The run of ``.ci/run`` on a clean clone of ab92788, pinned to cores 4 and
5, printed a CI wall time of 6360 s (106.0 min) and ended with exit status 0. Its
parts are given below. The sign-off figures are the seconds that the
sign-off command reports for each check. The build and the test suites
are taken from the times of the files that they wrote.

=====================================  ===========  ============================
Part                                   Time (s)     Source
=====================================  ===========  ============================
build (make all)                       27           file times
test suites (tests/all.tcl)            1132         file times
sign-off drc                           16           sign-off report
sign-off lvs                           28           sign-off report
sign-off pex                           28           sign-off report
sign-off spec (every bench)            4328         sign-off report
sign-off faults (7 planted faults)     869          sign-off report
whole run                              6360         CI wall time
=====================================  ===========  ============================

The run is 16.0 min over the 90-minute limit, so it does not meet the
budget. Three causes add up in it:

1. The machine. Benches that did not change ran slower than in the run of
   10459f8: the slice bench took 820 processor seconds against 477 s, the
   write-time bench 803 s against 412 s and the decode bench 512 s against
   394 s. Its decode runs, made while no other simulation ran, took 76 to
   97 s each against about 66 s.
2. Other simulations on the machine's other cores. Two cycle searches
   and the setup and hold checks of the macro datasheet ran on four other
   cores during the build and the first eight minutes of the test suites,
   the whole test suite ran on two other cores from the 37th to the 57th
   minute, and one or two runs of a setup and hold deck ran on other
   cores from the 78th to the 95th minute.
3. Holding only the high node of each cell in the operating point, which
   this commit tried (section 5). It made the setup and hold and recovery
   benches slower, not faster.

The commit after it, cb33209, takes back item 3 and lets the planted
fault alias_address rerun one pattern run in place of three (section 5).
Its run, made the same way with no other simulation on the machine,
printed a CI wall time of 5578 s (93.0 min) and ended with exit status 0.
That is 3.0 min over the 90-minute limit. Its build took 33 s and its test
suites 1190 s, and the sign-off command reported 3819 s for the spec
check and 533 s for the faults check. The project's CI recorded 2045 s
for the landing of cb33209, on a machine whose speed and load are not
known here.

The runs before are listed below for comparison. Each was made the same
way on two cores.

==========  ===========  ======================================================
Commit      Time (s)     Change
==========  ===========  ======================================================
decba90     2897         the macro with the access bench
643013c     2319         count rows at their benches' other points
352b267     3620         the pattern bench at three corners, the planted fault
                         alias_address and the test suites two at a time
8f3d398     3566         nets saved by the benches, alias_address first
8a56b61     3335         pattern bench 5 % above the shortest cycle, slice
                         bench nets saved
10459f8     4442         clock gate enabled by CS alone, the setup and hold
                         rows of CS, ADDR, DIN and WE, the reset-recovery
                         rows and the pattern run at ss and -40 C
7bc130a     4273         one bisection and run-deck reader for the searches,
                         with its tests
02e0106     4686         the timetable's row of 7bc130a
ab92788     6360         the pattern's new list and judges, the cycle figure,
                         the split bench with ten mismatch samples, and one
                         held node per cell
cb33209     5578         both nodes of each cell held again, alias_address
                         on pattern_tt alone
==========  ===========  ======================================================

The architecture (section 9) gives 3456 s for another clean-clone run of
8a56b61 on two cores. The runs up to 02e0106 were made on another machine
of the same kind. The run of 352b267 went 20 s past the 60-minute limit
that stood then.

3 Benches
=========

The table below gives each bench's runs in the spec check of the same
sign-off run. The processor time is the sum over its runs of the time from
the deck being written to the log's last line, taken from the files' times
in build/signoff/sram64x4/spec. The span is the time from the first run's
start to the last run's end. Benches overlap on the two cores, so the
spans add up to more than the check's time. The processor times add up
to 8578 s, which is 4289 s on two cores against the check's 4328 s. The
last column gives the processor time of the run of 10459f8.

=================  =====  =============  ===========  ==========
Bench              Runs   Processor (s)  Span (s)     10459f8 (s)
=================  =====  =============  ===========  ==========
pattern            4      1257           3412         1010
slice              16     820            423          477
write_time         26     803            424          412
snm                246    766            1261         712
split              10     764            464          new
offset             480    746            2231         634
decode             6      512            257          394
access             6      451            229          372
recovery           2      426            426          100
timing_din_setup   2      386            210          162
timing_cs_setup    2      351            176          181
timing_we_hold     2      287            200          259
timing_din_hold    2      260            152          155
timing_we_setup    2      221            149          201
timing_addr_hold   2      199            106          104
timing_addr_setup  2      169            89           183
timing_cs_hold     2      159            82           143
wm                 6      2              2            2
=================  =====  =============  ===========  ==========

The split bench's ten mismatch samples at ss and 125 C are new. The
recovery bench took four times its earlier time and the eight setup and
hold benches together 2032 s against 1388 s, because the decks of this
commit held one node of each cell (section 5). The split bench's runs
came last and ended the check.

4 Planted Faults
================

The faults check reruns the rows that each fault must fail on a patched
copy. The time of each, from its first file to its last, is listed below.
Faults run side by side, so the times add up to more than the check's.

=====================  ===========  ==========================================
Fault                  Time (s)     Rows rerun
=====================  ===========  ==========================================
alias_address          834          pattern at tt, ss and ff, one after another
swap_csel              313          slice_errors
drop_data_precharge    276          slice_errors
shrink_sa_input        251          sa_offset
widen_access           24           read_snm
open_bitline           19           lvs of sram64x4_core
guard_ring_gap         1            make check-guard
=====================  ===========  ==========================================

The fault alias_address reruns its three pattern runs one after another,
so it sets the check's time, and the other six end in the other slot
within its span. From the commit after ab92788 it fails the project row
pattern_tt, the pattern row at tt alone, and reruns one pattern run.

5 Cuts
======

The simulation was cut as follows to hold the run within the limit. No
row, corner or sample was dropped. Cuts 1 to 7 are in the run of section
2, and cut 8 comes in the commit after it.

1. The pattern bench runs at each corner's shortest passing cycle plus a
   margin (macro datasheet, section 6.2), not at a common cycle.
2. The pattern, access and decode benches keep only the nets that their
   checks read (.save), where ngspice had kept every node of the
   extracted cell. A decode run at ss and 125 C took 85.3 s against
   96.3 s with the same figures.
3. The planted fault alias_address runs first among the faults and
   rebuilds the macro alone.
4. The test suites run two at a time. Timed one by one on two other cores
   outside CI, they took 932 s in all against 790 s in the run of
   8f3d398.
5. The pattern bench's margin above the shortest passing cycle went from
   10 % to 5 %, which shortens its runs by about 5 % and checks the macro
   closer to the boundary.
6. The slice bench keeps only the nets that its checks read as well. It
   runs in the spec check and again under the planted faults swap_csel
   and drop_data_precharge.
7. The mismatch samples of the split at SAE run on the split bench, the
   access bench without its write, 16.3 ns of transient in place of
   27.5 ns. Its ten samples took 764 s in the run of section 2, 76 s a
   sample.
8. The planted fault alias_address fails the project row pattern_tt,
   which reads the specification row pattern's run at tt, so the faults
   check reruns one pattern run for it in place of three. In the run of
   section 2 its three runs took 834 s.

Three cuts were tried and not taken. Holding only the high node of each
cell in the operating point, in place of both, halved the time of each
operating-point iteration, because ngspice clears a matrix row for each
held node at each iteration, and an access deck at ss and 125 C cut to
0.2 ns took 42 s against 30 s outside CI. In the full setup and hold deck
of CS at ss and -40 C, though, the operating point then took 188 Newton
iterations in place of 59, and the run took 194 s against 131 s. The
recovery and setup and hold benches were slower in the run of section 2
(section 3), and the commit after it holds both nodes again. Adding a
.nodeset of the free node to the one held node brought the iterations
back to 60 but took 146 s on the same deck. The two other cuts tried
before are these. A relative tolerance of 3e-3 in the
pattern deck took 206 s against 244 s on a run at tt and 27 C, and moved
the slowest read by +0.26 %, but at ss and -40 C it made the shortest
passing cycle of the search (9.359 ns) fail, so it changes the bench's
verdicts near the boundary. A transient tolerance trtol of 12 took 217 s
and was not checked further.

Three cuts are open for the next landing and were not tried. The setup
and hold benches run at a 12 ns period at ss, where the datasheet's cycle
at ss is 8.8 ns, and a shorter period would shorten their 16 runs by up
to a quarter, but every boundary pair would have to be searched again
first. The inside and outside runs of each setup and hold bench could
share one deck of eight edges in place of two decks of four, which would
save one operating point and the 3 ns before the first edge of each
pair, but the run outside the figure must not leave the macro in a state
that changes the run inside it. The pattern run at ss and -40 C could start before the
shorter benches, so that it does not run alone at the end of the spec
check, if the sign-off command's order of runs allows it.
