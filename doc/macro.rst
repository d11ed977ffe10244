==============================================
sram64x4: Clocked Control and the 64x4 Macro
==============================================

1 Description
=============

sram64x4 is a 64-word by 4-bit synchronous SRAM. A rising CLK edge with CS
high starts one self-timed cycle, which reads or writes the word at
ADDR[5:0]. The macro joins a clocked control of sky130_fd_sc_hd gates to
the array core sram64x4_core of the array core datasheet. The gates are
placed from the kit's own views when the layout is built and are never
copied into the project. The sleep circuit is not built yet, so the macro
has no SLEEP port.

CLK reaches the control through a latch clock gate (sky130_fd_sc_hd__dlclkp)
enabled by CS alone. An edge with CS low gives no internal clock pulse, so
it captures nothing and starts no cycle. The input registers and the cycle
flop are clocked by the gated clock GCLK. The input registers hold their
word while a cycle runs, and the cycle flop starts no second cycle until
the first has reset, so an edge that comes too soon never disturbs the
running cycle. The low phase of CLK plays no part, so its duty cycle is
free. DOUT is held by a latch in each bit and changes only when a read
completes.

The layout is drawn by maatilekit::tiler::macro (lib/control.tcl). The
schematic cells/sram64x4.spice is typed out by cells/core_netlist.tcl,
the generator of the core's netlist, and reads no layout, so LVS compares
two independent descriptions.

2 Ports
=======

The ports are listed below in the order of the schematic and the sign-off
configuration. Every port is labelled in the top cell.

=============  =========  ======  ==============================================
Port           Direction  Layer   Function
=============  =========  ======  ==============================================
CLK            input      met3    rising edge starts a cycle when CS is high
CS             input      met3    chip select, active high, sampled while CLK
                                  is low
WE             input      met3    write enable, active high
ADDR0 to 5     input      met3    word address
DIN0 to 3      input      met3    write data
DOUT0 to 3     output     met3    read data, held until the next read
                                  completes, 20 fF load
VPWR, VGND     supply     met2    straps at the left edge, shared with the core
=============  =========  ======  ==============================================

The signal ports leave at the macro's left edge on their own metal 3
tracks of the control's channels.

3 Control
=========

3.1 Clock gate and input registers
----------------------------------

The clock gate's latch is open while CLK is low and holds its enable while
CLK is high, so GCLK is either a full copy of the CLK high phase or stays
low. The enable is the port CS itself, with no gate before it, and no
signal of the control reaches it. GCLK therefore never moves with the
state of a cycle, and CS may change while CLK is high without cutting or
lengthening the internal pulse. The wake-ready signal of the sleep circuit
is to join CS at the gate's enable, changing only while CS is held low.

The input registers are listed below. Each is a scan flop whose scan input
takes its own output. While HOLD is high the flop selects that input, so a
GCLK pulse reloads the word that it already holds. HOLD is ACTIVE OR WLGO,
high from the cycle flop's rise until the word-line timing WLGO has
fallen. The registers are clocked by GCLK, so their setup and hold are
measured from GCLK, which follows CLK by the clock gate's delay (section
5.4). Section 7 gives the setup and hold of every input against CLK.

===========  =========  ==========  ==========================================
Instance     Kit cell   Captures    Drives
===========  =========  ==========  ==========================================
XCG          dlclkp_4   CS          GCLK to every register
XHLD         or2_4      (none)      HOLD, ACTIVE OR WLGO, to every register's
                                    scan enable
XRA0 to 5    sdfxtp_2   ADDR0 to 5  AQ0 to 5, the core's ADDR inputs
XRD0 to 3    sdfxtp_1   DIN0 to 3   DQ0 to 3, the core's DIN inputs
XRWE         sdfxtp_1   WE          WEQ, the write and sense gates
XCYC         dfrtp_2    VPWR        ACTIVE, high for the cycle
===========  =========  ==========  ==========================================

3.2 Self-timed cycle
--------------------

The cycle flop XCYC rises on GCLK and is cleared through its reset by the
cycle's own reset chain. The control signals of the core are derived from
its output ACTIVE as the table below gives.

======  ============================================  ============================
Signal  Function                                      Gates
======  ============================================  ============================
COLEN   opens the column decoder for the cycle        buf_4 of ACTIVE
WLEN    enables the word-line drivers                 buf_8 of WLGO, where WLGO is
                                                      and2_1 of ACTIVE and a
                                                      buf_1 copy of it
SAE     fires the sense amplifiers in a read          buf_4 of and3b_1 (WEQ low,
                                                      WLGO, WLEN)
WDEN    enables the write drivers in a write          buf_4 of and2_1 (WEQ, WLGO)
RST_B   clears the cycle flop                         inv_1 of WLGO through three
                                                      clkdlybuf4s50_1
PCH_B   releases the bitline precharge                buf_8 of or2_1 (ACTIVE, WLGO
                                                      through one clkdlybuf4s50_1)
DPCH_B  releases the data-line precharge              buf_4 of the same or2_1
======  ============================================  ============================

A cycle runs as follows.

1. GCLK rises. The registers take ADDR, DIN and WE, and ACTIVE rises.
2. ACTIVE raises COLEN and PCH_B and DPCH_B, so precharge is released and
   the column decoder opens while the predecoders settle.
3. WLGO rises after the buf_1 and the and2_1. These two gates are the
   decode delay. They hold WLEN back until the predecoded lines PA and PB
   of the new address have settled, so that the old row's driver cannot
   pulse (decode_margin, section 5.2).
4. In a read, SAE rises one and3b_1 and one buffer after WLEN has crossed
   the core. By then the addressed word line is up and the data-line split
   is growing. The amplifier resolves, and OUT or OUTB sets or resets the
   output latch.
5. In a write, WDEN rises with WLGO and the write drivers pull the selected
   data line low for the whole word-line pulse.
6. The reset chain clears the cycle flop three delay cells after WLGO. WLGO,
   and so WLEN, SAE and WDEN, fall at once. PCH_B and DPCH_B fall one delay
   cell later, after the word line is down, and the bitlines and data lines
   precharge. RST_B returns high three delay cells and an inverter after
   WLGO fell.

The word-line pulse of a write is as long as that of a read. It lasts at
least the write window of 1.0 ns at every point (section 5.2).

The delay cells dlygate4sd1, 2 and 3 are not used. They hold
high-threshold pfets whose ss model parameters stop ngspice in its
parameter check, so no sign-off run at ss could simulate them.

3.3 Edges during a cycle
------------------------

Every CLK edge with CS high gives a GCLK pulse, also one that comes while
a cycle runs. What such an edge does depends on where it falls, as the
table below gives.

==========================  ==============  ===============  ===================
Edge comes                  Input           Cycle flop       Result
                            registers
==========================  ==============  ===============  ===================
before HOLD has risen,      load, or load   rising or set    the running cycle
within about a GCLK to      part of the                      can take the new
HOLD delay of the served    word                             inputs, and any
edge                                                         word can change
while ACTIVE or WLGO is     hold (HOLD is   already set      nothing
high                        high)
after WLGO has fallen,      load            held in reset    no cycle, nothing
well before RST_B returns                                    visible at DOUT
near RST_B's return         load            set, or not,     served or not, with
                                            by the flop's    the inputs of its
                                            recovery         own edge
after RST_B has returned    load            set              served
==========================  ==============  ===============  ===================

