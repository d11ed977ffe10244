* ------------------------------------------------------------------------------
* decode_core.spice   stand-in decoders of sram64x4_core for decode tests
* ------------------------------------------------------------------------------
* The decode bench's tests run on this stand-in in place of the core. It
* holds the core's decoders and word-line drivers alone, with no bit slice.
* The capacitors stand for the array's load on each word line and select.

.subckt sram64x4_core ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 WLEN COLEN PCH_B DPCH_B WDEN DIN0 DIN1 DIN2 DIN3 SAE OUT0 OUT1 OUT2 OUT3 OUTB0 OUTB1 OUTB2 OUTB3 VPWR VGND

* ------------------------------------------------------------------------------
* Row predecoders
* ------------------------------------------------------------------------------

* PA from ADDR3 and ADDR2
XPA0 ADDR3 ADDR2 VGND VGND VPWR VPWR PA0 sky130_fd_sc_hd__nor2_2
XPA1 ADDR3 ADDR2 VGND VGND VPWR VPWR PA1 sky130_fd_sc_hd__and2b_2
XPA2 ADDR2 ADDR3 VGND VGND VPWR VPWR PA2 sky130_fd_sc_hd__and2b_2
XPA3 ADDR3 ADDR2 VGND VGND VPWR VPWR PA3 sky130_fd_sc_hd__and2_2

* PB from ADDR5 and ADDR4
XPB0 ADDR5 ADDR4 VGND VGND VPWR VPWR PB0 sky130_fd_sc_hd__nor2_2
XPB1 ADDR5 ADDR4 VGND VGND VPWR VPWR PB1 sky130_fd_sc_hd__and2b_2
XPB2 ADDR4 ADDR5 VGND VGND VPWR VPWR PB2 sky130_fd_sc_hd__and2b_2
XPB3 ADDR5 ADDR4 VGND VGND VPWR VPWR PB3 sky130_fd_sc_hd__and2_2

* ------------------------------------------------------------------------------
* Column decoder
* ------------------------------------------------------------------------------

* static predecode
XCP0 ADDR1 ADDR0 VGND VGND VPWR VPWR CP0 sky130_fd_sc_hd__nor2_2

* selects
XCS0 CP0 COLEN VGND VGND VPWR VPWR CSEL0 sky130_fd_sc_hd__and2_2
XCS1 ADDR1 ADDR0 COLEN VGND VGND VPWR VPWR CSEL1 sky130_fd_sc_hd__and3b_2
XCS2 ADDR0 ADDR1 COLEN VGND VGND VPWR VPWR CSEL2 sky130_fd_sc_hd__and3b_2
XCS3 ADDR1 ADDR0 COLEN VGND VGND VPWR VPWR CSEL3 sky130_fd_sc_hd__and3_2

* complements
XCSB0 CSEL0 VGND VGND VPWR VPWR CSELB0 sky130_fd_sc_hd__inv_2
XCSB1 CSEL1 VGND VGND VPWR VPWR CSELB1 sky130_fd_sc_hd__inv_2
XCSB2 CSEL2 VGND VGND VPWR VPWR CSELB2 sky130_fd_sc_hd__inv_2
XCSB3 CSEL3 VGND VGND VPWR VPWR CSELB3 sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Word-line drivers
* ------------------------------------------------------------------------------

XWL0 PA0 PB0 WLEN VGND VGND VPWR VPWR WL0 sky130_fd_sc_hd__and3_4
XWL1 PA1 PB0 WLEN VGND VGND VPWR VPWR WL1 sky130_fd_sc_hd__and3_4
XWL2 PA2 PB0 WLEN VGND VGND VPWR VPWR WL2 sky130_fd_sc_hd__and3_4
XWL3 PA3 PB0 WLEN VGND VGND VPWR VPWR WL3 sky130_fd_sc_hd__and3_4
XWL4 PA0 PB1 WLEN VGND VGND VPWR VPWR WL4 sky130_fd_sc_hd__and3_4
XWL5 PA1 PB1 WLEN VGND VGND VPWR VPWR WL5 sky130_fd_sc_hd__and3_4
XWL6 PA2 PB1 WLEN VGND VGND VPWR VPWR WL6 sky130_fd_sc_hd__and3_4
XWL7 PA3 PB1 WLEN VGND VGND VPWR VPWR WL7 sky130_fd_sc_hd__and3_4
XWL8 PA0 PB2 WLEN VGND VGND VPWR VPWR WL8 sky130_fd_sc_hd__and3_4
XWL9 PA1 PB2 WLEN VGND VGND VPWR VPWR WL9 sky130_fd_sc_hd__and3_4
XWL10 PA2 PB2 WLEN VGND VGND VPWR VPWR WL10 sky130_fd_sc_hd__and3_4
XWL11 PA3 PB2 WLEN VGND VGND VPWR VPWR WL11 sky130_fd_sc_hd__and3_4
XWL12 PA0 PB3 WLEN VGND VGND VPWR VPWR WL12 sky130_fd_sc_hd__and3_4
XWL13 PA1 PB3 WLEN VGND VGND VPWR VPWR WL13 sky130_fd_sc_hd__and3_4
XWL14 PA2 PB3 WLEN VGND VGND VPWR VPWR WL14 sky130_fd_sc_hd__and3_4
XWL15 PA3 PB3 WLEN VGND VGND VPWR VPWR WL15 sky130_fd_sc_hd__and3_4

* ------------------------------------------------------------------------------
* Array load
* ------------------------------------------------------------------------------

* word lines
CWL0   WL0   VGND  40f
CWL1   WL1   VGND  40f
CWL2   WL2   VGND  40f
CWL3   WL3   VGND  40f
CWL4   WL4   VGND  40f
CWL5   WL5   VGND  40f
CWL6   WL6   VGND  40f
CWL7   WL7   VGND  40f
CWL8   WL8   VGND  40f
CWL9   WL9   VGND  40f
CWL10  WL10  VGND  40f
CWL11  WL11  VGND  40f
CWL12  WL12  VGND  40f
CWL13  WL13  VGND  40f
CWL14  WL14  VGND  40f
CWL15  WL15  VGND  40f

* column selects
CCSEL0   CSEL0   VGND  20f
CCSEL1   CSEL1   VGND  20f
CCSEL2   CSEL2   VGND  20f
CCSEL3   CSEL3   VGND  20f
CCSELB0  CSELB0  VGND  20f
CCSELB1  CSELB1  VGND  20f
CCSELB2  CSELB2  VGND  20f
CCSELB3  CSELB3  VGND  20f

* The outputs have no driver here. Each is held at ground so that the
* operating point is defined.
ROUT0   OUT0   VGND  1meg
ROUT1   OUT1   VGND  1meg
ROUT2   OUT2   VGND  1meg
ROUT3   OUT3   VGND  1meg
ROUTB0  OUTB0  VGND  1meg
ROUTB1  OUTB1  VGND  1meg
ROUTB2  OUTB2  VGND  1meg
ROUTB3  OUTB3  VGND  1meg

.ends sram64x4_core
