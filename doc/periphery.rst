=============================================
Column Periphery and Bit Slice of sram64x4
=============================================

1 Description
=============

A bit slice holds everything that one data bit of sram64x4 owns: four
columns of 16 bitcells, the bitline precharge of each column, one
transmission-gate pair of the 4-to-1 column mux per column, the data-line
precharge, the write driver and the latch sense amplifier. The four slices
of the macro abut side by side and share the word lines, the precharge
lines, the column selects, WDEN and SAE.

A read releases precharge, opens the selected column onto the data lines DL
and DLB, raises one word line and fires the sense amplifier on the data
lines. A write opens the same path and pulls one data line low from DIN
while WDEN is high. The data enable circuit of Design of CMOS 1K Bit SRAM
(section 3.1.2) passes the data onto the bitline through a gate that write
enable opens. Here write enable gates an nfet stack that only pulls low,
because the data lines and bitlines are precharged high. The data lines
have a precharge of their own, below the mux, so that a data line that a
write left low is restored before the next read rather than sharing its
charge into the selected bitline.

The leaf cells are drawn by maatilekit::periphery (lib/periphery.tcl) and
tiled into the slice and the slice pairs by maatilekit::tiler::slice and
maatilekit::tiler::slice_pair (lib/slice.tcl). Their schematics are in
cells/. The slice netlists are typed out by cells/slice_netlist.tcl from the
organisation alone and read no layout, so LVS compares two independent
descriptions.

2 Cells
=======

The cells below are signed off on their own (drc, lvs and pex), except the
tap strip, whose supplies are checked by the project's own check and
compared inside the slices (section 8.1). Sizes are
from the build logs.

==================== =================================================== ================
Cell                 Function                                            Size (um)
==================== =================================================== ================
precharge            precharge and equalise of one bitline pair, three   2.55 x 2.72
                     pfets on PCH_B
data_precharge       the same three pfets on DL and DLB, gate DPCH_B     11.10 x 2.72
column_mux           nfet (CSEL) and pfet (CSELB) between BL and DL,     2.55 x 4.055
                     and between BLB and DLB
write_driver         two nfet stacks, WDEN over DINB on DL and WDEN      11.10 x 4.94
                     over DIN on DLB, and the DIN inverter
tap_strip            substrate and well taps and a metal 2 strap for     0.90 x 2.72
                     each supply, one array row high
bit_slice            one data bit, 16 rows by 4 columns                  11.10 x 80.685
bit_slice_pair       two upright slices side by side                     22.20 x 80.685
bit_slice_pair_flip  an upright slice and a mirrored one                 22.20 x 80.685
==================== =================================================== ================

3 Pins of bit_slice
===================

The slice's pins are listed below. In the pairs, DIN, OUT, OUTB, DL and DLB
take the bit's number (DIN0, DIN1 and so on) and the other pins are shared
by abutment.

=============  =========  ======  ==============================================
Pin            Direction  Layer   Function
=============  =========  ======  ==============================================
WL0 to WL15    input      met3    word lines, one per array row
PCH_B          input      met3    bitline precharge, active low
DPCH_B         input      met3    data-line precharge, active low
CSEL0 to 3     input      met1    column select, nfet of the mux
CSELB0 to 3    input      met1    column select complement, pfet of the mux
WDEN           input      met3    write enable of the driver
DIN            input      met3    write data, high to store a one (Q high)
SAE            input      met3    sense enable
OUT            output     met2    high when the read cell holds a one
OUTB           output     met2    high when the read cell holds a zero
DL, DLB        inout      met2    data lines, the sense amplifier's INP and INN
VPWR, VGND     supply     met2    straps in the tap column
=============  =========  ======  ==============================================

Only the DIN line stops short of the slice edges, by 0.4 um on each side,
because it is the one metal 3 line of the write driver that abutting slices
do not share.

4 Floorplan
===========

