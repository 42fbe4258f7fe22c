# SWEDA flow

VARIANT ?= c2p
OTA := build/ota/$(VARIANT)
CELL := sweda_ota_$(VARIANT)
SPEC := specs/ota_$(VARIANT).tcl
LIMITS := build/budget/ota_limits.tcl
SIZED := $(OTA)/sizes.tcl $(OTA)/$(CELL).spice $(OTA)/predicted.csv
FULL_RC := $(OTA)/rc/$(CELL).spice
OWN_RC := $(OTA)/$(CELL).rcx.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

TABLES := build/tables
DEVICES := nfet_g5v0d10v5 pfet_g5v0d10v5
CORNERS := tt ss ff sf fs
TABLE_FILES := $(foreach d,$(DEVICES),$(foreach c,$(CORNERS),$(TABLES)/$(d)_$(c).csv))

.PHONY: all tables charts doc-charts slice budget size netlist layout layout-check views signoff modulator mc rc-compare cut-compare loop-repeat loop-plot loop-check density-check study-phases density-extracted decimator decimator-exact decimator-cosim decimator-bits decimator-study report unit test verdicts pending misses clean

all: netlist layout

# Device tables, one per device and corner
$(TABLE_FILES) &: lib/sweda/tables.tcl bin/sweda
	bin/sweda tables $(TABLES)

tables: $(TABLE_FILES)

# Charts of the tables at tt, 27 C and VDS 0.8 V
charts: tables
	bin/sweda charts $(TABLES) build/charts

