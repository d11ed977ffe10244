* ------------------------------------------------------------------------------
* access_macro.spice   stand-in sram64x4 for access bench tests
* ------------------------------------------------------------------------------
* The access bench's tests run on this stand-in in place of the macro. Ideal
* sources draw DOUT, SAE and the data lines at the times and levels set by
* the parameters below, so that a test moves one edge by changing one line.

* ------------------------------------------------------------------------------
* Edges and levels
* ------------------------------------------------------------------------------

* CLK at half supply in the two reads
.param clock2 = 11n
.param clock3 = 21n

* CLK to DOUT at half supply, read of 0101 in cycle 2 and of 1010 in cycle 3
.param access2_0 = 2.00n
.param access2_1 = 2.02n
.param access2_2 = 2.04n
.param access2_3 = 2.06n
.param access3_0 = 2.01n
.param access3_1 = 2.03n
.param access3_2 = 2.05n
.param access3_3 = 2.07n

* CLK to SAE at half supply, and the pulse width
.param sense = 1.20n
.param sense_width = 1.00n

* CLK to GCLK, WLEN and the word line, and SAE to OUT and OUTB, at half supply
.param gclk_delay = 0.30n
.param active_delay = 0.55n
.param wlgo_delay = 0.75n
.param wlen_delay = 0.90n
.param word_delay = 1.00n
.param out_delay = 0.40n

* write word-line width, and its fall to PCH_B falling, in cycle 1
.param write_width = 1.50n
.param precharge_gap = 0.50n

* CLK to the predecoded lines of row 5 falling and of row 10 rising in cycle 3
.param pa1_delay = 0.60n
.param pa2_delay = 0.62n
.param pb1_delay = 0.64n
.param pb2_delay = 0.66n

* CLK to RST_B's return at half supply in cycles 1 and 2; RST_B falls
* 2.0 ns after CLK in every cycle
.param ready1 = 5.00n
.param ready2 = 4.80n

* data-line split, settled from 1.0 ns to 2.2 ns after CLK
.param split2_0 = 150m
.param split2_1 = 160m
.param split2_2 = 170m
.param split2_3 = 180m
.param split3_0 = 155m
.param split3_1 = 165m
.param split3_2 = 175m
.param split3_3 = 185m

* ------------------------------------------------------------------------------
* Storage nodes
* ------------------------------------------------------------------------------
* Every cell is two resistors, so that each storage node of the bench's
* initial conditions exists at its name in the macro.

.subckt access_cell Q QB VGND
RQ  Q  VGND  1meg
RQB QB VGND  1meg
.ends access_cell