An edge that is not served leaves every word and DOUT as they were. The
only race between the cycle and CLK left in the control is that of the
cycle flop's reset against GCLK. Its outcome decides only whether and how
soon ACTIVE rises, because the registers have already taken the inputs of
their own edge at GCLK, on time. The flop serves an edge whose GCLK comes
a little before RST_B has crossed half supply, 0.245 ns at ff and -40 C
in the recovery bench (section 6.3). In a probe run of the pattern deck
at ss and -40 C with an 8.0 ns cycle, on the layout of commit 4d428ad
outside CI, RST_B returned 0.39 ns after GCLK and ACTIVE rose 0.89 ns
after GCLK, against 0.88 ns at the edge before. Near the exact point of
the race the flop's own latch can resolve late, which delays that
cycle's start and its DOUT.

The plan asks that an edge which comes before the cycle has reset is not
served. The control keeps that rule up to the cycle flop's recovery
window, inside which an edge is served with its own inputs (design
review, row M14). At the exact point of the race the flop can stay
undecided for several ns, so such an edge can also be served up to a
cycle late (row M17). An edge that comes before HOLD has risen, a little
over a nanosecond after the served edge at ss and -40 C on the
schematic, can load the registers underneath the running cycle (row
M15). Edges must keep at least the cycle of section 6.2 apart, and then no
edge comes near either.

3.4 Operating rules
-------------------

The rules below hold for the user of the macro.

1. Only the rising CLK edge counts. CS is sampled while CLK is low, and an
   edge with CS low starts nothing.
2. CS, ADDR, DIN and WE must meet the setup and hold of section 7 at every
   rising edge with CS high, and CS at every rising edge. Section 7.1
   gives where these figures fail together.
3. Edges must keep at least the cycle of section 6.2 apart. The access
   bench uses 10 ns at every point.
4. At power-up the cycle flop may come up high and run one cycle on
   whatever its registers hold, and the output latch may sit between its
   states. DOUT is undefined until the first read, and the first edge
   that is served must come at least one cycle time after the supply is up.
5. The least CLK high and low times are not characterised. The benches
   hold CLK high for half of each cycle.
6. An edge that breaks rule 2, 3 or 5 can corrupt any word, not only the
   one addressed (design review, rows M15 and M16).

3.5 Output latch
----------------

Each bit has a latch of two nor2_2 gates. OUTb sets it and OUTBb resets it.
Both amplifier outputs are low while SAE is low, so the latch holds through
writes, through deselected edges and between reads. A buf_4 drives DOUTb.
A rising DOUT passes both gates of the latch and a falling one passes one,
so a rising edge is the slower of the two.

In a read that returns the value DOUT already holds, a split near the
amplifier's offset can raise the other output for a moment while the
amplifier resolves. DOUT can then glitch before it settles at the value
read (design review, row M11). The access bench reads only complemented
data, so it does not see this.

4 Layout
========

The macro is 62.48 um wide and 123.785 um high. The core stands on a
control block 43.10 um high, and the two share the supply straps at the
left edge. The control holds five rows of kit gates. Each row has a routing
channel above it, and the last has one below. The rows and channels are
listed below from the core downwards, with y from the macro's lower edge.

=========  ===========  ==============================================
Row        y (um)       Gates
=========  ===========  ==============================================
channel 0  above 33.36  14 tracks, the core's metal 2 ports drop into it
row 0      30.64        core drivers and the output latches
channel 1               6 tracks
row 1      23.62        cycle flop, decode and sense gates, reset and
                        precharge chains
channel 2               9 tracks
row 2      14.56        clock gate, hold gate and four address
                        registers
channel 3               7 tracks
row 3      6.86         two address registers and three data registers
channel 4               4 tracks
row 4      1.20         the fourth data register and the WE register
channel 5               1 track
=========  ===========  ==============================================

Rows 0 and 1 hold the same gates in the same order as in the control of
commit 8a56b61, with four rows, so that the paths from ACTIVE to WLEN and
SAE keep their wiring as far as the placer allows. The bitline split at
SAE follows small changes of that wiring. At ss and 125 C it was 111.6 mV
with the earlier control. A four-row trial with the WE register and a hold
gate on ACTIVE and WLEN at the end of row 1 gave 95.4 mV, and the five-row
layout with that hold gate gave 96.1 mV, in ``signoff sim
signoff/sram64x4.toml access`` runs of those trial layouts outside CI.
The five-row layout with an or2_1 on ACTIVE and WLGO gave 106.0 mV, and
the layout as built, whose or2_4 takes the same inputs, gives 107.1 mV
(section 5.2).

The gates are placed left to right on the 0.46 um site grid, with a tap
cell before any gate that would end more than 12 um past the last tap. Each
pin is reached on its own shape, as the kit's LEF gives it, by a contact
stack and a metal 1 pad, in a metal 2 column that rises to the channel
above the row or drops to the one below. Columns that go the same way keep
0.48 um apart, so their pads cannot touch. A net takes one metal 3 track in
each channel that it reaches. Nets that reach more than one channel climb
in metal 4. The core's PCH_B, DPCH_B, WDEN, SAE and DIN lines lie in metal
3 inside the core, and are reached by metal 4 columns over the slices,
which hold no metal 4 of their own. D of the cycle flop is tied high by its
track onto the VPWR strap. GCLK and RST_B each carry a label of their own
on a metal 3 track in the top cell, so that a bench can read them under a
planted layout fault.

The macro passes drc, lvs and pex in ``signoff run
signoff/sram64x4.toml`` (section 5.2 names the run).

5 Access Time
=============

5.1 Access bench
----------------

benches/access.sp is typed out by benches/access_deck.tcl (``make
benches``). It runs three cycles of 10 ns on the extracted macro with 100
ps input edges and 20 fF on each DOUT. The inputs change 0.5 ns before
each rising CLK edge.

=====  ===========  ==========================================================
Cycle  CLK (ns)     Operation
=====  ===========  ==========================================================
1      1.0          write word 21 (row 5, column 1) with 0101
2      11.0         read word 21, DOUT from 1010 to 0101
3      21.0         read word 42 (row 10, column 2), which holds 1010
=====  ===========  ==========================================================

Every storage node, the output latch and the cycle flop start from initial
conditions. RST_B is held low in the operating point too, because a level
forced on ACTIVE alone leaves the flop's inner latches free, and the flop
could then start a cycle before the first edge. Each DOUT bit makes one
rising and one falling edge. The bench prints the figures below.

=============  ==================================================================
Figure         Meaning
=============  ==================================================================
t_access_ns    CLK at 50 % to the last crossing of DOUT at 50 %, worst over the
               eight edges of both reads
t_rise_ns      the same, worst over the rising edges
t_fall_ns      the same, worst over the falling edges
bl_split_mv    data-line split at the amplifier input when SAE passes 50 %,
               least over both reads and every bit
stage_*_ns     CLK at 50 % to GCLK, ACTIVE, WLGO, WLEN, the read row's word line,
               SAE, OUT and OUTB at 50 % in the first read
write_window   the written row's word line at 50 %, rising to falling, in the
_ns            write
precharge_gap  that word line falling through 50 % to PCH_B falling through
_ns            50 %
decode_margin  WLEN rising through 50 % after the last predecoded line of the
_ns            third cycle's new address crosses 50 %
t_ready_ns     CLK at 50 % to RST_B's return through 50 % after its fall, the
               greater over the write and the first read
=============  ==================================================================

An edge is timed only where the bit stands on its old side of 10 % and
90 % at the clock edge and on its new side at the end of the cycle. Times
and the split are printed only when all eight edges and both SAE rises were
found. The last read is followed for 6.5 ns, past the 6 ns limit, so a slow
read is timed and fails the row rather than going missing.