# Charts of the user guide
doc-charts: charts
	mkdir -p doc/charts
	cp build/charts/*.png doc/charts/

# Slice of the tables for the unit tests
slice:
	bin/sweda tables -corners tt -temps "0 27" -lengths "0.5 0.6" -vds "0.3 0.8" -vgs "0.6 1.6 0.01" build/slice
	mkdir -p tests/cases/tables
	cp build/slice/*_tt.csv tests/cases/tables/

# Loop budget, printed, and the OTA limits for the sizer
budget:
	bin/sweda budget build/budget

$(LIMITS): specs/modulator.tcl specs/ota_c2p.tcl lib/sweda/budget.tcl
	bin/sweda budget build/budget

# Sizes, netlist and predictions from the spec dict
$(SIZED) &: $(SPEC) $(LIMITS) $(TABLE_FILES) lib/sweda/sizer.tcl lib/sweda/netlist.tcl lib/sweda/tables.tcl
	bin/sweda size -limits $(LIMITS) $(SPEC) $(OTA)

size: $(SIZED)

netlist: $(SIZED)

# Layout
$(OTA)/$(CELL).gds: $(OTA)/sizes.tcl layout/ota.tcl lib/sweda/layout.tcl lib/sweda/netlist.tcl
	SWEDA_SIZES=$(OTA)/sizes.tcl SWEDA_VARIANT=$(VARIANT) SWEDA_OUT=$(OTA) \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null

# Own extraction: signoff's full RC netlist with the supply pieces merged.
# A layout that does not match its schematic gets no netlist, and signoff's
# lvs check fails on it, so the LVS faults still build.
$(OWN_RC): $(OTA)/$(CELL).gds $(OTA)/$(CELL).spice layout/merged_nets.tcl lib/sweda/extract.tcl
	rm -f $@ $(FULL_RC)
	if signoff extract signoff/ota.toml -D variant=$(VARIANT) -D netlist= \
			--out $(OTA)/extract --to $(OTA)/rc > $(OTA)/extract.txt 2>&1; then \
		bin/sweda extract $(FULL_RC) layout/merged_nets.tcl $@; \
	elif grep -q 'does not match the schematic' $(OTA)/extract.txt; then \
		cat $(OTA)/extract.txt; echo "extract: no netlist, the layout does not match its schematic"; \
	else \
		cat $(OTA)/extract.txt; exit 1; \
	fi

# Modulator cells: the gate sized from the modulator spec dict, the
# comparator's devices and nets read from its schematic
CELLS := build/cells
$(CELLS)/sweda_tgate.gds: layout/tgate.tcl lib/sweda/layout.tcl lib/sweda/netlist.tcl specs/modulator.tcl
	SWEDA_OUT=$(CELLS) magic -dnull -noconsole -rcfile $(MAGICRC) layout/tgate.tcl < /dev/null

$(CELLS)/sweda_comparator.gds: layout/comparator.tcl lib/sweda/layout.tcl lib/sweda/netlist.tcl cells/sweda_comparator.spice
	SWEDA_OUT=$(CELLS) magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl < /dev/null

layout: $(OTA)/$(CELL).gds $(OWN_RC) $(CELLS)/sweda_tgate.gds $(CELLS)/sweda_comparator.gds

# Own layout check: guard ring, common centroid, end dummies, of the OTA
# and of the comparator's pair
layout-check: $(OTA)/$(CELL).gds $(CELLS)/sweda_comparator.gds
	klayout -b -r layout/check.drc -rd gds=$(OTA)/$(CELL).gds
	klayout -b -r layout/check.drc -rd gds=$(CELLS)/sweda_comparator.gds -rd cell=comparator

# Predicted beside simulated, from the last sign-off run
report: $(OTA)/predicted.csv
	bin/sweda report $(VARIANT)

# Committed hand-over views
views: layout
	cp $(OTA)/$(CELL).lef views/$(CELL).lef
	cp $(CELLS)/sweda_tgate.lef views/sweda_tgate.lef
	cp $(CELLS)/sweda_comparator.lef views/sweda_comparator.lef

# Sign-off of one variant
signoff: netlist layout
	signoff run signoff/ota.toml -D variant=$(VARIANT)

# Modulator cells and the c2p OTA they use
modulator:
	$(MAKE) netlist layout VARIANT=c2p
	signoff run signoff/modulator.toml -v

# Offset over 200 mismatch samples at tt, extracted, more than CI's 40
MC_SAMPLES ?= 200
MC_OUT := build/signoff/ota-$(VARIANT).mc
mc: netlist layout
	signoff sim signoff/ota.toml offset -D variant=$(VARIANT) --samples $(MC_SAMPLES) --out $(MC_OUT)
	bin/sweda mc $(MC_OUT)/spec/offset offset_mv

# Spec rows at nine corners on the own, the full RC and the C-only netlist,
# side by side in build/rc-compare/VARIANT/compare.md; not part of make test
RC_COMPARE := build/rc-compare/$(VARIANT)
rc-compare: netlist layout
	signoff run signoff/ota.toml -D variant=$(VARIANT) --only spec --out $(RC_COMPARE)/own
	signoff run signoff/ota.toml -D variant=$(VARIANT) -D netlist= --only spec --out $(RC_COMPARE)/full
	signoff run signoff/ota.toml -D variant=$(VARIANT) -D netlist= -D parasitics=c --only spec --out $(RC_COMPARE)/conly
	bin/sweda rc-compare $(RC_COMPARE) "$$(git rev-parse --short HEAD)"

# Spec rows at nine corners of two commits on this tree's layout, both at
# transient reltol 1e-5, each figure's change against its bar in
# build/cut-compare/VARIANT/compare.md; BEFORE is a commit, AFTER a commit
# or, unless given, this tree; not part of make test
CUT_COMPARE := build/cut-compare/$(VARIANT)
AFTER ?= tree
cut-compare: netlist layout
	@test -n "$(BEFORE)" || { echo "cut-compare: give BEFORE=COMMIT"; exit 1; }
	rm -rf $(CUT_COMPARE)
	bin/sweda cut-side $(BEFORE) $(VARIANT) $(CUT_COMPARE)/before
	bin/sweda cut-side $(AFTER) $(VARIANT) $(CUT_COMPARE)/after
	bin/sweda cut-compare $(CUT_COMPARE) $(BEFORE) \
		"$$(if [ $(AFTER) = tree ]; then echo "the tree at $$(git rev-parse --short HEAD)"; else echo $(AFTER); fi)"

# REPEAT runs of the loop bench at one corner (CORNER, tt unless given),
# JOBS at a time, each in its own folder; the numpy loop over 24 seeds at
# the first run's figures gives the sigma they are compared with. A run
# that fails or prints no figure fails the target; a bar missed (sigma
# over 0.3 dB, a run over 1 dB under the mean, noise_v2 over 0.1%, or a
# sigma outside 1/1.5 to 1.5 of the model's) is printed as a miss.
REPEAT ?= 10
CORNER ?= tt
JOBS ?= 2
REPEAT_DIR := build/loop-repeat/$(VARIANT)/$(CORNER)
loop-repeat: netlist layout
	rm -rf $(REPEAT_DIR)
	mkdir -p $(REPEAT_DIR)
	seq 1 $(REPEAT) | xargs -P $(JOBS) -I RUN sh -c \
		'signoff sim signoff/ota.toml loop -D variant=$(VARIANT) --corner $(CORNER) --out $(REPEAT_DIR)/run-RUN > $(REPEAT_DIR)/run-RUN.log 2>&1 || { cat $(REPEAT_DIR)/run-RUN.log; exit 1; }'
	$${PYTHON_EXE:-python3} tests/check/loop.py $(REPEAT_DIR)/run-1/spec/loop/$(CORNER)/loop_record.txt --scatter \
		> $(REPEAT_DIR)/scatter.log || { cat $(REPEAT_DIR)/scatter.log; exit 1; }
	tail -3 $(REPEAT_DIR)/scatter.log
	bin/sweda repeat -model $(REPEAT_DIR)/scatter.log $(REPEAT_DIR)/run-*/spec/loop/$(CORNER)/command.log; \
	status=$$?; if [ $$status -eq 3 ]; then echo "loop-repeat: MISS, the runs miss a bar (tests/misses)"; \
	elif [ $$status -ne 0 ]; then exit $$status; fi