.subckt access_slice VGND
X0_0 q0_0 qb0_0 VGND access_cell
X1_0 q1_0 qb1_0 VGND access_cell
X2_0 q2_0 qb2_0 VGND access_cell
X3_0 q3_0 qb3_0 VGND access_cell
X4_0 q4_0 qb4_0 VGND access_cell
X5_0 q5_0 qb5_0 VGND access_cell
X6_0 q6_0 qb6_0 VGND access_cell
X7_0 q7_0 qb7_0 VGND access_cell
X8_0 q8_0 qb8_0 VGND access_cell
X9_0 q9_0 qb9_0 VGND access_cell
X10_0 q10_0 qb10_0 VGND access_cell
X11_0 q11_0 qb11_0 VGND access_cell
X12_0 q12_0 qb12_0 VGND access_cell
X13_0 q13_0 qb13_0 VGND access_cell
X14_0 q14_0 qb14_0 VGND access_cell
X15_0 q15_0 qb15_0 VGND access_cell
X0_1 q0_1 qb0_1 VGND access_cell
X1_1 q1_1 qb1_1 VGND access_cell
X2_1 q2_1 qb2_1 VGND access_cell
X3_1 q3_1 qb3_1 VGND access_cell
X4_1 q4_1 qb4_1 VGND access_cell
X5_1 q5_1 qb5_1 VGND access_cell
X6_1 q6_1 qb6_1 VGND access_cell
X7_1 q7_1 qb7_1 VGND access_cell
X8_1 q8_1 qb8_1 VGND access_cell
X9_1 q9_1 qb9_1 VGND access_cell
X10_1 q10_1 qb10_1 VGND access_cell
X11_1 q11_1 qb11_1 VGND access_cell
X12_1 q12_1 qb12_1 VGND access_cell
X13_1 q13_1 qb13_1 VGND access_cell
X14_1 q14_1 qb14_1 VGND access_cell
X15_1 q15_1 qb15_1 VGND access_cell
X0_2 q0_2 qb0_2 VGND access_cell
X1_2 q1_2 qb1_2 VGND access_cell
X2_2 q2_2 qb2_2 VGND access_cell
X3_2 q3_2 qb3_2 VGND access_cell
X4_2 q4_2 qb4_2 VGND access_cell
X5_2 q5_2 qb5_2 VGND access_cell
X6_2 q6_2 qb6_2 VGND access_cell
X7_2 q7_2 qb7_2 VGND access_cell
X8_2 q8_2 qb8_2 VGND access_cell
X9_2 q9_2 qb9_2 VGND access_cell
X10_2 q10_2 qb10_2 VGND access_cell
X11_2 q11_2 qb11_2 VGND access_cell
X12_2 q12_2 qb12_2 VGND access_cell
X13_2 q13_2 qb13_2 VGND access_cell
X14_2 q14_2 qb14_2 VGND access_cell
X15_2 q15_2 qb15_2 VGND access_cell
X0_3 q0_3 qb0_3 VGND access_cell
X1_3 q1_3 qb1_3 VGND access_cell
X2_3 q2_3 qb2_3 VGND access_cell
X3_3 q3_3 qb3_3 VGND access_cell
X4_3 q4_3 qb4_3 VGND access_cell
X5_3 q5_3 qb5_3 VGND access_cell
X6_3 q6_3 qb6_3 VGND access_cell
X7_3 q7_3 qb7_3 VGND access_cell
X8_3 q8_3 qb8_3 VGND access_cell
X9_3 q9_3 qb9_3 VGND access_cell
X10_3 q10_3 qb10_3 VGND access_cell
X11_3 q11_3 qb11_3 VGND access_cell
X12_3 q12_3 qb12_3 VGND access_cell
X13_3 q13_3 qb13_3 VGND access_cell
X14_3 q14_3 qb14_3 VGND access_cell
X15_3 q15_3 qb15_3 VGND access_cell
.ends access_slice

.subckt access_pair VGND
X0 VGND access_slice
X1 VGND access_slice
.ends access_pair

* ------------------------------------------------------------------------------
* Array core
* ------------------------------------------------------------------------------

.subckt access_core VPWR VGND

* bit slice pairs
XS0 VGND access_pair
XS1 VGND access_pair

* word line of row 5, written in cycle 1 and read in cycle 2
VWL5 WL5 VGND PWL(0 0 {1n+word_delay-50p} 0 {1n+word_delay+50p} {vdd} {1n+word_delay+write_width-50p} {vdd} {1n+word_delay+write_width+50p} 0 {clock2+word_delay-50p} 0 {clock2+word_delay+50p} {vdd} {clock2+word_delay+1.5n} {vdd} {clock2+word_delay+1.6n} 0)

* predecoded lines of rows 5 and 10, from row 5 to row 10 in cycle 3
VPA1 PA1 VGND PWL(0 {vdd} {clock3+pa1_delay-50p} {vdd} {clock3+pa1_delay+50p} 0)
VPA2 PA2 VGND PWL(0 0 {clock3+pa2_delay-50p} 0 {clock3+pa2_delay+50p} {vdd})
VPB1 PB1 VGND PWL(0 {vdd} {clock3+pb1_delay-50p} {vdd} {clock3+pb1_delay+50p} 0)
VPB2 PB2 VGND PWL(0 0 {clock3+pb2_delay-50p} 0 {clock3+pb2_delay+50p} {vdd})

