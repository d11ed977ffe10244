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
enabled by CS while no cycle runs. An edge with CS low, or one that comes
before the running cycle has reset, gives no internal clock pulse, so it
captures nothing and starts no cycle. The input registers and the cycle
flop are clocked by the gated clock GCLK. The low phase of CLK plays no
part, so its duty cycle is free. DOUT is held by a latch in each bit and
changes only when a read completes.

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

The clock gate's latch is open while CLK is low and holds its enable CE
while CLK is high, so GCLK is either a full copy of the CLK high phase or
stays low. CS may change while CLK is high without cutting or lengthening
the internal pulse. CE is CS while no cycle runs (section 3.3). The input
registers are listed below. They are clocked by GCLK, so their setup and
hold are measured from GCLK, which follows CLK by the clock gate's delay.
The wake-ready signal of the sleep circuit is to join CS at the gate's
enable.

===========  =========  ==========  =====================================
Instance     Kit cell   Captures    Drives
===========  =========  ==========  =====================================
XCE          and3b_1    (none)      CE, CS AND NOT ACTIVE AND RST_B
XCG          dlclkp_4   CE          GCLK to every register
XRA0 to 5    dfxtp_2    ADDR0 to 5  AQ0 to 5, the core's ADDR inputs
XRD0 to 3    dfxtp_1    DIN0 to 3   DQ0 to 3, the core's DIN inputs
XRWE         dfxtp_1    WE          WEQ, the write and sense gates
XCYC         dfrtp_2    VPWR        ACTIVE, high for the cycle
===========  =========  ==========  =====================================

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

The clock gate's enable is CE = CS AND NOT ACTIVE AND RST_B (XCE, an
and3b_1). A CLK edge that comes before the running cycle has reset, which
is three delay cells and an inverter after WLGO has fallen, gives no GCLK
pulse. Such an edge is ignored, and the registers keep the running
cycle's address and data. The wake-ready signal of the sleep circuit is
to join this enable.

The gating is a guard, not a mode of operation. CE rises when RST_B
returns, while CLK may be low, and an edge within about 0.1 ns of that
meets the clock gate's latch while its enable changes. Such an edge is
served late, and the registers can take inputs that changed after CLK
(design review, row M8). Edges must therefore keep at least the shortest
cycle time apart.

3.4 Operating rules
-------------------

The rules below hold for the user of the macro.

1. Only the rising CLK edge counts. CS is sampled while CLK is low, and an
   edge with CS low starts nothing.
2. ADDR, DIN and WE are captured on GCLK, which follows CLK by the clock
   gate's delay. Their setup and hold, the setup of CS, and the least CLK
   high time are not characterised yet. What has been run is the access
   bench's timing: ADDR, DIN and WE change 0.5 ns before each rising edge
   and hold until 0.5 ns before the next, and CLK is high for 5 ns of each
   10 ns cycle. The bench holds CS high throughout, so it says nothing of
   CS setup, which the enable gate lengthens (design review, row M9).
3. Edges must keep at least the shortest cycle time apart (section 3.3).
   The access bench uses 10 ns at every point. The cycle to use at each
   corner is given in section 6.2, and at ss and -40 C CS must change at
   least 1.0 ns before CLK (section 6.3).
4. At power-up the cycle flop may come up high and run one cycle on
   whatever its registers hold, and the output latch may sit between its
   states. DOUT is undefined until the first read, and the first edge
   that is served must come at least one cycle time after the supply is up.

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

The macro is 62.48 um wide and 120.165 um high. The core stands on a
control block 39.48 um high, and the two share the supply straps at the
left edge. The control holds four rows of kit gates. Each row has a routing
channel above it, and the last has one below. The rows and channels are
listed below from the core downwards, with y from the macro's lower edge.

=========  ===========  ==============================================
Row        y (um)       Gates
=========  ===========  ==============================================
channel 0  above 29.06  15 tracks, the core's metal 2 ports drop into it
row 0      26.34        core drivers and the output latches
channel 1               6 tracks
row 1      19.32        cycle flop, decode and sense gates, reset and
                        precharge chains
channel 2               10 tracks
row 2      9.58         enable gate, clock gate and five address
                        registers
channel 3               8 tracks
row 3      1.20         the sixth address register, data and WE registers
channel 4               1 track
=========  ===========  ==============================================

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
track onto the VPWR strap.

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
below are from the sign-off run of CI on the revision that adds this
section (``signoff run signoff/sram64x4.toml``, bench access).

