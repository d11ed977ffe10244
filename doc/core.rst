=====================================================
sram64x4_core: Row and Column Decoders and the Array
=====================================================

1 Description
=============

sram64x4_core is the array core of sram64x4. It joins a row decoder and a
column decoder of sky130_fd_sc_hd gates to the four bit slices of the
column periphery datasheet, as two bit_slice_pair cells. The clocked
control is not part of the core, so the core's decoders are enabled by the
inputs WLEN and COLEN, and the precharge, write and sense lines are inputs.

Word line r is PA[r mod 4] AND PB[r div 4] AND WLEN. Predecoder A decodes
ADDR[3:2] to PA[3:0] and predecoder B decodes ADDR[5:4] to PB[3:0]. Each
word line has its own driver in a standard-cell row beside its array row.
The column decoder raises CSELc when ADDR[1:0] equals c and COLEN is high,
and drives its complement CSELBc, so that no column mux opens while COLEN
is low. The gates are placed from the kit's own views when the layout is
built and are never copied into the project.

The layout is drawn by maatilekit::tiler::core (lib/core.tcl). The
schematic cells/sram64x4_core.spice is typed out by cells/core_netlist.tcl
from the organisation (16 rows, 4 columns, 4 bits) and reads no layout, so
LVS compares two independent descriptions.

2 Address Map
=============

The address bits are decoded as the table below gives. Physical column
4b + c holds bit b of column address c.

============  =======================  ===================================
Address bits  Decoded by               Selects
============  =======================  ===================================
ADDR[1:0]     column decoder           CSEL0 to CSEL3 and their complements
ADDR[3:2]     predecoder A             PA0 to PA3
ADDR[5:4]     predecoder B             PB0 to PB3
============  =======================  ===================================

The corner words 0, 3, 60 and 63 lie in rows 0 and 15, columns 0 and 3.

3 Ports
=======

The ports are listed below in the order of the schematic and the sign-off
configuration. Every port is labelled in the top cell.

=============  =========  ======  ==============================================
Port           Direction  Layer   Function
=============  =========  ======  ==============================================
ADDR0 to 5     input      met2    word address, channel tracks at the lower edge
WLEN           input      met2    word-line enable, high for the word-line pulse
COLEN          input      met2    column enable, high while the mux is open
PCH_B          input      met3    bitline precharge, active low
DPCH_B         input      met3    data-line precharge, active low
WDEN           input      met3    write enable of the write drivers
DIN0 to 3      input      met3    write data of each bit
SAE            input      met3    sense enable
OUT0 to 3      output     met2    high when the read cell of the bit holds a one
OUTB0 to 3     output     met2    high when it holds a zero
VPWR, VGND     supply     met2    straps at the left edge of the decoder column
=============  =========  ======  ==============================================

4 Floorplan
===========

The core is 62.48 um wide and 80.685 um high, as high as a bit slice. Its
columns are listed below from left to right, with x from the core's left
edge.

================  ==============  ================================================
Column            x (um)          Contents
================  ==============  ================================================
supply straps     0.30, 0.80      VGND and VPWR in metal 2, joined to every rail
channel           1.30 to 8.66    17 metal 2 tracks, 0.46 um pitch: ADDR0, ADDR1,
                                  COLEN, CP0, ADDR2 to ADDR5, WLEN, PA0 to PA3,
                                  PB0 to PB3
gate rows         9.06 to 13.66   one standard-cell row of 2.72 um for each array
                                  row and 13 rows below the array
gap               13.66 to 18.08  CSEL0 to 3 and CSELB0 to 3 in metal 2, and
                                  1.27 um or more between the gates' n-well and
                                  the slices' wells
bit slices        18.08 to 62.48  two bit_slice_pair cells, bits 0 and 1, then
                                  2 and 3
================  ==============  ================================================

The gate rows beside the array lie at the array's row pitch and mirror as
its rows do, so their rails are the array rows' rails and run on across the
gap into the slices. Each row holds a tap cell at its left end and the word
line's driver. The rows below the array hold the predecoders, the column
decoder and the complement inverters, from the row next to the array down
as listed below. The two rows beside the select band carry only gates whose
connections all leave to the left, so that no metal 1 stub of the decoder
meets the select lines' metal 1 into the slices.

