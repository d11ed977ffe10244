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
enabled by CS. An edge with CS low gives no internal clock pulse, so it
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

The clock gate's latch is open while CLK is low and holds CS while CLK is
high, so GCLK is either a full copy of the CLK high phase or stays low. CS
may change while CLK is high without cutting or lengthening the internal
pulse. The input registers are listed below. They are clocked by GCLK, so
their setup and hold are measured from GCLK, which follows CLK by the
clock gate's delay. The wake-ready signal of the sleep circuit is to join
CS at the gate's enable.

===========  =========  ==========  =====================================
Instance     Kit cell   Captures    Drives
===========  =========  ==========  =====================================
XCG          dlclkp_4   CS          GCLK to every register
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
   decode delay. They make WLEN follow the address registers by one gate
   more than the predecoded lines do, because the row drivers are enabled
   only after PA and PB have settled.
4. In a read, SAE rises once WLEN has crossed the core, which is one and3b
   and one buffer after WLEN, by then the addressed word line is up and
   the data-line split is growing. The amplifier resolves, and OUT or OUTB
   sets or resets the output latch.
5. In a write, WDEN rises with WLGO and the write drivers pull the selected
   data line low for the whole word-line pulse.
6. The reset chain clears the cycle flop three delay cells after WLGO. WLGO,
   and so WLEN, SAE and WDEN, fall at once. PCH_B and DPCH_B fall one delay
   cell later, after the word line is down, and the bitlines and data lines
   precharge. RST_B returns high three delay cells after WLGO fell.

The word-line pulse of a write is as long as that of a read. It lasts at
least the write window of 1.0 ns at every point (section 5).

The delay cells dlygate4sd1, 2 and 3 are not used. They hold
high-threshold pfets whose ss model parameters stop ngspice in its
parameter check, so no sign-off run at ss could simulate them.

3.3 Edges during a cycle
------------------------

The clock gate's enable is CE = CS AND NOT ACTIVE AND RST_B (XCE, an
and3b_1). A CLK edge that comes before the running cycle has reset, which
is three delay cells after the word line has fallen, gives no GCLK pulse.
Such an edge is ignored, never executed, and the registers keep the
running cycle's address and data. The wake-ready signal of the sleep
circuit is to join this enable.

3.4 Operating rules
-------------------

The rules below hold for the user of the macro.

1. Only the rising CLK edge counts. CS is sampled while CLK is low, and an
   edge with CS low starts nothing.
2. ADDR, DIN and WE are captured on GCLK, which follows CLK by the clock
   gate's delay. Their setup and hold, the setup of CS, and the least CLK
   high time are not characterised yet. What has been run is the access
   bench's timing: inputs change 0.5 ns before each rising edge and hold
   until 0.5 ns before the next, and CLK is high for 5 ns of each 10 ns
   cycle.
3. The cycle time must be long enough for the running cycle to reset. The
   access bench uses 10 ns at every point. The shortest cycle is measured
   with the pattern bench, which is not built yet.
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

4 Layout
========

The macro is 62.48 um wide and 117.445 um high. The core stands on a
control block 36.76 um high, and the two share the supply straps at the
left edge. The control holds four rows of kit gates. Each row has a routing
channel above it, and the last has one below. The rows and channels are
listed below from the core downwards, with y from the macro's lower edge.

=========  ===========  ==============================================
Row        y (um)       Gates
=========  ===========  ==============================================
channel 0  above 27.02  14 tracks, the core's metal 2 ports drop into it
row 0      24.30        core drivers and the output latches
channel 1               6 tracks
row 1      17.28        cycle flop, decode and sense gates, reset and
                        precharge chains
channel 2               8 tracks
row 2      8.90         clock gate and five address registers
channel 3               7 tracks
row 3      1.20         the sixth address register, data and WE registers
channel 4               1 track
=========  ===========  ==============================================

The gates are placed left to right on the 0.46 um site grid, with a tap
cell wherever the last one lies more than 12 um behind. Each pin is reached
on its own shape, as the kit's LEF gives it, by a contact stack and a
metal 1 pad, in a metal 2 column that rises to the channel above the row
or drops to the one below. Columns that go the same way keep 0.48 um
apart, so their pads cannot touch. A net takes one metal 3 track in each
channel that it reaches. Nets that reach more than one channel climb in
metal 4. The core's PCH_B, DPCH_B, WDEN, SAE and DIN lines lie in metal 3
inside the core, and are reached by metal 4 columns over the slices, which
hold no metal 4 of their own. D of the cycle flop is tied high by its
track onto the VPWR strap.

The macro passes drc, lvs and pex in ``signoff run
signoff/sram64x4.toml`` (section 5 names the run).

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
stage_*_ns     CLK at 50 % to GCLK, WLEN, the read row's word line, SAE, OUT and
               OUTB at 50 % in the first read
=============  ==================================================================

An edge is timed only where the bit stands on its old side of 10 % and
90 % at the clock edge and on its new side at the end of the cycle. Times
and the split are printed only when all eight edges and both SAE rises were
found. The last read is followed for 6.5 ns, past the 6 ns limit, so a slow
read is timed and fails the row rather than going missing.