5.2 Results
-----------

The sign-off configuration holds the specification row access (at most
6 ns) and the stretch row bitline_split (at least 90 mV) at tt, ss and ff,
each at -40 and 125 C. The project rows write_window (at least 1.0 ns,
the window that the slice bench writes in), precharge_gap (at least 0 ns)
and decode_margin (at least 0.1 ns) hold at the same points. The figures
below are from the runs ``signoff sim signoff/sram64x4.toml access
--corner X`` on the layout of commit fc1e4da, outside CI.

=========  ==========  ==========  ==========  ============
Point      t_access    t_rise      t_fall      bl_split
           (ns)        (ns)        (ns)        (mV)
=========  ==========  ==========  ==========  ============
tt -40 C   3.029       3.029       2.882       163.7
tt 125 C   3.067       3.067       2.950       112.7
ss -40 C   5.020       5.020       4.763       146.8
ss 125 C   4.627       4.627       4.443       107.1
ff -40 C   2.169       2.169       2.070       212.9
ff 125 C   2.430       2.430       2.340       187.7
=========  ==========  ==========  ==========  ============

The same bench on the earlier control (commit 8a56b61, enable gate on
ACTIVE and RST_B, four control rows), run the same way outside CI, gave
the figures below. The access moved by at most 22 ps, and the split fell
by 4 to 19 mV at every point, because SAE now fires sooner after the word
line (section 4).

=========  ============  ============  ===========  =============
Point      t_access      t_access      bl_split     bl_split
           before (ns)   after (ns)    before (mV)  after (mV)
=========  ============  ============  ===========  =============
tt -40 C   3.007         3.029         168.0        163.7
tt 125 C   3.057         3.067         118.3        112.7
ss -40 C   5.015         5.020         150.9        146.8
ss 125 C   4.617         4.627         111.6        107.1
ff -40 C   2.168         2.169         231.5        212.9
ff 125 C   2.421         2.430         197.2        187.7
=========  ============  ============  ===========  =============

The rising DOUT edge is the slower at every point, because it passes both
gates of the output latch. The slowest access, 5.020 ns at ss and -40 C,
leaves 0.980 ns to the 6 ns row. The least split, 107.1 mV at ss and
125 C, is 17.1 mV above the 90 mV of six offset sigmas with nominal
devices. Section 9.2 gives it under mismatch for the earlier control.

The same runs gave the write and decode figures below.

=========  ============  ===============  ===============
Point      Write window  Precharge gap    Decode margin
           (ns)          (ns)             (ns)
=========  ============  ===============  ===============
tt -40 C   2.251         0.542            0.255
tt 125 C   2.248         0.562            0.257
ss -40 C   3.832         0.969            0.427
ss 125 C   3.394         0.901            0.387
ff -40 C   1.539         0.345            0.173
ff 125 C   1.667         0.380            0.200
=========  ============  ===============  ===============

The write window is shortest at ff, where the delay cells are fastest, and
still 0.539 ns longer than the 1.0 ns that the slice bench proves enough
for the slowest write with three sigmas of mismatch (column periphery
datasheet, section 7).

5.3 Cycle timing against the budget
-----------------------------------

The table below sets the stage times of the same runs at ss, 1.62 V and
125 C beside the plan's budget there. Each time is from CLK at 50 % to
the named net at 50 % in the first read. The plan's steps do not map one
to one onto the control's stages, so each row gives the plan's steps that
it covers.

==========================  =========  ==========  ==================================
Stage                       CLK to     Stage       Budget (ns)
                            (ns)       (ns)
==========================  =========  ==========  ==================================
clock gate (GCLK)           0.355      0.355       CLK to flip-flop output, 0.75
cycle flop (ACTIVE)         1.144      0.789
decode delay (WLGO)         1.780      0.636       predecode, decode and word-line
                                                   driver, 0.8
WLEN buffer (WLEN)          2.116      0.336
word-line driver (WL5)      2.577      0.461
SAE gate and buffer (SAE)   2.865      0.288       word line to split 0.2, SAE
                                                   margin 0.6
sense amplifier (OUT)       4.009      1.144       amplifier and latch, 0.5
output latch and buffer     4.627      0.618       output buffer, 0.4
(DOUT rising)
total                       4.627                  3.25
==========================  =========  ==========  ==================================

The access is 1.377 ns over the plan's 3.25 ns and 1.373 ns inside the
specification's 6 ns. Two stages take most of the difference:

1. The sense amplifier takes 1.144 ns against the plan's 0.5 ns for the
   amplifier and the latch together. It decides in up to 1.24 ns at ss and
   125 C with a 90 mV split (design review, row S1). A faster amplifier,
   such as the continuous-time amplifier of the next release, would save
   up to about 0.65 ns of this stage if it decided in the plan's 0.5 ns.
2. The path from GCLK to WLEN takes 1.761 ns, of which 0.636 ns is the
   decode delay (buf_1 and and2_1). It only keeps WLEN behind the
   predecoded lines (decode_margin 0.387 ns here). Registering the
   predecoded lines instead of the address, so that they settle with
   ACTIVE, would let WLEN follow ACTIVE through the buffer alone.

With both, the access at ss and 125 C would come to about 3.4 ns, near
the plan's figure. These savings are estimates from the stage table, not
runs.

COLEN rises with ACTIVE, which the same run gives 1.144 ns after CLK at
ss and 125 C, 1.721 ns before SAE. The column select passes 90 % at most
0.883 ns after COLEN (array core datasheet, section 8), so the mux is open
well before the amplifier fires, although the core's stretch row
select_time is missed at ss.

5.4 Gated clock
---------------

GCLK follows CLK by the clock gate's delay, which the input hold figures
of section 7 include. The access bench prints it as stage_gclk_ns, and
the project rows gclk_delay_tt, gclk_delay_ss and gclk_delay_ff hold it at
each corner, at -40 and 125 C, to the greatest value of the table below
plus 10 ps, rounded up to 10 ps. The values are from the runs of section
5.2.

======  ============  ============  ==========
Corner  -40 C (ns)    125 C (ns)    Row (ns)
======  ============  ============  ==========
tt      0.237         0.248         0.26
ss      0.362         0.355         0.38
ff      0.182         0.205         0.22
======  ============  ============  ==========

The access bench holds CS high, so its edges cannot show a late enable.
The pattern bench times GCLK on every edge with CS high instead (section
6.1), and the row gclk_spread holds its greatest less its least delay
within a run to 20 ps at every point of the pattern.

6 Pattern Test and Cycle Time
=============================

6.1 Pattern bench
-----------------

benches/pattern.sp is typed out by benches/pattern_deck.tcl (``make
benches``) and runs on the extracted macro at each corner's own
temperature, and at ss and -40 C as well. It applies 32 cycles at the
corner's bench cycle (section 6.2), with the input timing of the access
bench: ADDR, DIN, WE and CS
change 0.5 ns before each rising CLK edge, CLK is high for half of each
cycle and every DOUT carries 20 fF. The cycles are listed below.

======  ============  =====================================================
Cycle   Operation     Purpose
======  ============  =====================================================
1-4     write         corner words 0 and 60 with 0101, 3 and 63 with 1010
5-8     write         words 1 (1010), 62 (1010), 59 (0101) and 44 (1010),
                      next to a corner word in ADDR0, ADDR1, ADDR2 and
                      ADDR4 alone