The rows of the slice are listed below from bottom to top. Every row carries
its own substrate tap under its VGND rail and its own well tap under its
VPWR rail, and rows that meet on a rail share it, as standard-cell rows do.
The data-line precharge and the bitline precharge are placed upside down so
that they meet their neighbours on a rail of the same supply.

=================  ===========  ================================================
Row                Height (um)  Contents
=================  ===========  ================================================
bottom band        1.20         SAE track (metal 3), OUT and OUTB leave in
                                metal 2
senseamp           14.59        centred under the columns, with its guard rings
gap                1.00         DL and DLB in metal 2
write_driver       4.94         full slice width
data_precharge     2.72         full slice width, flipped
data band          1.60         DL and DLB tracks in metal 3
column_mux         4.055        one cell per column, odd columns mirrored
select band        4.34         CSEL0 to 3 and CSELB0 to 3 in metal 1
precharge          2.72         one cell per column, flipped
bitcell rows       16 x 2.72    tap strip at the left, odd columns mirrored
=================  ===========  ================================================

In the data band each column's DL stub ends on the upper track and its DLB
stub on the lower one, while the slice's own DLB line from below ends on the
lower track, so that no stub crosses a line of the other net in metal 2.
The n-wells of the mux and precharge rows cover the tap column, and the
sense amplifier's well reaches the slice's right edge, so that the wells of
abutting slices merge rather than stand closer than the 1.27 um well
spacing.

5 Taps
======

The latch-up rules LU.2 and LU.3, as the full rule set of the kit's Magic
technology file (sky130A.tech, drc section) states them, require every
n-diffusion to lie within 15 um of a p-tap and every p-diffusion within
15 um of an n-tap. Every bitcell and every periphery row carries its taps in
its own rails, so no diffusion of the slice lies farther from a tap of its
kind than the height of its row, at most 4.94 um (write_driver), and the
sense amplifier's devices lie inside their guard rings. The sign-off drc runs that full rule set and passes on every
cell and on both pairs.

The tap strip, one per slice and so one every four columns (11.1 um pitch),
joins the rails of all 16 rows to the VGND and VPWR straps in metal 2, which
run on down through the periphery rows to the sense amplifier. The strip
therefore serves the supply distribution, while the latch-up distance is
met by the rail taps of every row.

6 Sizing
========

The periphery sizes are generated in cells/periphery_sizing.spice by
sizing/size_write_driver.tcl (``make sizing-periphery``). They are listed
below.

=======================  ===========  ==========
Device                   W (um)       L (um)
=======================  ===========  ==========
precharge, equaliser     0.42         0.15
mux nfet and pfet        0.84         0.15
write driver nfets       1.49         0.15
DIN inverter nfet, pfet  0.42, 0.84   0.15
=======================  ===========  ==========

6.1 Write driver width
----------------------

The write time is measured from WDEN at half supply to the stored node Q
falling through half supply. The write driver width is the least width on a
0.01 um grid whose predicted write time is at most 0.5 ns at each of ten
points: tt, ss and ff, each at -40 and 125 C, and the skewed processes sf
and fs at 1.62 V and both temperatures, which no sign-off corner covers. The
write is slowest at fs and 125 C, where a slow nfet meets a fast pull-up,
and among the points of the specification at ss and 125 C. At 1.49 um the
prediction there is 0.499 ns and 0.494 ns. At 1.48 um it is 0.501 ns at fs
and 125 C, and that width is refused.

The target is half of the 1.0 ns write window. The window is set once, in
maatilekit::cycle (lib/cycle.tcl), which the sizing and the slice bench
both read. The room that the target leaves covers two allowances. The
sign-off rows of section 8.1 accept an extracted write time up to 30 % above
the prediction, and device mismatch spreads the write time with a sigma of
0.048 of its mean at ss and 125 C (20 samples of the sign-off row
write_time_mismatch) and 0.070 at fs and 125 C (20 seeds of the study in
section 8.2). With the spread taken as 0.08 of the mean, a write at the
target that is 30 % slow and three sigma out ends at 0.5 x 1.3 x 1.24 =
0.81 ns, inside the window. The script refuses a target whose allowances
fill the window, and test write_time-room-1 checks that limit.

