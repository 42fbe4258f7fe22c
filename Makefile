# SWEDA flow

VARIANT ?= c2p
OTA := build/ota/$(VARIANT)
CELL := sweda_ota_$(VARIANT)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout views signoff unit test pending misses clean

all: netlist layout

# Sizes and netlist
$(OTA)/sizes.tcl: specs/ota_$(VARIANT)_sizes.tcl
	mkdir -p $(OTA)
	cp $< $@

$(OTA)/$(CELL).spice: $(OTA)/sizes.tcl lib/sweda/netlist.tcl bin/sweda
	bin/sweda netlist $(OTA)/sizes.tcl $(VARIANT) $@

netlist: $(OTA)/$(CELL).spice

# Layout
$(OTA)/$(CELL).gds: $(OTA)/sizes.tcl layout/ota.tcl lib/sweda/netlist.tcl
	SWEDA_SIZES=$(OTA)/sizes.tcl SWEDA_VARIANT=$(VARIANT) SWEDA_OUT=$(OTA) \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null

layout: $(OTA)/$(CELL).gds

# Committed hand-over views
views: layout
	cp $(OTA)/$(CELL).lef views/$(CELL).lef

# Sign-off of one variant
signoff: netlist layout
	signoff run signoff/ota.toml -D variant=$(VARIANT)

# Unit tests
unit:
	tclsh tests/all.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

misses:
	@echo "== tests/misses"
	@cat tests/misses

# Whole test: unit tests, build, sign-off, open items
test:
	tclsh tests/all.tcl
	$(MAKE) netlist layout VARIANT=c2p
	signoff run signoff/ota.toml -D variant=c2p -v; status=$$?; \
		$(MAKE) --no-print-directory pending misses; exit $$status

clean:
	rm -rf build
