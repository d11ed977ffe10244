# ------------------------------------------------------------------------------
# Makefile   builds the maatilekit cells and runs tests and sign-off
# ------------------------------------------------------------------------------

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    = magic -dnull -noconsole -rcfile $(MAGICRC)
LIBRARY  = $(wildcard lib/*.tcl)
CELLS    = bitcell bitcell_array senseamp precharge data_precharge column_mux write_driver \
           tap_strip bit_slice bit_slice_pair bit_slice_pair_flip sram64x4_core sram64x4
SIZING   = cells/sizing.spice cells/senseamp_sizing.spice cells/periphery_sizing.spice
CONFIG   = signoff/sram64x4.toml
PYTHON  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all sizing sizing-senseamp sizing-periphery netlists benches test tests check-guard \
        check-taps access-stages signoff clean $(CELLS)

all: netlists benches $(CELLS)

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

$(CELLS): %: build/gds/%.gds

build/gds/%.gds: $(LIBRARY) $(SIZING)
	@mkdir -p build/gds build/mag build/log
	CELL=$* $(MAGIC) lib/build.tcl < /dev/null > build/log/$*.magic.log 2>&1 \
	    || { tail -20 build/log/$*.magic.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -20 build/log/$*.magic.log; exit 1; }

# ------------------------------------------------------------------------------
# Sizing, rerun when the device fits are to be renewed
# ------------------------------------------------------------------------------

sizing:
	tclsh sizing/size_bitcell.tcl --output cells/sizing.spice --folder build/sizing

sizing-senseamp:
	tclsh sizing/size_senseamp.tcl --output cells/senseamp_sizing.spice --folder build/sizing_senseamp

sizing-periphery:
	tclsh sizing/size_write_driver.tcl --output cells/periphery_sizing.spice --folder build/sizing_periphery

# ------------------------------------------------------------------------------
# Generated slice netlists and the slice bench
# ------------------------------------------------------------------------------

netlists:
	tclsh cells/slice_netlist.tcl
	tclsh cells/core_netlist.tcl

benches:
	tclsh benches/slice_deck.tcl
	tclsh benches/decode_deck.tcl
	tclsh benches/access_deck.tcl
	tclsh benches/access_deck.tcl --split 1
	tclsh benches/pattern_deck.tcl
	tclsh benches/recovery_deck.tcl
	tclsh benches/timing_deck.tcl

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	tclsh tests/all.tcl
	$(MAKE) check-taps
	signoff run $(CONFIG) 2>&1 | tee build/signoff.out
	@tail -1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

tests:
	tclsh tests/all.tcl

check-guard:
	$(PYTHON) checks/guard_ring.py build/gds/senseamp.gds senseamp

check-taps: build/gds/tap_strip.gds
	tclsh checks/tap_strip.tcl build/gds/tap_strip.gds tap_strip build/check_taps

access-stages:
	tclsh sizing/access_stages.tcl --folder build/access_stages

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