6.2 Prediction
--------------

The prediction integrates four nodes from the WDEN edge with the word line
already high. The data line is discharged by the two driver nfets in
series and fed through the mux transmission gate from the bitline behind
it. The written cell's Q is pulled down through its access device against
its pull-up, and QB rises once Q passes the threshold of the second
inverter. Device currents come from unified-model fits of nfet_01v8 and
pfet_01v8 at 0.42, 0.84 and 3.0 um and of the bitcell's 0.42/0.21 um
pull-up at each point. A body coefficient is fitted at each point to the
currents of an nfet whose source is raised above the substrate and of a
pfet whose source is lowered below its well (0.52 to 0.56 for the nfet).
It applies to the access device, the mux and the upper driver nfet, whose
sources lie above ground during the write. Each line's device capacitance
comes from an AC run of the slice devices over the swing, and its wiring
from the extracted slice (14.48 fF on the bitline blb3 and 12.16 fF on the
data line DLB).

The first calculation discharged the bitline and the data line together
to the cell's DC flip level and added a small term for the cell. At ss and
125 C it came out 17 % below a transient of the slice schematic, because
the mux holds the bitline behind the data line, body effect weakens the
access device as the bitline falls, and the cell flips in time only once
the bitline lies about 0.2 V below its DC flip level (0.31 V at the flip
against 0.51 V). The four-node calculation agrees with the transient of
the slice schematic, with the extracted wiring added, within 4.3 % at all
ten points. The table below gives both at 1.49 um from
``make sizing-periphery``, and the extracted write time from the sign-off
run of section 8.1 and the study of section 8.2.

========  ==============  ===============  ===============
Point     Predicted (ns)  Schematic (ns)   Extracted (ns)
========  ==============  ===============  ===============
tt -40 C  0.234           0.236            0.233
tt 125 C  0.323           0.323            0.320
ss -40 C  0.369           0.355            0.352
ss 125 C  0.494           0.485            0.486
ff -40 C  0.171           0.170            0.167
ff 125 C  0.229           0.231            0.227
sf -40 C  0.236           0.238            0.234
sf 125 C  0.314           0.312            0.308
fs -40 C  0.372           0.356            0.353
fs 125 C  0.499           0.489            0.490
========  ==============  ===============  ===============

The sizing script also checks the path current of its fits against a DC
run of the mux and driver stack at 0.42, 0.84, 1.68 and 3.0 um above a
quarter of the supply, and refuses a difference over 30 % (the worst is
17.4 % at fs and -40 C). Test write_time-spice-2 compares the prediction
at 1.0 um with a transient at ss and 125 C within 10 %.

At 0.77 um, the width of the first sizing at ss and -40 C only, the
extracted slice wrote in 0.828 ns at ss and 125 C and in 0.907 ns at fs and
125 C, and 20 mismatch samples at ss and 125 C reached 1.044 ns, past the
window (design review, rows W1 and W2).

7 Slice Bench
=============

benches/slice.sp is typed out by benches/slice_deck.tcl (``make benches``).
Voltage sources drive the control pins of the extracted slice in place of
the macro's control. Precharge is on for the first 5 ns, and each 10 ns
cycle then follows the timing below. In a write the word line and WDEN
rise together and fall together after the 1.0 ns write window of
maatilekit::cycle, so a write slower than the window leaves its cell
unwritten and the next read of it wrong.

==========================  ==================  ==========================
Event                       Time in cycle (ns)  Note
==========================  ==================  ==========================
PCH_B, DPCH_B rise          0.0                 DIN changes here
CSEL rises, CSELB falls     0.1
word line rises             0.5
WDEN rises                  0.5                 writes only
SAE rises                   1.3                 reads only, 0.8 ns after
                                                the word line