=========  ==========  ==========  ==========  ============
Point      t_access    t_rise      t_fall      bl_split
           (ns)        (ns)        (ns)        (mV)
=========  ==========  ==========  ==========  ============
tt -40 C   3.007       3.007       2.864       168.0
tt 125 C   3.057       3.057       2.937       118.3
ss -40 C   5.015       5.015       4.742       150.9
ss 125 C   4.617       4.617       4.423       111.6
ff -40 C   2.168       2.168       2.065       231.5
ff 125 C   2.421       2.421       2.326       197.2
=========  ==========  ==========  ==========  ============

The rising DOUT edge is the slower at every point, because it passes both
gates of the output latch. The slowest access, 5.015 ns at ss and -40 C,
leaves 0.985 ns to the 6 ns row. The least split, 111.6 mV at ss and
125 C, is 21.6 mV above the 90 mV of six offset sigmas with nominal
devices. Section 8.2 gives it under mismatch.

The same run gave the write and decode figures below.

=========  ============  ===============  ===============
Point      Write window  Precharge gap    Decode margin
           (ns)          (ns)             (ns)
=========  ============  ===============  ===============
tt -40 C   2.259         0.530            0.227
tt 125 C   2.254         0.559            0.231
ss -40 C   3.807         0.971            0.378
ss 125 C   3.401         0.901            0.352
ff -40 C   1.547         0.344            0.151
ff 125 C   1.668         0.383            0.174
=========  ============  ===============  ===============

The write window is shortest at ff, where the delay cells are fastest, and
still 0.547 ns longer than the 1.0 ns that the slice bench proves enough
for the slowest write with three sigmas of mismatch (column periphery
datasheet, section 7).

5.3 Cycle timing against the budget
-----------------------------------

The table below sets the stage times of the same run at ss, 1.62 V and
125 C beside the plan's budget there. Each time is from CLK at 50 % to
the named net at 50 % in the first read. The plan's steps do not map one
to one onto the control's stages, so each row gives the plan's steps that
it covers.

==========================  =========  ==========  ==================================
Stage                       CLK to     Stage       Budget (ns)
                            (ns)       (ns)
==========================  =========  ==========  ==================================
clock gate (GCLK)           0.350      0.350       CLK to flip-flop output, 0.75
cycle flop (ACTIVE)         1.152      0.802
decode delay (WLGO)         1.759      0.607       predecode, decode and word-line
                                                   driver, 0.8
WLEN buffer (WLEN)          2.084      0.325
word-line driver (WL5)      2.545      0.461
SAE gate and buffer (SAE)   2.838      0.293       word line to split 0.2, SAE
                                                   margin 0.6
sense amplifier (OUT)       3.988      1.150       amplifier and latch, 0.5
output latch and buffer     4.617      0.629       output buffer, 0.4
(DOUT rising)
total                       4.617                  3.25
==========================  =========  ==========  ==================================

The access is 1.367 ns over the plan's 3.25 ns and 1.383 ns inside the
specification's 6 ns. Two stages take most of the difference:

1. The sense amplifier takes 1.150 ns against the plan's 0.5 ns for the
   amplifier and the latch together. It decides in up to 1.24 ns at ss and
   125 C with a 90 mV split (design review, row S1). A faster amplifier,
   such as the continuous-time amplifier of the next release, would save
   up to about 0.65 ns of this stage if it decided in the plan's 0.5 ns.
2. The path from GCLK to WLEN takes 1.734 ns, of which 0.607 ns is the
   decode delay (buf_1 and and2_1). It only keeps WLEN behind the
   predecoded lines (decode_margin 0.352 ns here). Registering the
   predecoded lines instead of the address, so that they settle with
   ACTIVE, would let WLEN follow ACTIVE through the buffer alone.

With both, the access at ss and 125 C would come to about 3.4 ns, near
the plan's figure. These savings are estimates from the stage table, not
runs.

COLEN rises with ACTIVE, which the same run gives 1.152 ns after CLK at
ss and 125 C, 1.686 ns before SAE. The column select passes 90 % at most
0.883 ns after COLEN (array core datasheet, section 8), so the mux is open
well before the amplifier fires, although the core's stretch row
select_time is missed at ss.

6 Pattern Test and Cycle Time
=============================

6.1 Pattern bench
-----------------

benches/pattern.sp is typed out by benches/pattern_deck.tcl (``make
benches``) and runs on the extracted macro at each corner's own
temperature. It applies 32 cycles at the corner's bench cycle (section
6.2), with the input timing of the access bench: ADDR, DIN, WE and CS
change 0.5 ns before each rising CLK edge, CLK is high for half of each
cycle and every DOUT carries 20 fF. The cycles are listed below.

