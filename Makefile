# vinca-tiles build and test

PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH := tclsh
SHELL := /bin/bash

CELLS := $(shell $(TCLSH) tile/generate.tcl names)
ifeq ($(strip $(CELLS)),)
$(error tile/generate.tcl names gave no catalogue cell; PDK must be sky130A)
endif
RINGS := $(filter vt_ring_%,$(CELLS))
GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
FLAT := $(CELLS:%=build/flat/%.ext)
SOURCES := $(wildcard tile/*.tcl)

.PHONY: all tiles cell test tcl-tests layout-check ring-check signoff-tiles devices clean
.DELETE_ON_ERROR:

OPAMP_SOURCES := blocks/opamp/layout.tcl blocks/opamp/schematic.tcl blocks/opamp/sizes.tcl \
	tile/draw.tcl $(SOURCES)

all: tiles build/gds/opamp.gds build/png/opamp.png build/lef/opamp.lef build/va/opamp.osdi

# The catalogue cells alone, with their netlists and flat views
tiles: $(GDS) $(SPICE) $(FLAT)

# Draw one cell of any legal name in Magic
build/gds/%.gds: $(SOURCES)
	@spec="$$($(TCLSH) tile/generate.tcl spec $*)" || exit 1; \
		mkdir -p build/log; echo "layout $*"; \
		VT_SPEC="$$spec" VT_OUT=build PDK=$(PDK) \
		$(MAGIC) tile/build.tcl > build/log/$*.layout.log 2>&1 \
		|| { tail -5 build/log/$*.layout.log; exit 1; }

# Draw the op-amp and its primitives from the sizes
#
# The primitives are drawn in the same Magic session, because the wiring
# reads the connection shapes that their generators record.
.PHONY: opamp-layout
opamp-layout: build/gds/opamp.gds
build/gds/opamp.gds: $(OPAMP_SOURCES)
	@mkdir -p build/log; echo "layout opamp"; \
		VT_OUT=build PDK=$(PDK) $(MAGIC) blocks/opamp/layout.tcl > build/log/opamp.layout.log 2>&1 \
		|| { grep -A20 "error" build/log/opamp.layout.log | head -20; exit 1; }

# Write the netlist of one cell of any legal name
build/spice/%.spice: $(SOURCES)
	@spec="$$($(TCLSH) tile/generate.tcl spec $*)" || exit 1; \
		echo "netlist $*"; \
		$(TCLSH) tile/generate.tcl netlist build/spice $$spec > /dev/null

# Flatten and extract one cell for the project's own checks
build/flat/%.ext: build/gds/%.gds tools/flatten.tcl
	@echo "flatten $*"
	@VT_CELL=$* VT_MAG=build/mag VT_OUT=build/flat \
		$(MAGIC) tools/flatten.tcl > build/log/$*.flat.log 2>&1 \
		|| { tail -5 build/log/$*.flat.log; exit 1; }

# Draw the floorplan picture of one cell, naming each primitive instance
build/png/%.png: build/gds/%.gds tools/floorplan.tcl tools/floorplan.py tile/cellname.tcl
	@$(TCLSH) tools/floorplan.tcl render $< $@

# Copy the op-amp's floorplan picture into doc/, refusing one over 150 KiB
.PHONY: floorplan
floorplan: build/png/opamp.png
	@$(TCLSH) tools/floorplan.tcl publish $< doc/opamp_floorplan.png

# Write the op-amp's LEF with Magic, from the layout that make draws
build/lef/opamp.lef: build/gds/opamp.gds tools/lef.tcl
	@mkdir -p build/log; echo "lef opamp"; \
		VT_CELL=opamp VT_MAG=build/opamp/mag VT_OUT=build/lef \
		$(MAGIC) tools/lef.tcl > build/log/opamp.lef.log 2>&1 \
		|| { tail -5 build/log/opamp.lef.log; exit 1; }

# Copy the LEF just written into lef/, the view that signoff checks
.PHONY: lef
lef: build/lef/opamp.lef
	@mkdir -p lef; cp $< lef/opamp.lef; echo "lef/opamp.lef: copied from $<"

test: tcl-tests layout-check ring-check signoff-tiles signoff-opamp signoff-mux

# Run the tcltest suites
tcl-tests:
	@start=$$(date +%s); $(TCLSH) tests/all.tcl; status=$$?; \
		echo "time: tcl tests $$(( $$(date +%s) - start )) s"; exit $$status

# Check counts, centroids, end dummies and the guard ring of every cell, then the op-amp
#
# The op-amp is flattened by a make of its own, so that a missing op-amp
# layout fails the check after the catalogue cells have been checked.
layout-check: $(FLAT) $(SPICE)
	@start=$$(date +%s); status=0; \
	for cell in $(CELLS); do \
		$(TCLSH) tools/layoutcheck.tcl build/flat/$$cell.mag build/flat/$$cell.ext \
			build/spice/$$cell.spice || status=1; \
	done; \
	$(MAKE) -s --no-print-directory opamp-flat && \
		$(TCLSH) tools/blockcheck.tcl check build/opamp/mag/opamp.mag blocks/opamp/opamp.spice \
			blocks/opamp/sizes.tcl build/opamp/flat build/opamp/spice $(OPAMP_AXIS) \
		|| status=1; \
	echo "time: layout check $$(( $$(date +%s) - start )) s"; exit $$status

# Op-amp instances whose devices must lie on the op-amp's vertical axis
OPAMP_AXIS := XM1M2 XM3M4 XM5M6 XM7M8 XCC XRZ XM9M10 XM15M16

# Flatten and extract every primitive that the op-amp layout places
.PHONY: opamp-flat
opamp-flat: build/opamp/flat/primitives.txt

build/opamp/flat/primitives.txt: build/gds/opamp.gds build/opamp/mag/opamp.mag \
		tools/flatten.tcl tools/blockcheck.tcl
	@echo "flatten op-amp primitives"
	@$(TCLSH) tools/blockcheck.tcl flatten build/opamp/mag/opamp.mag build/opamp/flat $(MAGIC)

# The op-amp layout writes its top cell with its GDS
build/opamp/mag/opamp.mag: build/gds/opamp.gds

# Check that every bare ring is one net with no device
ring-check: $(RINGS:%=build/flat/%.ext)
	@start=$$(date +%s); status=0; \
	if [ -z "$(RINGS)" ]; then echo "error: the catalogue holds no bare ring"; status=1; fi; \
	for cell in $(RINGS); do \
		$(TCLSH) tools/ringnet.tcl $$cell build/flat/$$cell.ext || status=1; \
	done; \
	echo "time: ring check $$(( $$(date +%s) - start )) s"; exit $$status

# Sign off the tile library on what was just built
signoff-tiles: $(GDS) $(SPICE)
	@start=$$(date +%s); signoff run signoff/tiles.toml | tee build/signoff-tiles.txt; \
		status=$${PIPESTATUS[0]}; \
		echo "time: signoff tiles $$(( $$(date +%s) - start )) s"; exit $$status

# Draw, check and sign off one cell of any legal size, given as SPEC
#
# Globbing is turned off because SPEC is split into words unquoted.
cell:
	@set -f; if [ -z "$(strip $(SPEC))" ]; then \
		echo 'usage: make cell SPEC="PRIMITIVE ARGS", such as SPEC="pair p 3 1 8 2"' >&2; exit 2; \
	fi; \
	name=$$($(TCLSH) tile/generate.tcl name $(SPEC)) || exit 1; \
	echo "cell $$name"; \
	$(MAKE) -s --no-print-directory build/gds/$$name.gds build/flat/$$name.ext \
		build/spice/$$name.spice || exit 1; \
	failed=""; \
	$(TCLSH) tools/layoutcheck.tcl build/flat/$$name.mag build/flat/$$name.ext \
		build/spice/$$name.spice || failed="$$failed layout-check"; \
	case $$name in vt_ring_*) \
		$(TCLSH) tools/ringnet.tcl $$name build/flat/$$name.ext || failed="$$failed ring-check";; \
	esac; \
	signoff run signoff/cell/tiles.toml --only drc,lvs,pex -D cell=$$name \
		|| failed="$$failed signoff"; \
	if [ -n "$$failed" ]; then echo "error: $$name failed$$failed" >&2; exit 1; fi; \
	echo $$name

# Characterise the op-amp's devices and write blocks/opamp/devices.tcl
#
# This runs several minutes of ngspice, so it is kept out of make test.
devices:
	@start=$$(date +%s); $(TCLSH) blocks/opamp/characterise.tcl; status=$$?; \
		echo "time: devices $$(( $$(date +%s) - start )) s"; exit $$status

# Size the op-amp from the device tables and write blocks/opamp/sizes.tcl
.PHONY: sizes schematic signoff-opamp loop-compare cmloop-compare
sizes:
	@$(TCLSH) blocks/opamp/sizing.tcl

# Write the op-amp schematic of record from the sizes
schematic:
	@$(TCLSH) blocks/opamp/schematic.tcl

# Sign off the op-amp; its schematic stands for it until the layout exists
signoff-opamp:
	@mkdir -p build; start=$$(date +%s); signoff run signoff/opamp.toml | tee build/signoff-opamp.txt; \
		status=$${PIPESTATUS[0]}; \
		echo "time: signoff opamp $$(( $$(date +%s) - start )) s"; exit $$status

# Sign off the multiplexer, whose T-switch alone is designed so far
.PHONY: signoff-mux
signoff-mux:
	@mkdir -p build; start=$$(date +%s); signoff run signoff/mux.toml | tee build/signoff-mux.txt; \
		status=$${PIPESTATUS[0]}; \
		echo "time: signoff mux $$(( $$(date +%s) - start )) s"; exit $$status

# Compare the Tian probe with the inductor-capacitor loop break at tt
#
# The configuration is written into build/ so that the loop_lc bench stays
# out of the sign-off, whose rows read only the ac bench.
loop-compare:
	@mkdir -p build/compare; \
		cp signoff/opamp.toml build/compare/opamp_loops.toml; \
		printf '\n[[bench]]\nname = "loop_lc"\ndeck = "benches/opamp/loop_lc.sp"\n' >> build/compare/opamp_loops.toml; \
		signoff sim build/compare/opamp_loops.toml ac --schematic --corner tt && \
		signoff sim build/compare/opamp_loops.toml loop_lc --schematic --corner tt

# Compare the loop breaker with probes written directly into the schematic at tt
#
# The cmloop_compare command bench runs both and fails when a margin or the
# phase at 10 Hz differs by more than 3 degrees, or a gain by more than 1 dB.
cmloop-compare:
	@mkdir -p build/compare; \
		cp signoff/opamp.toml build/compare/opamp_cmloop.toml; \
		printf '\n[[bench]]\nname = "cmloop_compare"\ncell = "opamp"\ncommand = "tclsh benches/opamp/cmloop_compare.tcl"\n' \
			>> build/compare/opamp_cmloop.toml; \
		signoff sim build/compare/opamp_cmloop.toml cmloop_compare --schematic --corner tt

clean:
	rm -rf build

# Netlist the op-amp's xschem schematic and compare it with the schematic of
# record, then netlist the ac testbench into build/xschem for ngspice
.PHONY: xschem-netlist xschem-symbols
xschem-netlist:
	@$(TCLSH) tools/xschemnet.tcl check blocks/opamp/opamp.sch blocks/opamp/opamp.spice opamp build/xschem && \
		$(TCLSH) tools/xschemnet.tcl netlist benches/opamp/ac_tb.sch build/xschem ac_tb.spice && \
		printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' \
			> build/xschem/.spiceinit

# Write the xschem symbols of the tile primitives into tile/xschem
xschem-symbols:
	@$(TCLSH) tile/xschem/symbols.tcl

# Compile the op-amp's Verilog-A model into an OSDI library for ngspice
#
# OpenVAF tunes the code for the host's CPU unless it is told otherwise, so
# the target CPU is set to generic.
VA_MODELS := build/va/opamp.osdi
OPENVAF := openvaf --target_cpu generic

.PHONY: va va-compare
va: $(VA_MODELS)

build/va/opamp.osdi: blocks/opamp/opamp.va
	@mkdir -p build/va build/log; echo "openvaf opamp"; \
		$(OPENVAF) $< -o $@ > build/log/opamp.openvaf.log 2>&1 \
		|| { cat build/log/opamp.openvaf.log; exit 1; }

# Compare the op-amp's model with its schematic at tt, in both views
va-compare:
	@$(TCLSH) tests/all.tcl -file opamp_va.test

# Print the operating point of every device of the schematic at one corner
#
# The deck is not a row of the specification, so it runs from a copy of
# signoff/opamp.toml with the bench added, at 27 C and CORNER (tt unless
# given). The table is also left in the run folder as oppoints.md.
CORNER ?= tt
.PHONY: oppoints
oppoints:
	@mkdir -p build/compare; \
		cp signoff/opamp.toml build/compare/opamp_oppoints.toml; \
		printf '\n[[bench]]\nname = "oppoints"\ndeck = "benches/opamp/oppoints.sp"\npost = "tclsh benches/opamp/oppoints.tcl"\n' \
			>> build/compare/opamp_oppoints.toml; \
		signoff sim build/compare/opamp_oppoints.toml oppoints --schematic --corner $(CORNER) --at temp=27 \
			--out build/oppoints; \
		cat build/oppoints/spec/oppoints/*/oppoints.md

# Run the op-amp at the crossings of the specification's ranges, outside CI
#
# This runs tens of minutes of signoff sim and writes runs/crossings.md, so
# it is kept out of make test.
.PHONY: crossings crossings-report
crossings:
	@$(TCLSH) tools/crossings.tcl run

# Write runs/crossings.md again from the figures of the last run
crossings-report:
	@$(TCLSH) tools/crossings.tcl report

# Run the op-amp's benches on its extracted netlist and draw the datasheet's plots
#
# This runs ngspice for about 10 minutes, so make test and CI leave it out.
# It reads build/signoff/opamp/netlists/opamp.spice, which
# `signoff run signoff/opamp.toml --only pex` writes after make.
.PHONY: datasheet datasheet-draw
datasheet:
	@$(TCLSH) blocks/opamp/datasheet.tcl all build/datasheet doc

# Draw the plots again from the runs of the last make datasheet, and copy them into doc/
datasheet-draw:
	@$(TCLSH) blocks/opamp/datasheet.tcl draw build/datasheet && \
		$(TCLSH) blocks/opamp/datasheet.tcl publish build/datasheet doc

# Size the multiplexer's T-switch and write blocks/mux/sizes.tcl
.PHONY: mux-sizes mux-schematic
mux-sizes:
	@$(TCLSH) blocks/mux/sizing.tcl

# Write the T-switch schematic of record from its sizes
mux-schematic:
	@$(TCLSH) blocks/mux/tswitch.tcl