word line, WDEN fall        1.5                 writes, the write window
word line falls             2.0                 reads
OUT and OUTB sampled        3.0                 reads only
CSEL falls, CSELB rises     3.0
PCH_B, DPCH_B fall          3.2
SAE falls                   4.0
==========================  ==================  ==========================

Row A is row 0 and row B is row 15, the corner rows. The first pass writes
row A with 1, 0, 1, 0 across the columns, then in each column writes row B
with the opposite value and reads row A and row B. The second pass does the
same with the values inverted. Every read of row A therefore follows a
write of the opposite value on the same data lines, every column is read
with both values, and a read of a neighbour's data shows as an error. A
read is wrong when OUT and OUTB are less than VDD/2 apart at the sample
time or when OUT above OUTB disagrees with the value written.

The bench prints the figures below. The generator takes ``--window`` and
``--sense`` (the SAE delay after the word line) for tests and studies, and
``--output`` for the deck's path.

===================  ==========================================================
Figure               Meaning
===================  ==========================================================
slice_errors         wrong reads
reads_checked        reads compared (16)
bl_split_mv          least data-line split at the SAE edge over the reads
dl_common_drop_mv    greatest VDD less the data-line common mode at the SAE
                     edge over the reads
dl_high_drop_mv      greatest VDD less the higher data line at the SAE edge
                     over the reads
===================  ==========================================================

8 Results
=========

8.1 Sign-off rows
-----------------

The figures below are from ``signoff run signoff/sram64x4.toml`` on the
layouts that ``make`` builds from the revision that adds this section
(SIGNOFF OPEN, with only rows of parts not built yet and the tap strip's
LVS open). The slice rows are measured on the extracted slice at tt, ss and
ff, each at -40 and 125 C. Mismatch is sampled at ss, 1.62 V and 125 C, the
slowest write among the points of the specification.

==============================  =========  =========  ====================  ===============
Parameter                       Least      Worst      Worst at              Limit
==============================  =========  =========  ====================  ===============
wrong reads (bits)              0          0          every point           at most 0
wrong reads, mismatch (bits)    0          0          10 samples, ss 125 C  at most 0
reads compared                  16         16         every corner          at least 16
data-line split at SAE (mV)     1582       707        ss, 125 C             at least 100
                                                                            (stretch)
write time, mismatch, mean      0.420      0.562      20 samples, ss 125 C  at most 1.0
less and plus 3 sigma (ns)
==============================  =========  =========  ====================  ===============

Each write_time row holds the extracted write time within 30 % of the
prediction of section 6 at its own corner and temperature. The rows and
their figures are listed below.

==================  ==========  ==============  ==============  ===============
Row                 Point       Predicted (ns)  Extracted (ns)  Limit (ns)
==================  ==========  ==============  ==============  ===============
write_time_tt_cold  tt -40 C    0.234           0.233           0.164 to 0.304
write_time_tt_hot   tt 125 C    0.323           0.320           0.226 to 0.420
write_time_ss_cold  ss -40 C    0.369           0.352           0.259 to 0.480
write_time_ss_hot   ss 125 C    0.494           0.486           0.346 to 0.643
write_time_ff_cold  ff -40 C    0.171           0.167           0.119 to 0.222
write_time_ff_hot   ff 125 C    0.229           0.227           0.160 to 0.298
==================  ==========  ==============  ==============  ===============

Test write_time-row-1 checks that every row's bounds follow the committed
width, and write_time-row-3 that both mismatch rows sample the slowest
point of the specification and that write_time_mismatch ends at the write
window.