======  ============  =====================================================
Cycle   Operation     Purpose
======  ============  =====================================================
1-4     write 0101    corner words 0, 3, 60 and 63
5-7     write 1010    words 1, 59 and 44, next to a corner word in ADDR0,
                      ADDR2 and ADDR4 alone
8-14    read          words 0, 1, 63, 59, 60, 44 and 3
15      write 1010    word 0
16      deselected    CS low, WE high, word 44, data 0101
17-19   write 1010    corner words 3, 60 and 63
20-23   write 0101    words 61, 11, 32 and 56, next to a corner word in
                      ADDR1, ADDR3, ADDR5 and ADDR2 alone
24-32   read          words 0, 32, 44, 61, 63, 11, 3, 56 and 60
======  ============  =====================================================

Each corner word is read with both data. For every address bit, a word
that differs from a corner word in that bit alone is written with the
other data after the corner word and before its read, so a lost, stuck or
joined address bit returns the neighbour's data. Consecutive reads return
complementary words, so every read changes every DOUT bit and a read that
does not happen cannot pass. Cycle 16 follows the write of word 0 with an
edge that must do nothing, and words 0 and 44 are read again in cycles 24
and 26. The generator refuses a cycle list that breaks any of these rules
or reads a word before writing it (lib/pattern.tcl).

The deck sets no initial condition and reads no net inside the macro,
because a planted fault that changes the layout leaves only the ports
with their names. The macro starts from its operating point, and the
first edge comes one cycle later, as operating rule 4 (section 3.4)
requires. DOUT is not judged before the first read, and the first read is
not timed.

A read is right where every DOUT bit stands beyond 90 % of its level at
the next rising CLK edge, or one cycle after the last edge. In every write
and in the deselected edge after the first read, every DOUT bit must stay
beyond 90 % of the level of the last read for the whole cycle. The
figures are listed below.

=================  ======================================================
Figure             Meaning
=================  ======================================================
errors             wrong DOUT bits over the 16 reads
bits_checked       DOUT bits compared, 64
deselect_errors    DOUT bits that left their level in a write or in the
                   deselected edge, and wrong bits in the reads of
                   cycles 24 and 26
t_cycle_ns         mean CLK period, first to last edge
t_read_ns          greatest CLK to DOUT at 50 % over the reads after the
                   first, printed only when every bit changed inside its
                   cycle
=================  ======================================================

The rows pattern (at most 0 bits) and pattern_checked (at least 64 bits)
of the specification, the project's row deselect_errors (at most 0 bits)
and the project's row cycle_time judge the bench. cycle_time holds the
bench's cycle at ss to at most 10 ns, the plan's target. The deck takes
its cycle from the supply, which differs at every corner (1.62 V at ss,
1.80 V at tt and 1.98 V at ff), so one deck serves the three corners.

6.2 Shortest cycle
------------------

The shortest cycle at which the pattern passes was found for each corner
outside CI by sizing/min_cycle.tcl. The search takes the run folder that
``signoff sim signoff/sram64x4.toml pattern --corner X`` leaves, with the
extracted macro, and reruns its deck with the cycle replaced, and where
asked the temperature and the deck below the model header. It bisects
between a cycle that fails and one that passes. A run that ngspice voids
counts as failing, which can only lengthen the result. The search
assumes a single boundary between failing and passing cycles, which it
does not prove. The results are listed below.

=========  ======  ============  ============  ==========
Corner     Temp    Longest       Shortest      Bench
           (C)     failing (ns)  passing (ns)  cycle (ns)
=========  ======  ============  ============  ==========
tt         27      5.519         5.616         5.9
ss         125     8.363         8.450         8.9
ff         -40     3.875         3.950         4.2
ss (1)     -40     9.281         9.359         (none)
=========  ======  ============  ============  ==========

(1) With CS changing 1.0 ns before CLK (section 6.3).

Each search was started as ``tclsh sizing/min_cycle.tcl --source RUN
--folder FOLDER`` with the bounds and step counts listed below, RUN being
the run folder of its corner.

=========  ======================================================
Corner     Further options
=========  ======================================================
tt         ``--low 3.0 --high 6.1 --steps 5``
ss         ``--low 6.0 --high 8.8 --steps 5``
ff         ``--low 2.0 --high 4.4 --steps 5 --deck`` with the deck as
           it then stood, because a void run at 2.0 ns stopped the
           search on the run's own deck