9-16    read          words 1, 0, 62, 60, 63, 59, 3 and 44
17      write 1010    word 0
18      deselected    CS low, WE high, word 44, data 0101
19-21   write         corner words 3 (0101), 60 (1010) and 63 (0101)
22-24   write 0101    words 2 and 32, next to word 0 in ADDR1 and ADDR5
                      alone, and word 9, next to word 1 in ADDR3 alone
25-32   read          words 3, 0, 63, 44, 2, 60, 9 and 1
======  ============  =====================================================

Each corner word is read with both data. For every address bit, a word
that differs from a word that is read in that bit alone is written with
the other data after it and before its read, so a lost, stuck or joined
address bit returns the neighbour's data. Every column is read with both
data in every bit: words 1 and 9 of column 1 hold 1010 and 0101, and
words 62 and 2 of column 2 hold 1010 and 0101, beside the corner words of
columns 0 and 3. The read of cycle 16 returns 1010, which DOUT already
holds from the read of cycle 15, and every other read returns the
complement of the read before it, so a read that does not happen cannot
pass and one read shows a DOUT that leaves its level without cause. Cycle
18 follows the write of word 0 with an edge that must do nothing, and
words 0 and 44 are read again in cycles 26 and 28. The generator refuses a
cycle list that breaks any of these rules or reads a word before writing
it (lib/pattern.tcl).

The deck sets no initial condition and reads no net inside the macro but
GCLK, because a planted fault that changes the layout leaves only the
ports and the nets labelled in the top cell with their names. The macro starts from its operating point, and the
first edge comes one cycle later, as operating rule 4 (section 3.4)
requires. DOUT is not judged before the first read, and the first read is
not timed.

A read is right where every DOUT bit stands beyond 90 % of its level at
the next rising CLK edge, or one cycle after the last edge, and stays
beyond it for the rest of its window. A bit's window runs to the next
edge, from the read's edge where the bit already stood beyond its level
there, and otherwise from its first crossing of that level. A DOUT bit
that swings away from its level and back inside a read, which neither
the access bench nor a check at the next edge alone can see, is so
counted as wrong. In every write and in the deselected edge after the
first read, every DOUT bit must stay beyond 90 % of the level of the last
read for the whole cycle. Every edge with CS high must give a GCLK pulse,
whose rise through half supply is timed from CLK's, and the deselected
edge must keep GCLK below 10 %. The figures are listed below.

======================  ==================================================
Figure                  Meaning
======================  ==================================================
errors                  wrong DOUT bits over the 16 reads
bits_checked            DOUT bits compared, 64
deselect_errors         DOUT bits that left their level in a write or in
                        the deselected edge, and wrong bits in the reads
                        of cycles 26 and 28
dout_high_least_pct     least DOUT, in % of the supply, over the windows
                        of bits read as one that start at the read's edge
dout_low_greatest_pct   greatest DOUT, in % of the supply, over the
                        windows of bits read as zero that start at the
                        read's edge
t_read_ns               greatest CLK to DOUT at 50 % over the reads after
                        the first that change DOUT, printed only when
                        every bit changed inside its cycle
t_gclkK_ns              CLK to GCLK at 50 % at edge K, for every edge with
                        CS high
t_gclk_ns               the greatest of those
gclk_spread_ns          the greatest less the least of those, printed with
                        the others only when every edge with CS high gave
                        a GCLK pulse
======================  ==================================================

A window that starts at a crossing starts at the level itself, so only
those that start at the edge give the least and greatest values, in this
list the read of cycle 16. The tests of tests/pattern.test run the deck
on a stand-in macro whose DOUT is drawn by sources and check the judges
at 89 % and 91 % of the supply for a one, 11 % and 9 % for a zero, in a
read that changes DOUT, in the read of the word DOUT holds and in a
write.

A GCLK pulse at the deselected edge counts as a deselect error.

The rows pattern (at most 0 bits) and pattern_checked (at least 64 bits)
of the specification, and the project's rows deselect_errors (at most 0
bits) and gclk_spread (at most 0.02 ns), judge the bench at each corner's
own temperature. The deck takes its cycle from the supply, which differs
at every corner (1.62 V at ss, 1.80 V at tt and 1.98 V at ff), so one
deck serves the three corners. No row reads the bench's cycle, which is a
constant of the deck. The cycle that the macro itself needs is given by
the access bench (section 6.7).

The project rows deselect_errors_cold, pattern_cold, pattern_checked_cold
and gclk_spread_cold run the same deck at ss, 1.62 V and -40 C, where the
shortest cycle is longest, with the period that the rows give, 8.8 ns, the
cycle to use at ss (section 6.2). pattern_cold and pattern_checked_cold
are the pattern rows at that point. Its deselected edge, with CS falling
0.5 ns before CLK after a selected write, is the case that the earlier
control served at ss and -40 C (design review, row M-A, case a). Its GCLK
delays, printed for every edge, are case c of that row.

6.2 Shortest cycle
------------------

The shortest cycle at which the pattern passes was found for each corner
outside CI by sizing/min_cycle.tcl. The search takes the run folder that
``signoff sim signoff/sram64x4.toml pattern`` leaves, with the extracted
macro, and reruns its deck with the cycle replaced, and where asked the
temperature. It bisects between a cycle that fails and one that passes
with the library's bisection (lib/search.tcl), which the reset-recovery
and setup and hold searches of sections 6.3 and 7 use as well. A run that
ngspice voids counts as failing, which can only lengthen the
result. The search assumes a single boundary between failing and passing
cycles, which it does not prove. The searches of the table ran outside
CI on the run folders of ``signoff sim signoff/sram64x4.toml pattern``
made on the working tree of commit ab92788 before it was committed, whose
layout and pattern deck are those of this revision, with that deck given
as BENCH. The results are listed below.

=========  ======  ============  ============  ==========  ==============
Corner     Temp    Longest       Shortest      Bench       Earlier
           (C)     failing (ns)  passing (ns)  cycle (ns)  pattern (ns)
=========  ======  ============  ============  ==========  ==============
tt         27      4.6953        4.7031        5.0         4.6953
tt         125     4.7063        4.7125        none        none
ss         125     7.1063        7.1156        7.5         7.1074
ss         -40     7.9664        7.9750        8.8         7.9948
ff         -40     3.2750        3.2812        3.5         3.2820
ff         125     3.5953        3.6023        none        none
=========  ======  ============  ============  ==========  ==============

The last column gives the shortest passing cycle of the earlier cycle
list of the pattern, with no read of column 2 and none of a word that
DOUT holds, on the layout of commit fc1e4da. The new list passes at
cycles within 20 ps of those. Each search was started as ``tclsh
sizing/min_cycle.tcl --source RUN --folder FOLDER --deck BENCH`` with the
bounds and steps listed below, RUN being the run folder of its corner.
The boundary lies between the two figures of each row, so no cycle inside
that gap may be taken as passing.

=========  ======================================================
Point      Further options
=========  ======================================================
tt 27 C    ``--low 4.5 --high 5.0 --steps 6``
tt 125 C   ``--temp 125 --low 4.5 --high 5.3 --steps 7``
ss 125 C   ``--low 6.9 --high 7.5 --steps 6``
ss -40 C   ``--temp -40 --low 7.7 --high 8.8 --steps 7``
ff -40 C   ``--low 3.1 --high 3.5 --steps 6``
ff 125 C   ``--temp 125 --low 3.3 --high 4.2 --steps 7``
=========  ======================================================

The earlier control served an edge only once its enable, which waited for
RST_B, had returned and met the clock gate's setup, and near that point a
late enable delayed GCLK and with it the next reset, so its cycle grew by
about 0.7 to 1.4 ns. The cycle flop now takes an edge whose GCLK comes a
little before RST_B's return (section 3.3), and no delay carries from one
cycle to the next. A failing cycle shows wrong reads, because an edge
that comes well before RST_B's return is not served.

