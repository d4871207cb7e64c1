# ==============================================================================
# Makefile
# Build, simulation and sign-off targets of horpot
# ==============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt_3v3_27
IIN     ?= 0:5n:50n
JOBS    ?= $(shell nproc)
CORNERS := tt_3v3_27 ss_3v0_m40 ff_3v6_85
KIT     := $(PDK_ROOT)/ihp-sg13g2
CONFIG  := signoff/horpot.toml
LEAVES  := core bias lshv guard weprot
PYTHON_EXE ?= /opt/eda/bin/python3

RTL_OUT := build/rtl/seq.spice build/rtl/seq.json build/rtl/seq.v build/rtl/seq.vvp

.PHONY: all layout $(LEAVES) rtl seq-bench reset-test sim sweep wake wake-mismatch settle-count crossings anodic discharge FORCE test unit rules signoff drc lvs pex model-check flow datasheet clean check-corner

all: rtl

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------
rtl: $(RTL_OUT)

$(RTL_OUT) &: rtl/seq.sv flow/synth.ys rtl/seq_spice.py
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	mkdir -p build/rtl
	cp $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/rtl/typ.lib
	yosys -q -l build/rtl/synth.log flow/synth.ys
	$(PYTHON) rtl/seq_spice.py build/rtl/seq.json $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice seq build/rtl/seq.spice
	iverilog -g2012 -o build/rtl/seq.vvp rtl/seq.sv

# the stock OpenROAD flow, from a fresh folder on every run
flow:
	flow/run

# the testbench around the real-number model, and the reset test of the RTL
# and the synthesised netlist
seq-bench:
	tb/seq_bench

reset-test: rtl
	tb/reset_test

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; choose one of: $(CORNERS)"; exit 2 ;; esac

sim: check-corner rtl layout
	signoff sim $(CONFIG) frame --corner $(CORNER) --out build/sim/frame-$(CORNER)

wake: check-corner rtl layout
	signoff sim $(CONFIG) wake --corner $(CORNER) --out build/sim/wake-$(CORNER)

# the wake bench over 30 fixed seeds on the extracted core, outside CI
wake-mismatch: check-corner rtl pex
	benches/run/wake_mismatch $(CORNER) 30

# the first frame against the tenth for each settle code, outside CI
settle-count: check-corner rtl
	benches/run/settle_count $(CORNER)

# the short benches at the crossings of the ranges, outside CI
crossings:
	benches/run/crossings

# the anodic bench over 100 frames at -100 pA, -10 pA and zero, one thread a
# run, outside CI; SCHEMATIC=1 simulates the core's schematic
ANODIC_CORNER ?= ss_3v0_m40
ANODIC_JOBS   ?= 3
ANODIC_RUNS   := 100p 10p 0
ANODIC_LOGS   := $(foreach run,$(ANODIC_RUNS),build/sim/anodic-$(run).log)
anodic_iin_100p := -1e-10
anodic_iin_10p  := -1e-11
anodic_iin_0    := 0

anodic: layout
	@$(MAKE) --no-print-directory -j$(ANODIC_JOBS) $(ANODIC_LOGS)
	@grep -h '^anodic ' $(ANODIC_LOGS)

build/sim/anodic-%.log: FORCE
	mkdir -p build/sim
	signoff sim $(CONFIG) anodic --corner $(ANODIC_CORNER) $(if $(SCHEMATIC),--schematic) \
	  --at temp=85 --at iin=$(anodic_iin_$*) --at frames=100 --out build/sim/anodic-$* > $@ 2>&1 \
	  || { tail -n 5 $@; exit 1; }

FORCE:

# the human-body discharge of WE, outside CI
discharge: check-corner
	signoff sim benches/discharge.toml discharge --corner $(CORNER) --out build/sim/discharge-$(CORNER)

sweep: check-corner layout
	@$(PYTHON) benches/run/sweep_points.py "$(IIN)" > /dev/null
	signoff sim $(CONFIG) sweep --corner $(CORNER) --out build/sim/sweep-$(CORNER) \
	  $$($(PYTHON) benches/run/sweep_points.py "$(IIN)")

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------
# the model bench at one corner, then the fitted model alone over the input
# range at the four corners of the electrode range
# signoff sim also judges the capacitance bands of the other cap corners at
# this corner and then exits with 1, so its status is not taken; the record
# needs the bench's own log, which a failed fit leaves without err_pct_fs.
model-check: check-corner layout
	-signoff sim $(CONFIG) model --corner $(CORNER) --out build/sim/model-$(CORNER)
	grep -q '^err_pct_fs = ' build/sim/model-$(CORNER)/spec/model/$(CORNER)/command.log
	mkdir -p build/model
	$(PYTHON) model/record.py build/sim/model-$(CORNER)/spec/model/$(CORNER)/command.log \
	  $(CORNER) build/model/record-$(CORNER).txt
	$(PYTHON) model/inl_record.py build/model/record-$(CORNER).txt | tee build/model/inl-$(CORNER).txt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: rtl unit seq-bench reset-test signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for leaf in $(LEAVES); do signoff run signoff/$$leaf.toml -j $(JOBS) || exit 1; done
	signoff run $(CONFIG) -j $(JOBS)

# ------------------------------------------------------------------------------
# Drawn leaves
# ------------------------------------------------------------------------------
# Each leaf has its script in layout/ and its configuration of kind analog in
# signoff/, which judges its DRC, LVS and extraction.
layout: $(LEAVES:%=build/gds/%.gds)

$(LEAVES): %: build/gds/%.gds

build/gds/%.gds: layout/%.py layout/draw.py
	mkdir -p build/gds
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/$*.py $@

# the protection's script also writes its own extraction, build/pex/weprot.spice
build/gds/weprot.gds: layout/extract.py cells/weprot.spice

drc lvs pex: layout
	@for leaf in $(LEAVES); do \
	  signoff run signoff/$$leaf.toml --only $@ -j 2 | tail -n 1; \
	  test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done

# LU.b and the wide-line spaces, measured by the project's own script; the
# rows latch_up_tie and wide_line_spacing of signoff/horpot.toml judge them
rules: layout
	@for leaf in $(LEAVES); do $(PYTHON_EXE) layout/rules.py build/gds/$$leaf.gds || exit 1; done

build/%_layout.png: build/gds/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# from the last sign-off runs in build/signoff; DATASHEET_DIR=build/datasheet
# leaves doc/ untouched
DATASHEET_DIR ?= doc

datasheet:
	@test -f build/signoff/horpot/report.json || { echo "error: no sign-off run in build/signoff; run make signoff first"; exit 1; }
	mkdir -p $(DATASHEET_DIR)
	$(PYTHON) doc/plots.py build/signoff/horpot/spec $(DATASHEET_DIR)
	$(PYTHON) doc/datasheet.py build/signoff $(DATASHEET_DIR)/datasheet.rst
	@test "$(DATASHEET_DIR)" = doc || cp $(LEAVES:%=doc/%_layout.png) $(DATASHEET_DIR)/

clean:
	rm -rf build
