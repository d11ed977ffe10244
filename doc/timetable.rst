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

The run of ``.ci/run`` on a clean clone of 10459f8, pinned to cores 4 and
5, printed a CI wall time of 4442 s (74.0 min) and ended with exit
status 0. Its parts are given below. The sign-off figures are the
seconds that the sign-off command reports for each check. The build and
the test suites are taken from the times of the files that they wrote.

=====================================  ===========  ============================
Part                                   Time (s)     Source
=====================================  ===========  ============================
build (make all)                       24           file times
test suites (tests/all.tcl)            831          file times
make check-taps                        1            file times
sign-off drc                           14           sign-off report
sign-off lvs                           24           sign-off report
sign-off pex                           24           sign-off report
sign-off spec (every bench)            2850         sign-off report
sign-off faults (7 planted faults)     736          sign-off report
whole run                              4442         CI wall time
=====================================  ===========  ============================

The sign-off checks overlap, so their seconds add up to 62 s more than the
3586 s from the sign-off command's start to the end of the run. The run is
16.0 min inside the 90-minute limit and 14.0 min over the 60-minute
target. The spec check grew by 1195 s from the run of 8f3d398, because of
the benches of this revision (section 3). The eight setup and hold
benches take 1388 processor seconds, the pattern run at ss and -40 C takes
258 s and the two reset-recovery runs take 100 s.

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
==========  ===========  ======================================================

The architecture (section 9) gives 3456 s for another clean-clone run of
8a56b61 on two cores. The run of 352b267 went 20 s past the 60-minute
limit that stood then. Other simulations ran on the machine's other cores
during its test suites, which slowed them, and its planted faults ended
with alias_address, whose three pattern runs then ran after the others.
During the run of 10459f8 the access-stage runs of the macro datasheet
(section 8) ran on cores 0 to 2 for about 2 minutes near the end of the
test suites and for half a minute of the spec check.

The run of 7bc130a, made the same way while a setup and hold search ran
on core 3 for its first 7 minutes, took 23 s for the build, 801 s for the test suites, 2682 s for the
spec check and 766 s for the faults check. Its code differs from that of
10459f8 only in the searches run outside CI, their tests, and comment
lines of benches/pattern.sp, so its spec check ran the same decks, and
its 168 s less shows the spread between two runs of the same benches.

3 Benches
=========

The table below gives each bench's runs in the spec check of the same
sign-off run. The processor time is the sum over its runs of the time from
the deck being written to the log's last line, taken from the files' times
in build/signoff/sram64x4/spec. The span is the time from the first run's
start to the last run's end. Benches overlap on the two cores, so the
spans add up to more than the check's time. The processor times add up
to 5501 s, which is 2751 s on two cores against the check's 2850 s.

=================  =====  =============  ===========  =============================
Bench              Runs   Processor (s)  Span (s)     Rows
=================  =====  =============  ===========  =============================
pattern            4      1010           2478         pattern, deselect and GCLK
                                                      rows, at each corner and at
                                                      ss and -40 C
snm                246    712            1085         read_snm, hold,
                                                      read_snm_mismatch
offset             480    634            1672         sa_offset and its stretch
                                                      and common-mode rows
slice              16     477            247          slice rows and their
                                                      mismatch row
write_time         26     412            222          write-time rows and their
                                                      mismatch row
decode             6      394            201          decode rows on the
                                                      extracted core
access             6      372            189          access, bitline_split and
                                                      the macro's project rows
timing_we_hold     2      259            130          we_hold rows
timing_we_setup    2      201            104          we_setup rows
timing_addr_setup  2      183            100          addr_setup rows
timing_cs_setup    2      181            96           cs_setup rows
timing_din_setup   2      162            91           din_setup rows
timing_din_hold    2      155            86           din_hold rows
timing_cs_hold     2      143            78           cs_hold rows
timing_addr_hold   2      104            61           addr_hold rows
recovery           2      100            100          recovery_refused and
                                                      recovery_served
wm                 6      2              2            write_margin
=================  =====  =============  ===========  =============================

The offset and snm benches run many short samples, so their spans are set
by the sign-off command's handling of each run rather than by ngspice. The
pattern bench is the longest single simulation, 34 cycles of the
extracted macro, from 229 s at tt to 286 s at ff. Its run at ss and
-40 C started last and ran alone on one core for about its last four
minutes. Each setup and hold bench runs its boundary pair, one run just
inside the datasheet's figure and one 10 ps outside it, at the input's
worst point.

4 Planted Faults
================

The faults check reruns the rows that each fault must fail on a patched
copy. The time of each, from its first file to its last, is listed below.
Faults run side by side, so the times add up to more than the check's.

=====================  ===========  ==========================================
Fault                  Time (s)     Rows rerun
=====================  ===========  ==========================================
alias_address          735          pattern at tt, ss and ff, one after another
shrink_sa_input        232          sa_offset
swap_csel              162          slice_errors
drop_data_precharge    160          slice_errors
widen_access           18           read_snm
open_bitline           16           lvs of sram64x4_core
guard_ring_gap         1            make check-guard
=====================  ===========  ==========================================

The fault alias_address reruns its three pattern runs one after another,
so it sets the check's time, and the other six end in the other slot
within its span.

5 Cuts
======

The simulation was cut as follows to hold the run within the limit. No
row, corner or sample was dropped. Every cut is in the run of section 2.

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

Two cuts were tried and not taken. A relative tolerance of 3e-3 in the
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