The bench runs at the shortest passing cycle at its corner's own
temperature plus 5 %, rounded up to 0.1 ns, so that it checks the macro
close to the boundary. The cycle to use, listed below, is the shortest
passing cycle over temperature plus 10 %, rounded up to 0.1 ns, because
the searches did not vary mismatch or wiring resistance (section 10,
item 7). At ss the shortest cycle is longer at -40 C than at 125 C,
because the reset chain's delay cells are slowest in the cold, and the
pattern runs at ss and -40 C at that cycle.

======  =============  ===================================================
Corner  Cycle (ns)     Source
======  =============  ===================================================
tt      5.2            search at 125 C, the longer of the two at tt
ss      8.8            search at -40 C, the longer of the two at ss
ff      4.0            search at 125 C, the longer of the two at ff
======  =============  ===================================================

The cycle at ff was 3.7 ns in the earlier revision, from a search at
-40 C alone. The return of the cycle flop's reset comes later at 125 C
(section 6.7), and the search there needs 3.6023 ns, so 3.7 ns held only
2.7 % above the boundary. The earlier control required 10.3 ns at ss and
a CS setup of 1.0 ns at ss and -40 C. The cycle at ss now meets the
plan's 10 ns.

6.3 Edges at the reset's return
-------------------------------

benches/recovery.sp is typed out by benches/recovery_deck.tcl. It runs
two reads on the extracted macro from initial conditions. The first reads
word 42 (1111 onto DOUT from 0000), and the second comes a gap later,
given by the row, with address 21, whose ADDR2 then moves to 17 0.3 ns
after CLK. Words 21 and 17 hold 0101 and 1010. The second edge is served
where ACTIVE is low at it and rises after it. The bench counts an error
where the second GCLK comes more than 20 ps later than the first after
its CLK edge, where a served edge leaves DOUT other than 0101, where an
edge that is not served changes DOUT, or where a DOUT bit stands between
10 % and 90 % 4 ns after the edge. It prints the error count, whether the
edge was served and gated, the word on DOUT, both GCLK delays and the time
from RST_B's return to the second edge.

sizing/recovery_edge.tcl bisects the gap between one that is refused and
one that is served, on a run folder of the bench, as the cycle search
does. The searches at ff, 1.98 V and -40 C below were started as ``tclsh
sizing/recovery_edge.tcl --source RUN --folder FOLDER --steps 10`` with
the bounds given, on this control (layout of commit fc1e4da) and on the
earlier control (commit 8a56b61), both outside CI.

==============  ============  ==========  ============  =================
Control         Gap (ns)      Edge        CLK to GCLK   Word on DOUT,
                              served      second (ns)   errors
==============  ============  ==========  ============  =================
this, 2.8 to    3.0816        no          0.1779        1111, 0
3.5 ns          3.0823        yes         0.1779        0101, 0
earlier, 3.3    3.6799        no          (no pulse)    1111, 0
to 3.8 ns       3.6804        yes         0.3341        0101, 1
==============  ============  ==========  ============  =================

The first GCLK came 0.1783 ns after CLK with this control and 0.1758 ns
with the earlier one. With this control the second GCLK kept within 0.4 ps
of the first in all twelve runs of the search, whether the edge was served
or not, and the refused and served edges came 0.4236 and 0.4230 ns before
RST_B crossed half supply. With the earlier control the edges just served
near its boundary, 0.17 ns after RST_B's return, got GCLK 17 to 158 ps
late, and the bench counted each as an error. The moved address was not
read in those runs, because ADDR2 moved only 34 ps before even the latest
GCLK, less than the register's setup. The design review's probe of the
schematic saw the moved address taken (row M8).

The project rows recovery_refused and recovery_served run the bench at
ff and -40 C with the two gaps of this control's boundary and hold its
error count at 0. Which side of the boundary each run falls on may move
with the layout, and either outcome passes where GCLK is on time and DOUT
is right.

6.4 Results
-----------

The results of the pattern runs of the sign-off run in CI on a clean
clone of commit ab92788 (doc/timetable.rst), whose pattern deck and
layout are those of this revision, are listed below. Every row of the
bench held, at its own temperature and at ss and -40 C.

======  ======  =====  =====  =======  ========  =========  =========  =========
Corner  Temp    Cycle  Wrong  Bits     Deselect  Slowest    Greatest   GCLK
        (C)     (ns)   bits   checked  errors    read (ns)  GCLK (ns)  spread
                                                                       (ps)
======  ======  =====  =====  =======  ========  =========  =========  =========
tt      27      5.0    0      64       0         3.049      0.2482     6.5
ss      125     7.5    0      64       0         4.659      0.3583     3.6
ff      -40     3.5    0      64       0         2.230      0.1867     5.7
ss      -40     8.8    0      64       0         5.062      0.3624     2.5
======  ======  =====  =====  =======  ========  =========  =========  =========

The same runs gave the DOUT levels of the read of cycle 16, which returns
the word that DOUT holds, in the table below. The ones stayed at least
96.4 % of the supply and the zeros at most 2.5 %, against the 90 % and
10 % of the judge.

======  ======  ====================  =======================
Corner  Temp    Least one (% of VDD)  Greatest zero (% of VDD)
        (C)
======  ======  ====================  =======================
tt      27      97.73                 1.19
ss      125     98.99                 2.47
ff      -40     98.73                 0.10
ss      -40     96.42                 0.10
======  ======  ====================  =======================

At ss and -40 C the deselected edge of cycle 18, with CS falling 0.5 ns
before CLK after the write of word 0, gave no GCLK pulse and left word 44
as it was, and GCLK came 0.3599 to 0.3624 ns after CLK at the 31 edges
with CS high, with no growth from edge to edge (design review, row M-A,
cases a and c). The slowest read at ss and 125 C, 4.659 ns, is 0.7 %
longer than the access bench's 4.627 ns (section 5.2), because the
pattern reads other words at a shorter cycle. At every point the slowest
read stays inside the 6 ns of the access row.

6.5 Second check of the shortest cycle
--------------------------------------

The pattern search and the recovery search of section 6.3 find the
shortest spacing at which an edge is served with two different decks. At
ff and -40 C the recovery bench serves its second edge from a gap of
3.0823 ns, and the pattern passes from 3.2812 ns, 6.5 % longer. The
pattern asks more of each edge than the recovery bench does, because
every one of its 32 cycles must be served at that spacing and its reads
must end by the next edge, and both searches take their own step. The
two figures lie well within a factor of 2 of each other, so a search that
closed on the wrong side or a cycle counted twice would show.

The kit's Liberty gives the cycle flop sky130_fd_sc_hd__dfrtp_2 a recovery
of RESET_B before CLK of 0.189 ns at its smallest transitions
(ff_n40C_1v95), while the flop in the macro takes an edge whose GCLK comes
0.245 ns before RST_B crosses half supply (section 6.3), where RST_B is
driven by the inv_1 at the end of the reset chain. The two disagree by
0.43 ns. The cause was not studied, and the Liberty figure is not used as
a check of the search.

6.6 Planted fault alias_address
-------------------------------

