* ------------------------------------------------------------------------------
* control_core.spice   stand-in array core for control tests
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Stored word and sense delay
* ------------------------------------------------------------------------------

* word read by every address, bit b of OUTb
.param stored_word = 5

* SAE at half supply to OUT or OUTB at half supply
.param sense_delay = 0.5n

.param stored0 = {stored_word - 2*floor(stored_word/2)}
.param stored1 = {floor(stored_word/2) - 2*floor(stored_word/4)}
.param stored2 = {floor(stored_word/4) - 2*floor(stored_word/8)}
.param stored3 = {floor(stored_word/8) - 2*floor(stored_word/16)}

* Each polarity has its own parameter, because a B source takes a braced
* expression in as text and {1-stored0}*V(...) would read as 1-1*V(...).
.param cleared0 = {1 - stored0}
.param cleared1 = {1 - stored1}
.param cleared2 = {1 - stored2}
.param cleared3 = {1 - stored3}

.subckt sram64x4_core ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 WLEN COLEN PCH_B DPCH_B WDEN DIN0 DIN1 DIN2 DIN3 SAE OUT0 OUT1 OUT2 OUT3 OUTB0 OUTB1 OUTB2 OUTB3 VPWR VGND

* ------------------------------------------------------------------------------
* Loads of the core on the control
* ------------------------------------------------------------------------------

CADDR0  ADDR0   VGND  20f
CADDR1  ADDR1   VGND  20f
CADDR2  ADDR2   VGND  20f
CADDR3  ADDR3   VGND  20f
CADDR4  ADDR4   VGND  20f
CADDR5  ADDR5   VGND  20f
CDIN0   DIN0    VGND  20f
CDIN1   DIN1    VGND  20f
CDIN2   DIN2    VGND  20f
CDIN3   DIN3    VGND  20f
CWLEN   WLEN    VGND  50f
CCOLEN  COLEN   VGND  40f
CPCH    PCH_B   VGND  80f
CDPCH   DPCH_B  VGND  40f
CWDEN   WDEN    VGND  40f
CSAE    SAE     VGND  40f

* ------------------------------------------------------------------------------
* Sense amplifier
* ------------------------------------------------------------------------------

* SAE delayed by an ideal matched line
ESENSE  SENSE  VGND  SAE    VGND  1
TSENSE  SENSE  VGND  LATE   VGND  Z0=50 TD={sense_delay}
RLATE   LATE   VGND  50

* The product with SAE itself pulls both outputs low as soon as SAE falls,
* not a sense delay later, as a latch-type amplifier's outputs do.
BOUT0   OUT0   VGND  V={stored0}*V(LATE,VGND)*V(SAE,VGND)/V(VPWR,VGND)
BOUTB0  OUTB0  VGND  V={cleared0}*V(LATE,VGND)*V(SAE,VGND)/V(VPWR,VGND)
BOUT1   OUT1   VGND  V={stored1}*V(LATE,VGND)*V(SAE,VGND)/V(VPWR,VGND)
BOUTB1  OUTB1  VGND  V={cleared1}*V(LATE,VGND)*V(SAE,VGND)/V(VPWR,VGND)
BOUT2   OUT2   VGND  V={stored2}*V(LATE,VGND)*V(SAE,VGND)/V(VPWR,VGND)
BOUTB2  OUTB2  VGND  V={cleared2}*V(LATE,VGND)*V(SAE,VGND)/V(VPWR,VGND)
BOUT3   OUT3   VGND  V={stored3}*V(LATE,VGND)*V(SAE,VGND)/V(VPWR,VGND)
BOUTB3  OUTB3  VGND  V={cleared3}*V(LATE,VGND)*V(SAE,VGND)/V(VPWR,VGND)

.ends sram64x4_core