* data lines
* A read of 1 pulls DLB down and a read of 0 pulls DL down.
VDL0  DL0  VGND PWL(0 {vdd} {clock3+0.6n} {vdd} {clock3+1n} {vdd-split3_0} {clock3+2.2n} {vdd-split3_0} {clock3+2.5n} {vdd})
VDLB0 DLB0 VGND PWL(0 {vdd} {clock2+0.6n} {vdd} {clock2+1n} {vdd-split2_0} {clock2+2.2n} {vdd-split2_0} {clock2+2.5n} {vdd})
VDL1  DL1  VGND PWL(0 {vdd} {clock2+0.6n} {vdd} {clock2+1n} {vdd-split2_1} {clock2+2.2n} {vdd-split2_1} {clock2+2.5n} {vdd})
VDLB1 DLB1 VGND PWL(0 {vdd} {clock3+0.6n} {vdd} {clock3+1n} {vdd-split3_1} {clock3+2.2n} {vdd-split3_1} {clock3+2.5n} {vdd})
VDL2  DL2  VGND PWL(0 {vdd} {clock3+0.6n} {vdd} {clock3+1n} {vdd-split3_2} {clock3+2.2n} {vdd-split3_2} {clock3+2.5n} {vdd})
VDLB2 DLB2 VGND PWL(0 {vdd} {clock2+0.6n} {vdd} {clock2+1n} {vdd-split2_2} {clock2+2.2n} {vdd-split2_2} {clock2+2.5n} {vdd})
VDL3  DL3  VGND PWL(0 {vdd} {clock2+0.6n} {vdd} {clock2+1n} {vdd-split2_3} {clock2+2.2n} {vdd-split2_3} {clock2+2.5n} {vdd})
VDLB3 DLB3 VGND PWL(0 {vdd} {clock3+0.6n} {vdd} {clock3+1n} {vdd-split3_3} {clock3+2.2n} {vdd-split3_3} {clock3+2.5n} {vdd})

.ends access_core

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.subckt sram64x4 CLK CS WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 VPWR VGND

* output latch and cycle-flop reset, nets for the initial conditions alone
RQ0     Q0      VGND  1meg
RQB0    QB0     VGND  1meg
RQ1     Q1      VGND  1meg
RQB1    QB1     VGND  1meg
RQ2     Q2      VGND  1meg
RQB2    QB2     VGND  1meg
RQ3     Q3      VGND  1meg
RQB3    QB3     VGND  1meg

* gated clock, cycle flop, WLGO and WLEN in all three cycles
* ACTIVE is fed through a resistor, because the bench sets it by an
* initial condition, and ngspice with KLU runs out of memory on an initial
* condition at a source's own node.
VGCLK GCLK VGND PWL(0 0 {1n+gclk_delay-50p} 0 {1n+gclk_delay+50p} {vdd} {1n+gclk_delay+2n} {vdd} {1n+gclk_delay+2.1n} 0 {clock2+gclk_delay-50p} 0 {clock2+gclk_delay+50p} {vdd} {clock2+gclk_delay+2n} {vdd} {clock2+gclk_delay+2.1n} 0 {clock3+gclk_delay-50p} 0 {clock3+gclk_delay+50p} {vdd} {clock3+gclk_delay+2n} {vdd} {clock3+gclk_delay+2.1n} 0)
VACTIVE ACTIVE_DRIVE VGND PWL(0 0 {1n+active_delay-50p} 0 {1n+active_delay+50p} {vdd} {1n+active_delay+1.5n} {vdd} {1n+active_delay+1.6n} 0 {clock2+active_delay-50p} 0 {clock2+active_delay+50p} {vdd} {clock2+active_delay+1.5n} {vdd} {clock2+active_delay+1.6n} 0 {clock3+active_delay-50p} 0 {clock3+active_delay+50p} {vdd} {clock3+active_delay+1.5n} {vdd} {clock3+active_delay+1.6n} 0)
RACTIVE ACTIVE ACTIVE_DRIVE 1
VRST_B RST_B_DRIVE VGND PWL(0 0 0.45n 0 0.55n {vdd} {1n+2n-50p} {vdd} {1n+2n+50p} 0 {1n+ready1-50p} 0 {1n+ready1+50p} {vdd} {clock2+2n-50p} {vdd} {clock2+2n+50p} 0 {clock2+ready2-50p} 0 {clock2+ready2+50p} {vdd} {clock3+2n-50p} {vdd} {clock3+2n+50p} 0)
RRST_B RST_B RST_B_DRIVE 1
VWLGO WLGO VGND PWL(0 0 {1n+wlgo_delay-50p} 0 {1n+wlgo_delay+50p} {vdd} {1n+wlgo_delay+1.5n} {vdd} {1n+wlgo_delay+1.6n} 0 {clock2+wlgo_delay-50p} 0 {clock2+wlgo_delay+50p} {vdd} {clock2+wlgo_delay+1.5n} {vdd} {clock2+wlgo_delay+1.6n} 0 {clock3+wlgo_delay-50p} 0 {clock3+wlgo_delay+50p} {vdd} {clock3+wlgo_delay+1.5n} {vdd} {clock3+wlgo_delay+1.6n} 0)
VWLEN WLEN VGND PWL(0 0 {1n+wlen_delay-50p} 0 {1n+wlen_delay+50p} {vdd} {1n+wlen_delay+1.5n} {vdd} {1n+wlen_delay+1.6n} 0 {clock2+wlen_delay-50p} 0 {clock2+wlen_delay+50p} {vdd} {clock2+wlen_delay+1.5n} {vdd} {clock2+wlen_delay+1.6n} 0 {clock3+wlen_delay-50p} 0 {clock3+wlen_delay+50p} {vdd} {clock3+wlen_delay+1.5n} {vdd} {clock3+wlen_delay+1.6n} 0)