The planted fault tests/faults/alias_address.patch gives every PA
predecoder gate ADDR2 where it read ADDR3, in the generated netlist and in
the layout alike, so LVS still matches. In sign-off runs of the drc and
lvs checks alone on a patched clone outside CI, sram64x4 and
sram64x4_core passed both. Two words that differ in ADDR3
alone then share one physical row. The sign-off command applies the patch
to a copy, rebuilds the macro (``make sram64x4``) and requires the
project row pattern_tt, the row pattern at tt alone, to fail, so that it
reruns one pattern run rather than three. In a run of the patched macro with the earlier control
and the earlier cycle list at tt and 27 C outside CI, with a 6.1 ns
cycle, the read of word 3 in cycle 30 returned 0101, the data written to
word 11 in cycle 21, so errors was 4. In the present list, word 9 is
written with 0101 in cycle 23 and word 1, which differs from it in ADDR3
alone and holds 1010, is read in cycle 32. The decode check of the
test suite core_netlist.test also fails on the patched netlist. The decode
bench was not run on it.

6.7 Return of the cycle flop's reset
------------------------------------

The pattern bench's cycle is a constant of its deck, so no row reads it.
The access bench prints instead t_ready_ns, the time from CLK at half
supply to RST_B's return through half supply after its fall, the later of
the write and the first read (section 5.1). RST_B is labelled in the top
cell, so the figure reads a net that keeps its name on any layout. An
edge that comes after RST_B's return is served (section 3.3), so the
figure bounds the cycle that the macro needs from above. The project row
cycle_ready holds it to at most 10 ns, the plan's cycle at ss, at tt, ss
and ff at -40 and 125 C. The run ``signoff sim signoff/sram64x4.toml
access`` on commit ab92788, outside CI, gave the figures below, set
beside the shortest passing cycles of section 6.2. That commit's decks
held only the high node of each cell in the operating point. A run of
the same bench made before it, with both nodes held as in this revision,
gave the same figures to the printed digits.

=========  ==========  ===============  ==========
Point      t_ready     Shortest         Ratio
           (ns)        passing (ns)
=========  ==========  ===============  ==========
tt -40 C   5.091       not searched
tt 125 C   5.102       4.7125           1.083
ss -40 C   8.674       7.9750           1.088
ss 125 C   7.743       7.1156           1.088
ff -40 C   3.542       3.2812           1.080
ff 125 C   3.877       3.6023           1.076
=========  ==========  ===============  ==========

The figure lies 7.6 to 8.8 % above the shortest passing cycle at every
point searched, because the cycle flop serves an edge whose GCLK comes a
little before RST_B's return. The datasheet's cycles hold every point's
figure (5.2 ns at tt, 8.8 ns at ss and 4.0 ns at ff). The project row
cycle_ready_search is the figure's check against a second method. It
holds t_ready at ff and -40 C between the shortest passing cycle of the
search there, 3.2812 ns, and 25 % above it, so a figure off by a factor
of 2, or one timed on RST_B's fall (2.05 ns after CLK there), fails. The
tests access-ready-1 and -2 check on a stand-in that the later of the two
returns is taken in either order and that a reset that returns after the
next edge prints no figure.

7 Input Setup and Hold
======================

7.1 Figures
-----------

The setup and hold of CS, ADDR, DIN and WE against CLK are listed below.
A setup is the least time from the input's half-supply crossing to CLK's,
and a hold the least time from CLK's crossing to the input's. A negative
figure means that the input may change on the other side of the edge.
Each figure is the largest over the four points searched, each of which
is given in section 7.3, and was found on the extracted macro without
mismatch.

======  ===========  ==========  ==========================================
Input   Setup (ns)   Hold (ns)   Worst point
======  ===========  ==========  ==========================================
CS      0.28         -0.03       setup at ss and -40 C, hold at ff and -40 C
ADDR    0.00         0.28        ss and -40 C
DIN     -0.01        0.30        ss and -40 C
WE      0.00         0.27        ss and -40 C
======  ===========  ==========  ==========================================

CS meets only the clock gate's latch, so its setup is that latch's own.
ADDR, DIN and WE meet registers clocked by GCLK, which follows CLK by the
gate's delay (section 5.4), so their hold is about that delay and their
setup close to zero. The benches change ADDR, DIN, WE and CS 0.5 ns before
each edge and hold them until 0.5 ns before the next, inside every figure
of the table. Each figure was searched with only the input under test near
the edge and the other side of its own window relaxed, and the figures do
not hold together at ss and -40 C. There a deselected edge whose CS is low
only a little longer than from its setup to its hold is served and writes,
and ADDR, DIN and WE that all change a little after their holds store wrong
data, because inputs that switch while GCLK rises delay it. Only the bench
timing above has been shown to hold with every input at once.

7.2 Benches and search
----------------------

benches/timing_deck.tcl types out eight decks, benches/timing_X_setup.sp
and benches/timing_X_hold.sp for each input X. Each starts the array, the
output latch and the cycle flop from initial conditions, applies its test
edges at 12 ns at ss, 8 ns at tt and 6 ns at ff, picked by the supply, with
the input's offset from CLK given by the parameter offset, and judges only
DOUT. Each covers both directions of its input in one run, so that a
figure is the worse of the two.

======  ======================================================================
Input   Test edges
======  ======================================================================
CS      CS rises before a served edge, and falls before a deselected write
        edge that follows a selected write and must not be served (setup).
        CS falls after a served write edge, which must complete, and rises
        after a deselected write edge, which must not be served (hold).
ADDR    a read whose address moves between two words that differ in all six
        bits, each holding its own word and every other word a third, before
        the edge (setup) or after it (hold)
DIN     a write whose data moves between a word and its complement, read
        back at a later edge
WE      one edge from read to write and one from write to read
======  ======================================================================

Each deck prints errors (wrong DOUT bits at their check times, and edges
served or not served against the rule), checked (the bit checks made) and
offset_ns, the offset that it measured on its sources.

sizing/setup_hold.tcl bisects the offset of one bench at one point on a
run folder that ``signoff sim`` leaves, between a failing and a passing
bound, with a fixed number of steps that ends 10 ps from the boundary. Both
bounds are tried first, and a void run counts as failing. Its report mode
wrote doc/studies/setup_hold.txt, which lists every search, its run
folders and its command lines. The 32 searches ran outside CI on run
folders of commit ef7fa78, whose layout is that of this revision, each
with five steps over 0.32 ns about a first result. The first results came
from searches over 2.56 ns on commit 4d428ad, whose hold gate was an
or2_1. With the or2_4, five of the eight boundaries at ss and -40 C
moved by 10 ps, which the boundary rows of section 7.4 showed, and five
boundaries at the other points moved by 10 ps either way, so every search
was run again.
On commit 4d428ad, runs 20 ps and 50 ps on either side of each worst
boundary agreed with a single boundary. At the boundaries of CS the deselected edge
was served, at those of ADDR the read returned the background word of a
mixed capture, and at those of DIN the falling bits failed setup and the
rising bits hold. The two WE directions cannot be told apart at the
ports.

7.3 Results at every point
--------------------------

The smallest passing offset of every search is listed below, in ns. The
largest failing offset of each lies 10 ps beyond it.

======  ============  ============  ============  ============
Figure  ss -40 C      ss 125 C      ff -40 C      tt 27 C
======  ============  ============  ============  ============
CS      0.28 / -0.07  0.20 / -0.10  0.10 / -0.03  0.14 / -0.05
ADDR    0.00 / 0.28   -0.14 / 0.23  -0.06 / 0.14  -0.07 / 0.18
DIN     -0.01 / 0.30  -0.14 / 0.24  -0.05 / 0.15  -0.07 / 0.19
WE      0.00 / 0.27   -0.14 / 0.22  -0.06 / 0.14  -0.07 / 0.17
======  ============  ============  ============  ============

