=========================================
senseamp: StrongARM Latch Sense Amplifier
=========================================

1 Description
=============

senseamp is the latch sense amplifier of one data bit of sram64x4. It
compares the two data lines of the selected column, INP and INN, when sense
enable SAE rises, and drives OUT high when INP is the higher input. While SAE
is low, the latch nodes are reset to VPWR and both outputs are low. The
schematic is cells/senseamp.spice; the layout is drawn by
maatilekit::senseamp::draw (lib/senseamp.tcl) from the generated sizing
file cells/senseamp_sizing.spice, whose sizes are set out in the sizing note
(section 9).

2 Pins
======

=====  =========  ======  ===========================================  =======
Pin    Direction  Layer   Function                                     Side
=====  =========  ======  ===========================================  =======
INP    input      met2    data line, read common mode within 100 mV    top
                          of VDD
INN    input      met2    complementary data line                      top
SAE    input      met2    sense enable; evaluates while high           bottom
OUT    output     met2    high when INP was higher at the SAE edge     bottom
OUTB   output     met2    high when INN was higher at the SAE edge     bottom
VPWR   supply     met1    n+ ring in the n-well                        top
VGND   supply     met1    p+ ring in the substrate                     bottom
=====  =========  ======  ===========================================  =======

3 Function
==========

=========  ================  =====  =====
SAE        Inputs            OUT    OUTB
=========  ================  =====  =====
low        any               low    low
rising     INP > INN + Vos   high   low
rising     INP < INN + Vos   low    high
=========  ================  =====  =====

Vos is the input-referred offset of section 5. The outputs hold their
values while SAE stays high and return low within the reset after SAE
falls.

4 Layout
========

The cell is 9.29 um wide and 14.59 um high (136.7 um2, from the build log
and the sign-off figure senseamp.area_um2). The rows, bottom to top, are
mirror-symmetric about the centre line:

- a p+ guard ring in the substrate, tied to VGND, around every nfet;
- the tail, two fingers under one SAE bar;
- the input row: a dummy finger at each end (gate and outer diffusion on
  VGND), then INP and INN fingers in the order A A B B B B A A about the
  centre, on shared diffusion;
- the latch nfets on sp and on sn, and the output inverter nfets beside
  the ring;
- an n+ guard ring in the n-well, tied to VPWR, around every pfet;
- the latch pfets on one shared diffusion;
- the resets of sp and outn and of outp and sn, and the output inverter
  pfets.

Inside a row, columns join in local interconnect and metal 1 tracks; between
rows and across the rings, nets run in metal 2 columns. The input pair's
tracks for sp and sn span the same columns on either side of the tail track.
The sign-off run extracted 33.7 fF of wiring capacitance.

5 Characteristics
=================

Extracted layout, 5 fF on each output, inputs about a common mode 50 mV
below VDD. Offset sigma is over 40 fixed-seed samples at each point, from
``signoff run signoff/sram64x4.toml``; the systematic offset is from
``tclsh doc/studies/senseamp_nominal.tcl`` and the decision time from
``tclsh doc/studies/senseamp_decision.tcl`` (section 3 of the design review
gives every figure).

===============================  =======  =======  =======  ==============
Parameter                        Least    Typical  Worst    Limit
===============================  =======  =======  =======  ==============
offset sigma (mV)                8.97     9.50     9.97     at most 15
systematic offset (mV)           -3.37    -3.76    -4.25    none
mean + 3 sigma (mV)              23.9     25.4     26.6     at most 45
mean - 3 sigma (mV)              -29.7    -31.6    -33.2    at least -45
decision, 90 mV split (ps)       478      911      1242     none
decision, 10 mV split (ps)       584      1113     1536     none
===============================  =======  =======  =======  ==============

Typical is tt at 125 C for the sampled rows and the decision time, and tt
at 27 C for the systematic offset. Worst is ff at 125 C for the offset rows
and ss at 125 C for the decision time. The decision time exceeds the 0.5 ns
of the plan's access budget (design review, row S1).

In the bit slice the data lines at the SAE edge sit far lower than the
input range of section 2, because the split has grown large by then
(column periphery datasheet, section 8.3). The offset was therefore also
sampled with both inputs at each corner's greatest measured common-mode
drop, in the rows below of the same ``signoff run``, 40 samples at -40 and
125 C each.

=====================  ===================  ===================  ==========
Row                    Common mode below    Worst sigma (mV)     Limit
                       VDD (V)                                   (mV)
=====================  ===================  ===================  ==========
sa_offset_common_tt    1.01                 2.59 (125 C)         15
sa_offset_common_ss    0.80                 2.61 (125 C)         15
sa_offset_common_ff    1.14                 2.59 (125 C)         15
=====================  ===================  ===================  ==========

The offset falls at a lower common mode, where the input pair runs at a
lower overdrive and gives more gain ahead of the latch.

6 Guard-Ring Check
==================

``make check-guard`` runs checks/guard_ring.py (KLayout Python, run with
$PYTHON_EXE) on build/gds/senseamp.gds. It merges tap and implant layers
into the p+ ring (tap with p+ implant outside the n-well) and the n+ ring
(tap with n+ implant inside the n-well), and fails with "guard ring open"
where an nfet gate does not lie inside a hole of the p+ ring or a pfet gate
inside a hole of the n+ ring. A missing file, a file that is not GDSII, a
missing cell and an unexpected error of the check end with "error:" and exit
status 2. On this layout it reports 18 nfet gates inside the p+ ring and 10
pfet gates inside the n+ ring.

The check does not test that a ring is tied to its supply; the ties are in
metal 1 on each ring and reach the VPWR and VGND pins, which LVS compares
with the schematic's supplies but not with the rings as such. The suite
tests/guard.test runs the check on generated cases: a clean ring, a gap of
one minimum tap width on each side, a closed ring with one device outside,
and a missing and a garbled file.

7 Planted Faults
================

=================  ==========================================  ================
Fault              Patch                                       Must fail
=================  ==========================================  ================
shrink_sa_input    all four INP fingers at 0.42/0.15 um, in    spec:sa_offset
                   the layout and the schematic
guard_ring_gap     the left side of the p+ ring left out       make check-guard
                                                               ("guard ring
                                                               open")
=================  ==========================================  ================

Both rebuild only the amplifier (``make senseamp``), and both were caught
in the sign-off run of section 5.