* bitline precharge, released in each cycle and back after the word line
VPCH_B PCH_B VGND PWL(0 0 {1n+0.3n-50p} 0 {1n+0.3n+50p} {vdd} {1n+word_delay+write_width+precharge_gap-50p} {vdd} {1n+word_delay+write_width+precharge_gap+50p} 0)

* amplifier outputs of bit 0, read as one, and bit 1, read as zero, in cycle 2
VOUT0  OUT0  VGND PWL(0 0 {clock2+sense+out_delay-50p} 0 {clock2+sense+out_delay+50p} {vdd} {clock2+sense+sense_width} {vdd} {clock2+sense+sense_width+100p} 0)
VOUTB1 OUTB1 VGND PWL(0 0 {clock2+sense+out_delay-50p} 0 {clock2+sense+out_delay+50p} {vdd} {clock2+sense+sense_width} {vdd} {clock2+sense+sense_width+100p} 0)

* sense enable in both reads
VSAE SAE VGND PWL(0 0 {clock2+sense-50p} 0 {clock2+sense+50p} {vdd} {clock2+sense+sense_width} {vdd} {clock2+sense+sense_width+100p} 0 {clock3+sense-50p} 0 {clock3+sense+50p} {vdd} {clock3+sense+sense_width} {vdd} {clock3+sense+sense_width+100p} 0)

* outputs from 1010 to 0101 in cycle 2 and back in cycle 3, 100 ps edges
VDOUT0 DOUT0 VGND PWL(0 0 {clock2+access2_0-50p} 0 {clock2+access2_0+50p} {vdd} {clock3+access3_0-50p} {vdd} {clock3+access3_0+50p} 0)
VDOUT1 DOUT1 VGND PWL(0 {vdd} {clock2+access2_1-50p} {vdd} {clock2+access2_1+50p} 0 {clock3+access3_1-50p} 0 {clock3+access3_1+50p} {vdd})
VDOUT2 DOUT2 VGND PWL(0 0 {clock2+access2_2-50p} 0 {clock2+access2_2+50p} {vdd} {clock3+access3_2-50p} {vdd} {clock3+access3_2+50p} 0)
VDOUT3 DOUT3 VGND PWL(0 {vdd} {clock2+access2_3-50p} {vdd} {clock2+access2_3+50p} 0 {clock3+access3_3-50p} 0 {clock3+access3_3+50p} {vdd})

XCORE VPWR VGND access_core

.ends sram64x4