Each entry gives setup, then hold. At ss and -40 C the window of setup
plus hold of ADDR, DIN and WE is 0.27 to 0.29 ns, against 0.08 to 0.12 ns
at the other points. The cause was not studied.

7.4 Boundary rows in CI
-----------------------

The project rows X_setup_inside and X_hold_inside run each bench at its
worst point with the offset of section 7.1 and hold errors at 0, with
X_setup_checked and X_hold_checked holding the checks made to 16 (8 for
ADDR). The rows X_setup_outside and X_hold_outside run it 10 ps outside
and require at least one error, so that a figure that has grown loose
fails as well as one that no longer holds. The deselected write edge of
the CS setup bench, 10 ps outside the setup, is case a of design review
row M-A.

8 Second Simulation
===================

The access time is compared at ss, 1.62 V and 125 C with the sum of its
stage delays, each measured in a short run of its own gates and loads
(``make access-stages``, sizing/access_stages.tcl). The comparison is made
on the schematic on both sides, because the kit's gate netlists give no
diffusion areas (design review, row A1) and only the schematic can be cut
into stages. The access bench ran on the macro schematic of commit
10459f8 there, with the model header, the kit's gates and
cells/sram64x4.spice put before it as tests/decode.test assembles a deck,
and ``tclsh sizing/access_stages.tcl --figures`` compared its log with the
sums, as the table below gives. Both runs were made outside CI.

==============================  ============  ============
Stage                           Rise (ns)     Fall (ns)
==============================  ============  ============
clock gate, CLK to GCLK         0.213         0.213
cycle flop, GCLK to ACTIVE      0.390         0.390
decode, ACTIVE to WLGO          0.311         0.311
WLEN buffer, WLGO to WLEN       0.180         0.180
SAE gate, WLEN to SAE           0.401         0.401
amplifier, SAE to OUT or OUTB   1.006         1.006
output latch to Q               0.181         0.082
output buffer, Q to DOUT        0.190         0.189
sum                             2.872         2.771
access bench, schematic         2.610         2.514
difference                      +10.0 %       +10.2 %
==============================  ============  ============

The comparison fails past 25 %, so a factor of 2 in either figure, or a
figure missing for either edge, fails it (tests access_stages-compare-1
to -6 and access_stages-figures-2). The amplifier's stage holds its data
lines at fixed levels (219 mV apart at a 1.571 V common mode, the least
split of a schematic run of the bench made with an earlier control,
against 224.1 mV in the run of the table) and takes 1.006 ns, against
0.742 ns inside the bench, where the split keeps growing while the
amplifier decides. That stage makes the whole 10 % difference. The rising
and falling edges differ by only about 4 %, so the 25 % bound does not
catch two swapped edges of this macro, and the edges are compared each
with its own sum. Every stage deck finds its operating point by source
stepping alone, because gmin stepping failed on the clock stage, whose
twelve flops have every input tied, before source stepping converged.

On the extracted macro the same access takes 4.627 ns (section 5.2),
1.77 times the schematic's, for the reason of row A1. The same two runs
on commit b4083dd, with the or2_1 hold gate, gave sums of 2.853 and
2.752 ns against 2.596 and 2.495 ns from the bench. The or2_4's larger
input load on ACTIVE and WLGO slows the flop and decode stages by 7 and
10 ps.

9 Runs Outside CI
=================

The runs of sections 9.1 and 9.2 were made on the earlier control, with
the enable gate on ACTIVE and RST_B and four control rows, and were not
repeated for this revision. The stages up to GCLK and from ACTIVE on are
the same gates, and the access of section 5.2 moved by at most 16 ps.
Sections 9.3 and 9.4 were run on this revision.

9.1 Wiring resistance
---------------------

CI extracts the macro with capacitance only. The run ``signoff sim
signoff/sram64x4.toml access --corner ss -D extraction=rc`` extracts it
with wiring resistance as well (35,954 resistors) and runs the access
bench at ss, 1.62 V, at both temperatures. It took 26 min 26 s on two
threads. Its figures are set beside those of the capacitance-only
extraction of the same layout below.

===========================  ==============  ==============  ===============
Figure                       ss -40 C        ss 125 C        Change
                             (c / rc)        (c / rc)
===========================  ==============  ==============  ===============
t_access_ns                  5.015 / 5.600   4.617 / 5.051   +11.7 %, +9.4 %
t_fall_ns                    4.742 / 5.284   4.423 / 4.831
bl_split_mv                  150.9 / 153.9   111.6 / 112.6   +2.0 %, +0.9 %
stage_sae_ns                 3.223 / 3.582   2.838 / 3.094
decode_margin_ns             0.378 / 0.386   0.352 / 0.356
write_window_ns              3.807 / 4.085   3.401 / 3.603
===========================  ==============  ==============  ===============

Wiring resistance slows the access by 9 to 12 %, close to the 9 to 14 %
that the sign-off command gives for a sky130 gate, and leaves 0.400 ns to
the 6 ns row at ss and -40 C. The split grows by at most 3.0 mV, because
SAE and the word line are slowed alike. The bench reads columns 1 and 2
of every bit, so column 3 of bit 3, at the word line's far end, is not
read.

9.2 Mismatch
------------

The run ``signoff sim signoff/sram64x4.toml access --corner ss --samples
10`` gives the access bench ten fixed-seed mismatch samples of the
extracted macro at ss, 1.62 V and 125 C, outside CI. It took 4 min 8 s
on four threads. Its figures are listed below.

======  ===========  ============  ==================
Sample  t_access     bl_split      Wrong DOUT edges
        (ns)         (mV)
======  ===========  ============  ==================
1       4.619        104.3         0
2       4.641        137.1         0
3       4.589        77.8          0
4       4.634        128.0         0
5       4.742        104.4         0
6       4.612        115.2         0
7       4.584        82.5          0
8       4.689        102.1         0
9       4.737        94.5          0
10      4.648        125.9         0
======  ===========  ============  ==================

Every read returned its word, and the access stayed within 4.58 to
4.74 ns. The split fell below 90 mV in two samples of ten, to 77.8 mV, as
design review row M10 expects, because SAE follows gate delays and not
the read current. 77.8 mV is still 8.7 times the amplifier's offset
sigma at ss and 125 C (8.97 mV, design review section 3), but the stretch
row's 90 mV does not hold under mismatch.

9.3 Split at SAE under mismatch and read yield
----------------------------------------------

benches/split.sp is typed out by benches/access_deck.tcl with ``--split
1``. It is the access bench without its write. Word 21 starts with 0101,
and the reads of words 21 and 42 come 8.8 ns apart, the cycle to use at
ss, so that one mismatch sample runs 16.3 ns in place of 27.5 ns. It
prints the same figures as the access bench, without the write window.
The project's stretch row split_mismatch prints its least split at SAE
under mismatch at ss, 1.62 V and 125 C as the mean less three sigma of 10
fixed-seed samples against 90 mV. The rows split_reads_mismatch and
split_checked_mismatch hold every DOUT bit of both reads right in every
sample, with 8 bits checked. Ten samples are what the CI time of
doc/timetable.rst leaves room for.

The run ``signoff sim signoff/sram64x4.toml split --corner ss --samples
40 --at temp=125`` outside CI, on the working tree that became commit
ab92788, gave the figures below. Its first 10 samples are those of the
rows, and its deck held only the high node of each cell in the operating
point, which left the access bench's figures unchanged (section 6.7). It
took 21 min 27 s on two cores.