All cells of section 2 and both pairs pass drc and pex, and all but the tap
strip pass lvs: bit_slice with 449 devices and 35 ports, each pair with 898
devices and 40 ports. The extraction gives 346.5 fF of wiring capacitance
in bit_slice, 692.9 fF in bit_slice_pair and 689.4 fF in
bit_slice_pair_flip. The sign-off command's lvs refuses a cell whose
schematic holds no device, so the tap strip stands in the pending list
with a reason that starts with 'tool:'. In its place ``make check-taps``
(checks/tap_strip.tcl) extracts the strip in Magic and requires VGND and
VPWR as two separate ports and no device, and the strip's connections are
compared as part of the three slice cells. The suite tests/taps.test runs
that check on the library's strip, on a copy with both straps joined, on a
copy with one nfet, and on a missing file, a garbled file and a file
without the cell.

The tests in tests/slice.test run both benches on the slice schematic at
tt, 1.80 V and 27 C. The clean slice reads back all 16 reads, a slice with
the amplifier's outputs swapped and one whose amplifier never fires give
16 wrong reads each, bl_split_mv, dl_common_drop_mv and dl_high_drop_mv
equal the least or greatest of the printed levels, and a write driver with
WDEN tied low prints no write time. The schematic's write time there is
0.110 ns. A deck with a 0.099 ns window, a tenth shorter, gives 8 wrong
reads, and one with a 0.221 ns window reads back every write.

8.2 Skewed processes
--------------------

No sign-off corner has a skewed process, so the write-time bench was run
on the extracted slice at sf and fs, 1.62 V, -40 and 125 C, by
``tclsh doc/studies/write_time_skewed.tcl``. The study uses the nominal
parasitics of ``signoff extract`` and also draws 20 mismatch seeds at fs and
125 C, the slowest point. Its results are given below.

==========  ===================================================
Point       Extracted write time (ns)
==========  ===================================================
sf -40 C    0.234
sf 125 C    0.308
fs -40 C    0.353
fs 125 C    0.490, and over 20 seeds a mean of 0.491, a sigma of
            0.034, a worst of 0.568 and a mean plus three sigma of
            0.594
==========  ===================================================

The write at fs and 125 C therefore ends inside the window with room to
spare under mismatch, although no sign-off row judges that point.

8.3 Data lines at SAE
---------------------

The data-line levels at the SAE edge, 0.8 ns after the word line, are
given below from the sign-off run of section 8.1 (stretch rows
dl_common_drop and dl_high_drop).

=========  ===============  ===================  =================
Point      Least split      Common-mode drop     High-line drop
           (mV)             (mV)                 (mV)
=========  ===============  ===================  =================
tt -40 C   1392             1003                 298
tt 125 C   1217             918                  280
ss -40 C   989              794                  248
ss 125 C   707              646                  215
ff -40 C   1582             1133                 341
ff 125 C   1507             1090                 327
=========  ===============  ===================  =================

The common mode lies far below the amplifier's stated input range of
100 mV below VDD (sense amplifier datasheet, section 2), mostly because the
split itself is large by the time SAE rises. The offset bench was
therefore also run at each corner's greatest measured common-mode drop,
rounded up to 10 mV (1.01 V at tt, 0.80 V at ss, 1.14 V at ff), in the rows
sa_offset_common_tt, sa_offset_common_ss and sa_offset_common_ff, with the
same 40 samples at -40 and 125 C as sa_offset. The worst sigma of the
three rows is 2.61 mV at ss and 125 C, against the 15 mV limit and the
9.97 mV of sa_offset at 50 mV below VDD. At a low common mode the input
pair runs at a lower overdrive and gives more gain ahead of the latch, so
the latch pairs' mismatch is referred to the input at a smaller value.

9 Bitline Coupling
==================

The mirrored columns place blb0 beside blb1, bl1 beside bl2 and blb2
beside blb3 in metal 2, 0.26 um apart, with 5.81 fF between each pair
against about 14.5 fF of wiring on each line. The word line reads every
column of its row, so an unselected neighbour whose cell discharges the
line beside the selected column's high line drags that line down with it.
That accounts for the high-line drop of section 8.3.

