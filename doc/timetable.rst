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

The run of ``.ci/run`` on a clean clone of decba90, pinned to cores 0 and
1, printed a CI wall time of 2897 s (48.3 min). Its parts are given below.
The sign-off figures are the seconds that the sign-off command reports for
each check. The test suites were timed one by one afterwards in the same
clone, each pinned to the same two cores, and the build is the remainder.

=====================================  ===========  ============================
Part                                   Time (s)     Source
=====================================  ===========  ============================
build (make all) and make check-taps   145          remainder of the wall time
test suites (tests/all.tcl)            909          suites timed one by one
sign-off drc                           12           sign-off report
sign-off lvs                           23           sign-off report
sign-off pex                           23           sign-off report
sign-off spec (every bench)            1517         sign-off report
sign-off faults (6 planted faults)     269          sign-off report
whole run                              2897         CI wall time
=====================================  ===========  ============================

The run is 3.3 min over the 45-minute target and 11.7 min inside the limit.

3 Benches
=========

The table below gives each bench's runs in the spec check of the same
sign-off run. The processor time is the sum over its runs of the time from
the deck being written to the log's last line, taken from the files' times
in build/signoff/sram64x4/spec. The span is the time from the first run's
start to the last run's end. Benches overlap on the two cores, so the spans
add up to more than the check's 1517 s.

==========  =====  =============  ===========  ====================================
Bench       Runs   Processor (s)  Span (s)     Rows
==========  =====  =============  ===========  ====================================
offset      480    525            1081         sa_offset and its stretch and
                                               common-mode rows, 40 samples each
snm         246    495            601          read_snm, hold, read_snm_mismatch
decode      9      750            414          decode rows on the extracted core
access      6      418            222          access, bitline_split and the
                                               macro's project rows
slice       19     394            207          slice rows and their mismatch row
write_time  26     338            181          write-time rows and their mismatch
                                               row
wm          6      3              2            write_margin
==========  =====  =============  ===========  ====================================

The offset and snm benches run many short samples, so their spans are set
by the sign-off command's handling of each run rather than by ngspice. The
decode bench is the longest single simulation at 16 cycles of the
extracted core.

4 Test Suites
=============

The suites were timed after the run above, each alone on the two cores.
Their times are listed below.

=====================  ===========
Suite                  Time (s)
=====================  ===========
decode.test            235.8
access.test            209.0
offset.test            153.4
slice.test             89.9
sizing.test            57.0
control.test           53.9
bench.test             46.7
access_stages.test     23.5
word_line.test         21.9
write_time.test        13.0
taps.test              2.0
guard.test             1.8
core_netlist.test      0.5
spice.test             0.1
=====================  ===========

The decode and access suites each hold one run of a full schematic, the
array core and the macro, which take most of their time.

5 Room for the Pattern Bench
============================

The pattern bench of 32 cycles at each corner's shortest cycle is not
built yet. At the access bench's speed on the extracted macro, some 70 s
of one core for 27.5 ns, three pattern runs of about 300 ns each would
take some 38 minutes of one core, or 19 minutes on two, which the present
run cannot hold within 60 minutes. Simulation must be cut before it is
added, never rows, corners or samples.