=====================  ================  ================
Figure                 Samples 1 to 10   Samples 1 to 40
=====================  ================  ================
least split, mean      98.2 mV           94.6 mV
least split, sigma     20.0 mV           21.4 mV
mean less 3 sigma      38.2 mV           30.3 mV
lowest least split     67.6 mV (4)       49.3 mV (12)
samples below 90 mV    3                 17
wrong DOUT bits        0                 0
access, mean           4.628 ns          4.644 ns
access, worst          4.746 ns          4.835 ns
=====================  ================  ================

Every sample read every bit right, so the row split_reads_mismatch holds,
and split_mismatch is missed, as design review row M-D found with the
access bench. The split of each bit over the 40 samples is listed below.
The four bits of word 21 (row 5, column 1) carry the least split, and
those of word 42 (row 10, column 2) about twice as much. In the run of
the access bench without mismatch at ss and 125 C, word 42's high data
line stood 45 to 48 mV above VDD when SAE rose, which word 21's did not.
The cause was not studied.

==========  ==========  ===========  ==========  ============
Word, bit   Mean (mV)   Sigma (mV)   Least (mV)  Margin
                                                 (sigma)
==========  ==========  ===========  ==========  ============
21, 0       119.2       31.6         67.6        3.54
21, 1       115.6       28.5         60.1        3.77
21, 2       133.2       28.8         65.4        4.32
21, 3       112.2       31.5         49.3        3.34
42, 0       203.8       36.0         123.1       5.42
42, 1       221.9       34.1         144.2       6.21
42, 2       203.8       38.5         133.6       5.08
42, 3       217.8       38.0         136.2       5.51
==========  ==========  ===========  ==========  ============

The margin is the bit's mean split less the size of the amplifier's mean
offset (2.8 mV at ss and 125 C, design review section 3) over the root sum of
squares of the split's sigma and the amplifier's offset sigma there
(8.97 mV), taking both as normal. A bit like bit 3 of word 21 then reads
wrong with a probability of 4.2e-4 at ss, 1.62 V and 125 C. If every bit
of the array read like that bit, about one macro in ten would hold a bit
that reads wrong there. The draw reads two words of 64, so this read
yield holds for bits placed like those of word 21 and is not a measured
yield of the whole array. Forty samples give each sigma to about 11 %.

9.4 Weak cell and SAE delay
---------------------------

The study ``tclsh doc/studies/weak_cell.tcl`` (output in
doc/studies/weak_cell.txt) raises the threshold of the access and
pull-down devices of the read side of all four cells of word 21 by k
sigma of their own threshold mismatch, and runs the access bench on the
extracted macro at ss, 1.62 V. Sigma is taken from the mismatch term of
the kit's continuous models, which the sign-off runs simulate, 55.4 mV for
the 0.42/0.15 um access device and 24.2 mV for the 0.845/0.15 um
pull-down. A 200-device Monte Carlo gave 59.0 and 26.0 mV. The study ran
on the run folders of commit 02e0106, whose macro differs from this
revision only by the RST_B label and whose access deck does not print
t_ready_ns, and took 17.3 min on two cores. Its results are listed
below. The split is the least over the four bits, signed so that a
positive split reads the right data.

=====  =============  =============  =============  =============
k      Split 125 C    Read 125 C     Split -40 C    Read -40 C
       (mV)                          (mV)
=====  =============  =============  =============  =============
0      107.1          right          146.8          right
2      64.1           right          98.6           right
3      44.6           right          71.3           right
4      26.5           right          43.6           right
4.5    18.1           right          29.9           right
5      10.0           right          16.4           right
6      -4.9           right          -9.2           right
=====  =============  =============  =============  =============

No read failed within 4.5 sigma, or at 6 sigma, at either temperature,
so SAE is not moved in this revision. The amplifier has no offset in
these runs, and it reads the k = 6 cell right only because the data lines
keep moving while it resolves. The split falls below 90 mV from k = 2 at
125 C and from k = 3 at -40 C, and at 4.5 sigma it is 18.1 mV, about two
of the amplifier's offset sigmas. SAE rises 0.286 ns after the word line
at 125 C and 0.375 ns at -40 C, whatever the cell.

With the amplifiers' SAE-gated devices tied off in a copy of the
extracted netlist, the data lines develop without the amplifier, and the
time from the word line at 50 % to a 90 mV split was measured. It is
0.262 ns at k = 0 and 0.529 ns at k = 5 at 125 C, and 0.275 and 0.565 ns
at -40 C. The replica-bitline timer of the next release must therefore
fire SAE at least 0.53 ns after the word line at ss and 125 C and
0.57 ns at ss and -40 C, about 0.24 and 0.19 ns later than the inverter
chain does now, for a 5-sigma cell to give 90 mV.

The study's split at k = 0 is compared below with the means of the 40
samples of section 9.3, for the same four bits. Each bit's mean lies
within 13 % of the study's split, which rules out an error of a factor
of 2 in either. The study also gives 21.5 mV less split per sigma of
both devices shifted together (bit 1, k = 0 to 2), so 15.2 to 21.5 mV of
split sigma from the two devices drawn apart. The draw's sigmas of 28.5
to 31.6 mV hold that share, with the rest of the devices' mismatch on
top.

=====  ===============  ===============  ==========
Bit    Study, k = 0     Draw, mean       Ratio
       (mV)             (mV)
=====  ===============  ===============  ==========
0      119.0            119.2            1.00
1      107.1            115.6            1.08
2      117.9            133.2            1.13
3      107.4            112.2            1.04
=====  ===============  ===============  ==========

The study's own hand figure, the cell's DC read current times the
delay from the word line to SAE over the bitline and data-line
capacitance, is 3.6 to 5.1 times the simulated split. The study accounts
for that with three measured factors: the mean current while the word
line rises is 0.64 to 0.68 of the DC current, the column mux lets the
bitline fall further than one lumped capacitance would, and the
complementary data line falls too. The charge that the cell delivers
agrees with the charge that leaves the two lines to within 3 % for every
bit.

10 Open Items
=============

The items below are not measured in this revision.

1. The least CLK high and low times are not characterised (design
   review, row M3).
2. The shortest cycle was searched at every corner at its own
   temperature and at 125 C, and at ss at -40 C, but not at tt and
   -40 C or at ff and 27 C.
3. The access bench runs on the capacitance-only extraction in CI. The
   "rc" run of section 9.1 was made outside CI, at ss only, on the
   earlier control.
4. The access bench runs without mismatch in CI. The split bench, which
   repeats its reads, runs 10 mismatch samples at ss and 125 C in CI and
   was run with 40 outside it (section 9.3). No mismatch run was made at
   other points or at the sf and fs corners.
5. The read yield of section 9.3 rests on two words. The split at SAE
   was not drawn for the other 62 words, and the cause of the difference
   between words 21 and 42 was not studied.
6. The weak-cell study ran with an amplifier free of offset and with one
   word weakened. SAE was not moved (section 9.4).
7. The pattern bench, the cycle search and the setup and hold searches
   run without mismatch and on the capacitance-only extraction. The
   margins of sections 6.2 and 7 are not derived from a mismatch or
   wiring-resistance run.
8. The sleep circuit, the SLEEP port and the wake-ready input of the clock
   gate's enable are not built.
9. No planted fault in column 2's select or data path is run, so the
   pattern's column coverage is shown by the generator's rules and its
   tests alone. On a model of the array in which selecting one column
   also opens a second column of the same row
   (maatilekit::pattern::column_faults), the 32 cycles catch 5 of the 12
   such faults, against 2 for the earlier list. Test pattern-columns-5
   stays in tests/misses until the list catches all 12.