Two changes were compared with the drawn slice by
``tclsh doc/studies/bitline_coupling.tcl``, which edits the extracted
netlist (nominal parasitics) and runs the slice bench at the six points
with SAE 0.8 ns and 0.3 ns after the word line. The shielded variant moves
each of the three inter-column capacitors to ground on both lines, as a
grounded line between them would. The reordered variant moves each to the
lines that would face each other with unmirrored columns (blb0 and bl1,
blb1 and bl2, blb2 and bl3). The worst figures over the six points are
given below.

==========  ========  ===============  ===================  =================
Variant     SAE (ns)  Least split      Common-mode drop     High-line drop
                      (mV)             (mV)                 (mV)
==========  ========  ===============  ===================  =================
drawn       0.8       707 (ss 125)     1133 (ff -40)        341 (ff -40)
drawn       0.3       158 (ss -40)     856 (ff -40)         296 (ff -40)
shielded    0.8       846 (ss 125)     1011 (ff -40)        97 (ff -40)
shielded    0.3       242 (ss 125)     672 (ff -40)         62 (ff -40)
reordered   0.8       716 (ss 125)     1130 (ff -40)        335 (ff -40)
reordered   0.3       183 (ss 125)     853 (ff -40)         292 (ff -40)
==========  ========  ===============  ===================  =================

Reordering moves the aggression to other data patterns (equal rather than
opposite neighbour values) and leaves the worst high-line drop within 6 mV
of the drawn slice. The least split at a 0.3 ns SAE rises from 158 mV to
183 mV only because fewer of the bench's reads meet the attacking pattern
(3 of 16 against 9 of 16 reads with the high line more than 200 mV below
VDD at tt and -40 C with SAE at 0.8 ns, in the study's run logs), and a read
that meets it loses the same split, so reordering is not taken. Shielding removes most of the high-line drop and raises the least
split at a 0.3 ns SAE from 158 mV to 242 mV. It is not taken either. A
grounded metal 2 line of the least width and spacing needs 0.42 um
between the facing bitlines where 0.26 um is drawn, so every column would
grow from 2.55 um to 2.71 um and the slice from 11.10 um to 11.74 um. The
drawn slice already holds a least split of 158 mV with SAE only 0.3 ns
after the word line, above the 90 mV that the sense timing must provide,
and the offset holds at the measured common mode (section 8.3). The
shield remains the remedy if the macro's sense timing needs the larger
split.

10 Planted Faults
=================

Both faults below rebuild only the slice (``make bit_slice``) and must fail
the row slice_errors.

====================  ============================================  ================
Fault                 Patch                                         Must fail
====================  ============================================  ================
swap_csel             the CSEL lines of columns 0 and 1 joined to   spec:slice_errors
                      each other's select track, CSELB left
drop_data_precharge   the drains of the data-line precharge and     spec:slice_errors
                      equalise pfets left unjoined to DL and DLB
====================  ============================================  ================

Both faults were caught in the sign-off run of section 8.1. The slice rows
of each patched copy gave the wrong reads below.

====================  =======  =======  =======  =======  =======  =======
Fault                 tt -40   tt 125   ss -40   ss 125   ff -40   ff 125
====================  =======  =======  =======  =======  =======  =======
swap_csel             0        0        6        6        0        0
drop_data_precharge   16       0        16       16       0        0
====================  =======  =======  =======  =======  =======  =======

With CSEL swapped, the nfet of column 1 opens with the pfet of column 0.
At tt and ff the nfets win every write and read, so the two columns'
addresses are simply exchanged, which no write-then-read sequence can
see. At ss the pfet halves still fight the nfets and reads fail. Without
the data-line precharge a data line that a write left low shares its
charge into the next read, and every read fails at tt and -40 C and at ss.
The design therefore depends on the data-line precharge. At ff and at tt
and 125 C the cell's read current still splits the data lines the right
way within the 0.8 ns before SAE.