ss (1)     ``--temp -40 --low 6.0 --high 11.0 --steps 6 --deck`` with
           a deck typed out by ``benches/pattern_deck.tcl --cs-setup
           1.0``
=========  ======================================================

The searches ran on an earlier form of the deck (commit 9ae630f), which
started from initial conditions with the first edge at 1 ns. Both cycles
of each row were rerun with the deck of CI, which starts from the
operating point, and gave the same verdicts. A
failing cycle shows wrong reads because an edge that comes before CE has
returned is not served (section 3.3).

The bench runs at the shortest passing cycle plus 5 %, rounded up to
0.1 ns, so that it checks the macro close to the boundary, and holds
cycle_time at ss with 8.9 ns. The cycle to use, listed below, is the
shortest passing cycle over temperature plus 10 %, rounded up to 0.1 ns,
because the searches did not vary mismatch or wiring resistance (section
9, item 6). At ss and -40 C the shortest cycle is 9.359 ns, longer than
at 125 C, because the reset chain's delay cells are slowest in the cold.
The bench's 8.9 ns would fail there, and 10 % above 9.359 ns gives
10.3 ns, over the plan's 10 ns (design review, row M13).

======  =============  ===================================================
Corner  Cycle (ns)     Source
======  =============  ===================================================
tt      6.2            search at 27 C only
ss      10.3           search at -40 C, with CS 1.0 ns before CLK
ff      4.4            search at -40 C only
======  =============  ===================================================

6.3 CS setup at ss and -40 C
----------------------------

At ss and -40 C the deselected edge of cycle 16 was served when CS fell
0.5 ns before CLK. In the run at an 11 ns cycle (deck of commit 9ae630f),
CE fell through half supply 0.31 ns after CS and 0.19 ns before CLK, GCLK
rose 0.36 ns after CLK, and word 44 took the edge's 0101. Both rereads of word 44 were wrong
(errors 4, deselect_errors 4). With CS falling 1.0 ns before CLK the
pattern passed at 11 ns. CS must therefore change at least 1.0 ns before
CLK at ss and -40 C. This is one measured point, not a characterised
setup time. The kit's Liberty (ss_n40C_1v60) gives the clock gate a setup
of GATE falling to CLK of 0.326 ns at its smallest transitions, so CS to
CE (0.314 ns) and that setup call for about 0.64 ns, which the 0.5 ns of
the bench does not give. An and3b_2 or and3b_4 in place of the and3b_1
enable gate took 0.376 ns and 0.302 ns from CS to CE, because the gate's
first stage sets that delay, and still let the edge through (design
review, row M12). The pattern rows hold at ss at 125 C, the corner's own
temperature, where CS at 0.5 ns passes.

6.4 Results
-----------

The results of the sign-off run of CI on commit 8f3d398 are listed below.
That run still used the earlier margin of 10 % and ngspice's default
tolerance, so its cycles are 6.2, 9.3 and 4.4 ns. The rows pattern,
pattern_checked, deselect_errors and cycle_time held at every point.

======  ======  =======  =====  ============  ========  ==========
Corner  Temp    Cycle    Wrong  Bits          Deselect  Slowest
        (C)     (ns)     bits   checked       errors    read (ns)
======  ======  =======  =====  ============  ========  ==========
tt      27      6.2      0      64            0         3.053
ss      125     9.3      0      64            0         4.639
ff      -40     4.4      0      64            0         2.213
======  ======  =======  =====  ============  ========  ==========

The slowest read at ss and 125 C, 4.639 ns, is within 0.5 % of the access
bench's 4.617 ns in the same run (section 5.2), although the pattern reads
other words at a shorter cycle. In that run the planted fault
alias_address made the row pattern fail with 4 wrong bits at each of the
three corners.

6.5 Second check of the shortest cycle
--------------------------------------

An edge is served once CE has returned high and met the clock gate
latch's setup. The shortest cycle is therefore estimated as the latest
return of CE after its edge, t_enable, plus the setup of GATE to rising
CLK of sky130_fd_sc_hd__dlclkp_4 from the kit's Liberty at its smallest
transitions. t_enable was measured with the deck's probes (``tclsh
benches/pattern_deck.tcl --probes 1``) at the shortest passing cycle of
each search, and the Liberty file nearest each point was read. The
comparison is listed below.

======  =====  ========  ======================  ========  ========  ==========
Corner  Temp   t_enable  Liberty setup (ns)      Estimate  Search    Estimate
        (C)    (ns)                              (ns)      (ns)      to search