# Spectrum of the loop's peak run at tt, from the last sign-off run
loop-plot:
	bin/sweda spectrum build/signoff/ota-$(VARIANT)/spec/loop/tt/loop_record.txt doc/loop_spectrum.png

# Numpy check of the loop's and the idle bench's records from the last sign-off run
LOOP_RUNS := build/signoff/ota-$(VARIANT)/spec
loop-check:
	$${PYTHON_EXE:-python3} tests/check/loop.py $(LOOP_RUNS)/loop/tt/loop_record.txt --model
	for run in $(LOOP_RUNS)/loop/*/loop_record.txt $(LOOP_RUNS)/idle/*/idle_record.txt; do \
		echo "loop-check: $$run"; $${PYTHON_EXE:-python3} tests/check/loop.py $$run || exit 1; done

# Numpy check of the density bench's records from the last modulator
# sign-off, each against the loop bench's record of its corner from the
# last c2p sign-off. A record whose figures the bits do not bear out
# fails; a delta outside the linear model's band alone (exit 3) is a
# miss, which tests/misses lists, and does not fail.
DENSITY_RUNS := build/signoff/modulator/spec/density
DENSITY_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
density-check:
	$${PYTHON_EXE:-python3} tests/check/density.py table
	@status=0; for corner in $(DENSITY_CORNERS); do \
		echo "density-check: $$corner"; \
		$${PYTHON_EXE:-python3} tests/check/density.py $(DENSITY_RUNS)/$$corner/density_record.txt \
			build/signoff/ota-c2p/spec/loop/$$corner/loop_record.txt; code=$$?; \
		if [ $$code -eq 3 ]; then echo "density-check: MISS at $$corner (tests/misses)"; \
		elif [ $$code -ne 0 ]; then status=1; fi; done; exit $$status

# sinc3 decimator: the Icarus testbench on the test vector, the d_cosim
# bench in ngspice on the same bits, and the loop's own bits at tt with
# the SNDR before and after decimation; every word against the numpy model
DECIMATOR := build/decimator
DECIMATOR_CASES := tests/cases/decimator
DECIMATOR_TB := $(DECIMATOR)/sweda_sinc3_tb.vvp
decimator-exact:
	mkdir -p $(DECIMATOR)
	iverilog -g2012 -Wall -o $(DECIMATOR_TB) rtl/sweda_sinc3.v tests/rtl/sweda_sinc3_tb.v
	vvp -n $(DECIMATOR_TB) +bits=$(DECIMATOR_CASES)/vector.bits +words=$(DECIMATOR)/vector.words +count=4096
	$${PYTHON_EXE:-python3} tests/check/sinc3.py compare $(DECIMATOR_CASES)/vector.bits $(DECIMATOR)/vector.words

