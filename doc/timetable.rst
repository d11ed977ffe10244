==================================
CI Timetable on a Two-Core Machine
==================================

1 Budget
========

CI builds every cell and view, runs the test suites, runs ``signoff run
signoff/sram64x4.toml`` whole and prints the pending list. It must end
within 60 minutes on a machine that may have only two cores, with a target
of 45 minutes (design review, row R3). The figures below were measured on
a clean clone of main pinned to two cores with taskset, and each table
names its run.

2 Whole Run
===========

The run of ``.ci/run`` on a clean clone of 8f3d398, pinned to cores 4 and
5, printed a CI wall time of 3566 s (59.4 min). Its parts are given
below. The sign-off figures are the seconds that the sign-off command
reports for each check. The build and the test suites are taken from the
times of the files that they wrote.

=====================================  ===========  ============================
Part                                   Time (s)     Source
=====================================  ===========  ============================
build (make all)                       20           file times
test suites (tests/all.tcl)            790          file times
make check-taps                        1            file times
sign-off drc                           14           sign-off report
sign-off lvs                           28           sign-off report
sign-off pex                           28           sign-off report
sign-off spec (every bench)            1655         sign-off report
sign-off faults (7 planted faults)     1099         sign-off report
whole run                              3566         CI wall time
=====================================  ===========  ============================

The sign-off checks overlap, so their seconds add up to 69 s more than the
2755 s from the sign-off command's start to the end of the run. The run is
14.4 min over the 45-minute target and 34 s inside the limit, too close to
it. Cuts 5 and 6 of section 5 were made after this run for that reason,
and are not in its figures.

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
==========  ===========  ======================================================

The run of 352b267 went 20 s past the 60-minute limit. Other simulations
ran on the machine's other cores during its test suites, which slowed
them, and its planted faults ended with alias_address, whose three
pattern runs then ran after the others.

3 Benches
=========

The table below gives each bench's runs in the spec check of the same
sign-off run. The processor time is the sum over its runs of the time from
the deck being written to the log's last line, taken from the files' times
in build/signoff/sram64x4/spec. The span is the time from the first run's
start to the last run's end. Benches overlap on the two cores, so the
spans add up to more than the check's time.

==========  =====  =============  ===========  ====================================
Bench       Runs   Processor (s)  Span (s)     Rows
==========  =====  =============  ===========  ====================================
pattern     3      845            572          pattern, pattern_checked,
                                               deselect_errors and cycle_time
snm         246    505            1008         read_snm, hold, read_snm_mismatch
offset      480    480            1420         sa_offset and its stretch and
                                               common-mode rows, 40 samples each
decode      6      419            210          decode rows on the extracted core
access      6      393            209          access, bitline_split and the
                                               macro's project rows
slice       16     324            165          slice rows and their mismatch row
write_time  26     301            155          write-time rows and their mismatch
                                               row
wm          6      4              3            write_margin
==========  =====  =============  ===========  ====================================


The offset and snm benches run many short samples, so their spans are set
by the sign-off command's handling of each run rather than by ngspice. The
pattern bench is the longest single simulation, 34 cycles of the
extracted macro at each corner.

4 Planted Faults
================

The faults check reruns the rows that each fault must fail on a patched
copy. The time of each, from its first file to its last, is listed below.
Faults run side by side, so the times add up to more than the check's.

=====================  ===========  ==========================================
Fault                  Time (s)     Rows rerun
=====================  ===========  ==========================================
alias_address          1098         pattern at tt, ss and ff, one after another
swap_csel              399          slice_errors
drop_data_precharge    365          slice_errors
shrink_sa_input        200          sa_offset
open_bitline           19           lvs of sram64x4_core
widen_access           13           read_snm
guard_ring_gap         1            make check-guard
=====================  ===========  ==========================================

The fault alias_address reruns its three pattern runs one after another,
so it sets the check's time, as the two faults of the slice bench do in
the other slot.

5 Cuts
======

The simulation was cut as follows to hold the run within the limit. No
row, corner or sample was dropped. The first four cuts are in the run of
section 2.

1. The pattern bench runs at each corner's shortest passing cycle plus a
   margin (macro datasheet, section 6.2), not at a common cycle.
2. The pattern, access and decode benches keep only the nets that their
   checks read (.save), where ngspice had kept every node of the
   extracted cell. A decode run at ss and 125 C took 85.3 s against
   96.3 s with the same figures.
3. The planted fault alias_address runs first among the faults and
   rebuilds the macro alone.
4. The test suites run two at a time. Timed one by one on two other cores
   outside CI, they took 932 s in all against the 790 s of section 2.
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