======  =====  ========  ======================  ========  ========  ==========
tt      27     5.410     0.130 (tt_025C_1v80)    5.540     5.616     -1.4 %
ss      125    8.236     0.262 (ss_100C_1v60)    8.498     8.450     +0.6 %
ff      -40    3.800     0.080 (ff_n40C_1v95)    3.880     3.950     -1.8 %
ss (1)  -40    9.168     0.257 (ss_n40C_1v60)    9.425     9.359     +0.7 %
======  =====  ========  ======================  ========  ========  ==========

The estimate lies within 2 % of the search at every point, so a factor
of 2 in either, or a search that closed on the wrong side, would show.

6.6 Planted fault alias_address
-------------------------------

The planted fault tests/faults/alias_address.patch gives every PA
predecoder gate ADDR2 where it read ADDR3, in the generated netlist and in
the layout alike, so LVS still matches. In sign-off runs of the drc and
lvs checks alone on a patched clone outside CI, sram64x4 and
sram64x4_core passed both. Two words that differ in ADDR3
alone then share one physical row. The sign-off command applies the patch
to a copy, rebuilds the macro (``make sram64x4``) and requires the row
pattern to fail. In a run of the patched macro at tt and 27 C outside CI, with a
6.1 ns cycle, the read of word 3 in cycle 30 returned 0101, the data
written to word 11 in cycle 21, so errors was 4. The decode check of the
test suite core_netlist.test also fails on the patched netlist. The decode
bench was not run on it.

7 Second Simulation
===================

The access time is compared at ss, 1.62 V and 125 C with the sum of its
stage delays, each measured in a short run of its own gates and loads
(``make access-stages``, sizing/access_stages.tcl). The comparison is made
on the schematic on both sides, because the kit's gate netlists give no
diffusion areas (design review, row A1) and only the schematic can be cut
into stages. The access bench ran on the macro schematic there, with the model
header, the kit's gates and cells/sram64x4.spice put before it as
tests/decode.test assembles a deck, and ``tclsh sizing/access_stages.tcl
--figures`` compared its log with the sums, as the table below gives.

==============================  ============  ============
Stage                           Rise (ns)     Fall (ns)
==============================  ============  ============
clock gate, CLK to GCLK         0.213         0.213
cycle flop, GCLK to ACTIVE      0.383         0.383
decode, ACTIVE to WLGO          0.295         0.295
WLEN buffer, WLGO to WLEN       0.174         0.174
SAE gate, WLEN to SAE           0.400         0.400
amplifier, SAE to OUT or OUTB   1.006         1.006
output latch to Q               0.181         0.082
output buffer, Q to DOUT        0.190         0.189
sum                             2.842         2.741
access bench, schematic         2.580         2.483
difference                      +10.2 %       +10.4 %
==============================  ============  ============

The comparison fails past 25 %, so a factor of 2 in either figure, or a
figure missing for either edge, fails it (tests access_stages-compare-1
to -6 and access_stages-figures-2). The amplifier's stage holds its data
lines at fixed levels (219 mV apart at a 1.571 V common mode, the least
split of a schematic run of the bench made before the enable gate XCE
was added, against 225.8 mV in the run of the table) and takes 1.006 ns, against 0.743 ns
inside the bench, where the split keeps growing while the amplifier
decides. That stage makes the whole 10 % difference. The rising and
falling edges differ by only about 4 %, so the 25 % bound does not catch
two swapped edges of this macro, and the edges are compared each with its
own sum.

On the extracted macro the same access takes 4.617 ns (section 5.2),
1.79 times the schematic's, for the reason of row A1.

8 Runs Outside CI
=================

8.1 Wiring resistance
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

8.2 Mismatch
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

9 Open Items
============

The items below are not measured in this revision.

1. Setup and hold of the inputs and of CS, and the least CLK high time,
   wait for the Liberty views (design review, rows M2 and M3).
2. The shortest cycle was searched at tt and ff at their own temperatures
   only, and at ss at both. The CS setup at ss and -40 C is one measured
   point (section 6.3).
3. The access bench runs on the capacitance-only extraction in CI. The
   "rc" run of section 8.1 is made outside CI, at ss only.
4. The access bench runs without mismatch in CI. Ten mismatch samples at
   ss and 125 C were run outside it (section 8.2), and no run was made at
   the sf and fs corners.
5. The sleep circuit, the SLEEP port and the wake-ready input of the clock
   gate's enable are not built.
6. The pattern bench and the cycle search run without mismatch and on the
   capacitance-only extraction. The margins of section 6.2 are not
   derived from a mismatch or wiring-resistance run.