decimator-cosim:
	bin/sweda cosim $(DECIMATOR_CASES)/vector.bits 4096 $(DECIMATOR)/cosim
	$${PYTHON_EXE:-python3} tests/check/sinc3.py compare $(DECIMATOR_CASES)/vector.bits $(DECIMATOR)/cosim/cosim.words

decimator: decimator-exact decimator-cosim
	vvp -n $(DECIMATOR_TB) +bits=$(DECIMATOR_CASES)/loop_tt.bits +words=$(DECIMATOR)/loop_tt.words +count=4352
	$${PYTHON_EXE:-python3} tests/check/sinc3.py compare $(DECIMATOR_CASES)/loop_tt.bits $(DECIMATOR)/loop_tt.words --count 4352
	bin/sweda decimated-sndr $(DECIMATOR_CASES)/loop_tt.bits $(DECIMATOR)/loop_tt.words > $(DECIMATOR)/sndr.log
	cat $(DECIMATOR)/sndr.log
	$${PYTHON_EXE:-python3} tests/check/sinc3.py sndr $(DECIMATOR_CASES)/loop_tt.bits $(DECIMATOR)/sndr.log --count 4352

# Bitstreams of the decimator tests from one run of the loop bench at tt;
# not part of make test, and the files are committed
DECIMATOR_LOOP := build/decimator/loop
decimator-bits: netlist layout
	rm -rf $(DECIMATOR_LOOP)
	signoff sim signoff/ota.toml loop -D variant=c2p --corner tt --out $(DECIMATOR_LOOP)
	bin/sweda bitstream $(DECIMATOR_LOOP)/spec/loop/tt/loop_record.txt \
		"make decimator-bits on main $$(git rev-parse --short HEAD)" $(DECIMATOR_CASES)

# SNDR before and after decimation over every counted record of a loop
# record (STUDY_RECORD, the run of make decimator-bits unless given); not
# part of make test
STUDY_RECORD ?= $(DECIMATOR_LOOP)/spec/loop/tt/loop_record.txt
DECIMATOR_STUDY := $(DECIMATOR)/study
decimator-study: decimator-exact
	mkdir -p $(DECIMATOR_STUDY)
	bin/sweda loop-bits $(STUDY_RECORD) $(DECIMATOR_STUDY)/loop.bits
	count=$$(grep -c '^[01]$$' $(DECIMATOR_STUDY)/loop.bits); \
	vvp -n $(DECIMATOR_TB) +bits=$(DECIMATOR_STUDY)/loop.bits +words=$(DECIMATOR_STUDY)/loop.words +count=$$count && \
	$${PYTHON_EXE:-python3} tests/check/sinc3.py compare $(DECIMATOR_STUDY)/loop.bits $(DECIMATOR_STUDY)/loop.words --count $$count && \
	bin/sweda decimated-sndr $(DECIMATOR_STUDY)/loop.bits $(DECIMATOR_STUDY)/loop.words > $(DECIMATOR_STUDY)/sndr.log && \
	cat $(DECIMATOR_STUDY)/sndr.log && \
	$${PYTHON_EXE:-python3} tests/check/sinc3.py sndr $(DECIMATOR_STUDY)/loop.bits $(DECIMATOR_STUDY)/sndr.log --count $$count

# Study of the integrator phases at tt (review m-3), on the netlist and
# the kit's set-up of the last modulator sign-off's density run at tt;
# not part of make test
PHASES_RUN := build/signoff/modulator/spec/density/tt
PHASES_OUT := build/study/phases
study-phases:
	test -f $(PHASES_RUN)/cells.spice -a -f $(PHASES_RUN)/header.spice || \
		{ echo "study-phases: no density run at tt; make modulator runs it"; exit 1; }
	rm -rf $(PHASES_OUT) && mkdir -p $(PHASES_OUT)
	SIGNOFF_HEADER=$(PHASES_RUN)/header.spice SIGNOFF_NETLIST=$(PHASES_RUN)/cells.spice \
		SIGNOFF_DIR=$(PHASES_OUT) SIGNOFF_CORNER=tt SIGNOFF_VDD=3.3 \
		SPICE_USERINIT_DIR=$(abspath build/signoff/modulator/spice) \
		tclsh benches/phases.tcl > $(PHASES_OUT)/phases.log 2>&1 || { cat $(PHASES_OUT)/phases.log; exit 1; }
	cat $(PHASES_OUT)/phases.log