=====  =====================================================
Row    Gates
=====  =====================================================
-1     PA0, CSELB0
-2     PA1
-3     PA2
-4     PA3, CSELB1
-5     PB0, CSELB2
-6     PB3, CSELB3
-7     PB1
-8     PB2
-9     CP0
-10    CSEL0
-11    CSEL1
-12    CSEL2
-13    CSEL3
=====  =====================================================

5 Track Plan
============

Every gate pin is reached by a contact on its own li1 and a metal 1 stub
that runs to its net's channel track on the left or its gap line on the
right. Where two pins of a gate share one li1 band, a metal 2 jog moves
one stub to a free height of the row. The layers are used as the table
below gives.

=========  ============  =======================================================
Layer      Direction     Use
=========  ============  =======================================================
li1        any           the kit's gates only
metal 1    horizontal    rails, pin stubs, select lines into the slices
metal 2    vertical      supply straps, channel tracks, gap lines, jogs, bitlines
metal 3    horizontal    word lines from each driver across all four slices,
                         and the slices' control lines
=========  ============  =======================================================

Each word line leaves its driver through a stack from li1 to metal 3 at the
driver's output column, at the height of the array row's word line, which
the pin lies on in either flip.

6 Decoder Gates
===============

The gates are listed below. The predecoders and the column decoder have a
drive of 2, because the first choice of _1 gates left the predecoded lines
settling after WLEN and the selects too slow at ss (design review, row D1).

=============  =================  ==============================================
Net            Gate               Inputs
=============  =================  ==============================================
PA0, PB0       nor2_2             ADDR3, ADDR2 (PB: ADDR5, ADDR4)
PA1, PB1       and2b_2            A_N ADDR3, B ADDR2 (PB: ADDR5, ADDR4)
PA2, PB2       and2b_2            A_N ADDR2, B ADDR3 (PB: ADDR4, ADDR5)
PA3, PB3       and2_2             ADDR3, ADDR2 (PB: ADDR5, ADDR4)
CP0            nor2_2             ADDR1, ADDR0
CSEL0          and2_2             CP0, COLEN
CSEL1          and3b_2            A_N ADDR1, B ADDR0, COLEN
CSEL2          and3b_2            A_N ADDR0, B ADDR1, COLEN
CSEL3          and3_2             ADDR1, ADDR0, COLEN
CSELB0 to 3    inv_2              CSEL0 to 3
WL0 to WL15    and3_4             PA[r mod 4], PB[r div 4], WLEN
=============  =================  ==============================================

The word-line driver's last stage is four 1.0/0.15 um pfets and four
0.65/0.15 um nfets in parallel. It drives the 16 bitcells of its row, 32
access gates of 0.42/0.15 um, through a metal 3 line of 49.6 um from its
output column to the core's right edge. The extraction gives 25.8 fF of
wiring on word line 5, and an AC run of the extracted core gives 42.2 fF in
all at ss, 1.62 V and 125 C, with the driver's own junctions and the access
gates. The driver's first stage, a three-input nand of 1.0 um pfets and
0.65 um nfets, drives the output stage's 6.6 um of gate, so each stage
carries a fan-out of about four.

7 Decode Bench
==============

benches/decode.sp is typed out by benches/decode_deck.tcl (``make
benches``). It holds precharge on and WDEN and SAE low, and runs 16 cycles
of 3.6 ns with an internal step of at most 40 ps. Cycle k addresses word 4k + (k mod 4), so every row is addressed
once and every column four times. Each cycle follows the timing below.

==========================  ==================  =================================
Event                       Time in cycle (ns)  Note
==========================  ==================  =================================
address changes             0.0                 100 ps edges
WLEN and COLEN rise         0.6
late check                  1.9 to 2.1          the addressed word line and
                                                select above 90 % of VDD, the
                                                complement below 10 %, every
                                                other line on the other side