# The density bench at the five corners with both OTAs as their C-only
# extraction from the last modulator sign-off, in place of the schematics
# that signoff gives a top without a layout; a study, not part of make test
EXTRACTED_OUT := build/study/density_extracted
density-extracted:
	test -f build/signoff/modulator/netlists/sweda_ota_c2p.spice || \
		{ echo "density-extracted: no extracted OTA; make modulator writes it"; exit 1; }
	rm -rf $(EXTRACTED_OUT)
	for corner in $(DENSITY_CORNERS); do \
		run=$(DENSITY_RUNS)/$$corner; out=$(EXTRACTED_OUT)/$$corner; mkdir -p $$out; \
		test -f $$run/cells.spice -a -f $$run/header.spice || \
			{ echo "density-extracted: no density run at $$corner"; exit 1; }; \
		sed '/^\.subckt sweda_ota_c2p /,/^\.ends/d' $$run/cells.spice > $$out/cells.spice; \
		cat build/signoff/modulator/netlists/sweda_ota_c2p.spice >> $$out/cells.spice; \
		cp $$run/header.spice $$out/header.spice; done
	printf '%s\n' $(DENSITY_CORNERS) | xargs -P $(JOBS) -I {} sh -c \
		'SIGNOFF_HEADER=$(EXTRACTED_OUT)/{}/header.spice SIGNOFF_NETLIST=$(EXTRACTED_OUT)/{}/cells.spice \
		SIGNOFF_DIR=$(EXTRACTED_OUT)/{} SIGNOFF_CORNER={} SIGNOFF_VDD=3.3 \
		SPICE_USERINIT_DIR=$(abspath build/signoff/modulator/spice) \
		tclsh benches/density.tcl > $(EXTRACTED_OUT)/{}/command.log 2>&1 || { cat $(EXTRACTED_OUT)/{}/command.log; exit 1; }'
	for corner in $(DENSITY_CORNERS); do echo "$$corner: `grep -h '^[a-z_0-9]* = ' $(EXTRACTED_OUT)/$$corner/command.log | tr '\n' ' '`"; done

# Unit tests
unit:
	tclsh tests/all.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

misses:
	@echo "== tests/misses"
	@cat tests/misses

# Whole test: tables, build, unit tests, layout check, the OTA's sign-off,
# the loop's numpy check, the modulator's sign-off, the density's numpy
# check, open items.
# loop-repeat stays out: ten runs at one corner add about six minutes on
# two cores, and the c2p sign-off is already over its stage budget
# (doc/ci_two_cores.md).
test:
	$(MAKE) tables charts budget size
	$(MAKE) netlist layout VARIANT=c2p
	tclsh tests/all.tcl
	$(MAKE) layout-check VARIANT=c2p
	$(MAKE) decimator
	rm -rf build/ci && mkdir -p build/ci
	{ signoff run signoff/ota.toml -D variant=c2p -v; echo $$? > build/ci/ota.status; } 2>&1 | tee build/ci/ota.txt; \
		status=$$(cat build/ci/ota.status 2>/dev/null || echo 1); \
		if [ $$status -eq 0 ]; then $(MAKE) --no-print-directory loop-check VARIANT=c2p || status=$$?; fi; \
		{ signoff run signoff/modulator.toml -v; echo $$? > build/ci/modulator.status; } 2>&1 | tee build/ci/modulator.txt; \
		code=$$(cat build/ci/modulator.status 2>/dev/null || echo 1); [ $$code -eq 0 ] || status=$$code; \
		$(MAKE) --no-print-directory density-check || status=$$?; \
		$(MAKE) --no-print-directory pending misses verdicts; exit $$status

# The sign-off verdicts of make test and every failed item that no
# pending row holds open, printed last so that they close the CI log
verdicts:
	@echo "== sign-off verdicts"
	@for log in build/ci/ota.txt build/ci/modulator.txt; do \
		if [ -f $$log ]; then grep -E '^(FAIL|ERROR|SIGNOFF)|^ +fail ' $$log | grep -v '\[open: '; \
		else echo "verdicts: no $$log"; fi; done

clean:
	rm -rf build