WLEN and COLEN fall         2.1
idle check                  3.3 to 4.2          every word line and select
                                                below 10 %, every complement
                                                above 90 %
==========================  ==================  =================================

The bench prints the figures below.

===============  ===============================================================
Figure           Meaning
===============  ===============================================================
decode_errors    lines outside their level in the late and idle checks
lines_checked    checks made, 48 in each of the 16 cycles (768)
t_decode_ns      WLEN at 50 % to the addressed word line at 90 %, greatest
                 over the cycles
t_rise_ns        the addressed word line from 10 % to 90 %, greatest over
                 the cycles
t_select_ns      COLEN at 50 % to the addressed select at 90 %, greatest over
                 the cycles
===============  ===============================================================

A figure is printed only when every cycle's measure succeeded. The core is
extracted with capacitance only, so each word line is one node. Its metal 3
line has about 7 ohm end to end (49.6 um of 0.33 um width at 0.047 ohm per
square) against the driver's 4.4 kohm (1.62 V over its 0.37 mA pull-up
current at ss and 125 C), so the far end follows the driver's output within
0.2 %, and the level of the node stands for the far end's.

8 Results
=========

The sign-off configuration holds the rows decode_errors (at most 0, tt, ss
and ff at -40 and 125 C), decode_checked (at least 768), decode_time (at
most 0.8 ns at ss, the decode share of the plan's access budget) and the
stretch row select_time (at most 0.8 ns). The figures below are from
``signoff sim signoff/sram64x4.toml decode`` on the layout that this
revision builds.

=========  ======  ==========  ==========  ============  ==============
Point      Errors  Lines       t_decode    t_rise (ns)   t_select (ns)
                   checked     (ns)
=========  ======  ==========  ==========  ============  ==============
tt -40 C   0       768         0.381       0.210         0.561
tt 125 C   0       768         0.403       0.209         0.542
ss -40 C   0       768         0.656       0.316         0.883
ss 125 C   0       768         0.600       0.286         0.802
ff -40 C   0       768         0.292       0.172         0.429
ff 125 C   0       768         0.325       0.185         0.450
=========  ======  ==========  ==========  ============  ==============

The select time passes 0.8 ns at ss at both temperatures, so the stretch row
select_time is missed there. The control must open the column mux that much
before the bitline split is sensed.

The core passes drc, lvs (2158 devices and 26 ports, the kit's gates
compared device by device) and pex (1694 fF of wiring capacitance) in
``signoff run signoff/sram64x4.toml``. The LVS compares the gates'
transistors with the kit's subcircuits, and the bit slices' with the
project's schematics, with no black box.

8.1 Hand calculation of the word-line rise
------------------------------------------

Test word_line-spice-1 compares the rise of word line 5 from 10 % to 90 %
at ss, 1.62 V and 125 C with a calculation. The load C is the mean of AC
runs of the extracted core at five levels of the line (42.2 fF), and the
rise is C times the integral of dV over the driver's pull-up current,
from a DC sweep of the kit's and3_4 with its inputs high. The calculation
gives 0.210 ns against 0.277 ns for one pulse of the extracted core,
timed as the bench times it, and the bench's t_rise_ns there is 0.286 ns.
The calculation is 24 % low because it turns the output pfets fully on at
once, while the first stage's output falls over some 0.1 ns. The test
fails past 35 %, so a factor of 2 in the load or the current cannot pass.

9 Planted Fault
===============

The fault below rebuilds only the core (``make sram64x4_core``) and must
fail its LVS.

=============  ==============================================  ===================
Fault          Patch                                           Must fail
=============  ==============================================  ===================
open_bitline   the metal 2 segment of BL in column 2 between   lvs:sram64x4_core
               the column mux row and the bitline precharge
               row is left out of the slice tiler
=============  ==============================================  ===================

Within the array the bitlines join by the abutment of the bitcells, so the
segment between the mux and the precharge is the one bitline segment that
the tiler draws. Every slice of the core is the same cell, so the patch
opens BL of column 2 in all four bits. LVS of the patched core finds the
column's bitcells and precharge on a net of their own, apart from the mux.
