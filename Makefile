# ZORA build and sign-off

# Cells from the cell list of the sign-off configuration
CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' signoff/zora.toml | tr -d '",')
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
STAGE := sh scripts/stage.sh
RECORD := sh scripts/record.sh
VIEW_SOURCES := magic/views.tcl tcl/spec.tcl tcl/gds.tcl signoff/zora.limits.toml

TAP := $(shell sed -n 's/^tap = "\(.*\)"/\1/p' signoff/zora.toml)
SPACERS := $(basename $(notdir $(shell grep -l '^string LEFclass CORE SPACER' cells/*/*.mag)))
PYTHON := build/venv/bin/python
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

CHAR_SOURCES := char/char.tcl char/arcs.tcl tcl/ngspice.tcl tcl/models.tcl tcl/spec.tcl signoff/zora.limits.toml

GDS := $(CELLS:%=build/gds/%.gds)
SITE_LEF := build/lef/zr_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CHARACTERISED := $(CELLS:%=build/char/%/done)
LIB_STAMP := build/lib/done
VERILOG_STAMP := build/verilog/done

.PHONY: all tools views extract char lib lib-run balance balance-run study study-plot study-decks aperture aperture-run verilog block block-run signoff signoff-run audit audit-run verdict check test draw commit-views sizing compare clean

# A failed cell does not stop the others: each stage records its result against every cell and the
# later stages take the cells that are ready, so every cell gets a verdict line at the end
CHAIN = status=0; \
	$(STAGE) views $(MAKE) --no-print-directory -k views || status=1; \
	$(STAGE) audit $(MAKE) --no-print-directory audit-run || status=1; \
	$(STAGE) extract $(MAKE) --no-print-directory -k extract || status=1; \
	$(STAGE) char $(MAKE) --no-print-directory -k char || status=1; \
	$(STAGE) lib $(MAKE) --no-print-directory lib-run || status=1; \
	$(STAGE) balance $(MAKE) --no-print-directory balance-run || status=1; \
	$(STAGE) block $(MAKE) --no-print-directory block-run || status=1; \
	$(STAGE) signoff $(MAKE) --no-print-directory signoff-run || status=1; \
	$(STAGE) study $(MAKE) --no-print-directory study-plot || status=1; \
	$(STAGE) aperture $(MAKE) --no-print-directory aperture-run || status=1; \
	$(STAGE) verdict tclsh audit/verdict.tcl || status=1

all: tools
	@$(CHAIN); exit $$status

test: tools
	@$(CHAIN); $(STAGE) tests $(MAKE) --no-print-directory check || status=1; exit $$status

# Install the Debian packages on first use
tools:
	@sh scripts/install.sh

# Layout views of every cell
views: $(GDS) $(SITE_LEF)

# A cell's layout sits in a folder of its own name
.SECONDEXPANSION:
# Each stage first drops what the later stages made of the cell, so a failure leaves nothing stale
build/gds/%.gds: cells/$$*/$$*.mag $(VIEW_SOURCES)
	@rm -f build/extracted/$*.spice build/char/$*/done build/stage/$*.extract build/stage/$*.char
	$(RECORD) $* views build/log/views_$*.log env CELL=$* $(MAGIC) magic/views.tcl

$(SITE_LEF): tcl/site_lef.tcl tcl/spec.tcl signoff/zora.limits.toml
	tclsh tcl/site_lef.tcl $@

# Netlists that signoff re-simulates, and that char/ characterises
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice
	@rm -f $@ build/char/$*/done build/stage/$*.char
	$(RECORD) $* extract build/log/extract_$*.log signoff extract signoff/zora.toml $*

# Characterise the cells whose inputs changed, every cell and corner in one pool of decks; a cell
# without an extracted netlist is left to the record of its extraction
char:
	@cells=""; \
	for cell in $(CELLS); do \
		test -f build/extracted/$$cell.spice || continue; \
		if test -f build/char/$$cell/done && test -z "$$(find build/extracted/$$cell.spice build/gds/$$cell.gds \
			cells/$$cell/$$cell.char $(CHAR_SOURCES) -newer build/char/$$cell/done)"; then continue; fi; \
		cells="$$cells $$cell"; \
	done; \
	if test -z "$$cells"; then echo "char: every cell is up to date"; exit 0; fi; \
	mkdir -p build/log; \
	tclsh char/char.tcl -record $$cells >build/log/char.log 2>&1; status=$$?; \
	grep -E '^char: (.* pass [0-9]|.* done in|.* failed|cost|pool)' build/log/char.log; exit $$status

# One cell alone
build/char/%/done: build/extracted/%.spice build/gds/%.gds cells/$$*/$$*.char $(CHAR_SOURCES)
	tclsh char/char.tcl -record $*

# Liberty a corner, then the Verilog models from the typical one
lib: $(LIB_STAMP)

$(LIB_STAMP): $(CHARACTERISED) char/liberty.tcl signoff/zora.toml
	tclsh char/liberty.tcl
	@touch $@

# Liberty and models of the cells that were characterised, whichever failed
lib-run:
	@status=0; tclsh char/liberty.tcl || status=1; tclsh char/verilog.tcl || status=1; exit $$status

verilog: $(VERILOG_STAMP)

$(VERILOG_STAMP): $(LIB_STAMP) char/verilog.tcl tcl/liberty.tcl
	tclsh char/verilog.tcl
	@touch $@

# Rise and fall of each Liberty against an own ramp-and-capacitor run
balance: lib $(EXTRACTED)
	@$(MAKE) --no-print-directory balance-run

balance-run:
	tclsh audit/balance.tcl -out build/balance/report.txt

# Routed block of every row cell, through the OpenROAD flow scripts
BLOCK_FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk ZORA_ROOT=$(CURDIR) \
	WORK_HOME=$(CURDIR)/build/block/flow NUM_CORES=$(shell nproc)

BLOCK_RESULTS := build/block/flow/results/zora/zora_block/base

block: views lib
	@$(MAKE) --no-print-directory block-run

block-run:
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set"; exit 1; }
	tclsh block/platform.tcl build/platform
	tclsh block/netlist.tcl build/block
	$(BLOCK_FLOW) finish
	@tclsh block/report.tcl build/block/flow build/platform >build/block/report.md; \
		status=$$?; cat build/block/report.md; \
		ZORA_ODB=$(BLOCK_RESULTS)/6_final.odb ZORA_PIN_ACCESS_OUT=build/block/pin_access.txt \
		openroad -exit -no_splash block/pin_access.tcl || status=1; \
		exit $$status

# Whole sign-off; SIGNOFF OPEN exits 0 while every failure is pending
signoff: views verilog
	@$(MAKE) --no-print-directory signoff-run

signoff-run:
	signoff run signoff/zora.toml

# Transient study benches through signoff sim, a few at a time, then the plots
STUDY_BENCHES := set_chain set_noise $(foreach node,1 2 3 4,$(foreach state,0 1,set_strike_n$(node)_$(state)))
STUDY_JOBS = $$(( $$(nproc) > 3 ? $$(nproc) / 2 : 1 ))

study: $(EXTRACTED)
	@status=0; \
	printf '%s\n' $(STUDY_BENCHES) | xargs -P $(STUDY_JOBS) -I BENCH signoff sim signoff/zora.toml BENCH || status=1; \
	tclsh study/plot.tcl -out build/study $(STUDY_BENCHES:%=build/signoff/zora.sim.%/spec/values.csv) || status=1; \
	exit $$status

# Plots from the benches that signoff run has just run, and the time its spec check took
study-plot:
	@echo 'package require json; set channel [open build/signoff/zora/report.json]; \
		puts "study: the spec check of signoff run took [dict get [json::json2dict [read $$channel]] checks spec seconds] s"' | tclsh
	tclsh study/plot.tcl -out build/study build/signoff/zora/spec/values.csv

# Aperture window of the kit flip-flops, measured in full: rewrites doc/aperture.md with its stamp and results
aperture: signoff
	tclsh study/aperture.tcl -measure -values build/signoff/zora/spec/values.csv

# The chain's check of the committed aperture report: its stamp, one flip-flop again, EQ 2 over fresh widths
aperture-run:
	tclsh study/aperture.tcl -values build/signoff/zora/spec/values.csv

# Rewrite the committed strike and noise decks and their rows
study-decks:
	tclsh study/decks.tcl study signoff/study.toml

# Row audit and pin check of each cell, their cross-checks and the agreement of each pair; every part runs.
# The tiles always hold the tap and the fillers, so they come along with any cell named.
TILED := $(sort $(CELLS) $(TAP) $(SPACERS))
TILED_BUILT = $(foreach cell,$(TILED),$(if $(wildcard build/gds/$(cell).gds),$(cell)))
LEF_BUILT = $(foreach cell,$(CELLS),$(if $(wildcard build/lef/$(cell).lef),$(cell)))

audit: $(TILED:%=build/gds/%.gds)
	@$(MAKE) --no-print-directory audit-run

audit-run:
	@mkdir -p build/audit
	@status=0; \
	tclsh audit/row.tcl $(CELLS) || status=1; \
	distance=$$(tclsh audit/row.tcl -tap-distance) || status=1; \
	$(PYTHON) xcheck/row.py --gds build/gds --lef build/lef --spec signoff/zora.limits.toml \
		--tap-distance "$$distance" --out build/audit/xcheck.txt $(TILED_BUILT) || status=1; \
	tclsh audit/agree.tcl build/audit build/audit/xcheck.txt $(CELLS) || status=1; \
	tclsh audit/pins.tcl -tlef $(TECH_LEF) $(CELLS) || status=1; \
	$(PYTHON) xcheck/pins.py --lef build/lef --tlef $(TECH_LEF) --spec signoff/zora.limits.toml \
		--out build/audit/xcheck_pins.txt $(LEF_BUILT) || status=1; \
	tclsh audit/agree.tcl -pins build/audit build/audit/xcheck_pins.txt $(CELLS) || status=1; \
	exit $$status

# One verdict line a cell and one for the library, from every result above
verdict:
	@tclsh audit/verdict.tcl

# Own tests, Tcl and then the Python cross-checks
check:
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(PYTHON) -m pytest -v -p no:cacheprovider tests/xcheck || status=1; \
	exit $$status

# Redraw the committed layouts from their drawing scripts
draw:
	@mkdir -p build/log
	@for cell in $(CELLS); do \
		echo "draw: $$cell"; \
		$(MAGIC) magic/draw/$$cell.tcl </dev/null >build/log/draw_$$cell.log 2>&1 || exit 1; \
	done

# Copy the rebuilt views over the committed ones
commit-views: views verilog
	mkdir -p lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/; done

# P/N sizing sweeps of zr_inv_4 and the two buffers
sizing:
	tclsh sizing/sweep.tcl
	tclsh sizing/buffer.tcl -cell zr_buf_8 -out build/sizing/zr_buf_8.md
	tclsh sizing/buffer.tcl -cell zr_clkbuf_16 -out build/sizing/zr_clkbuf_16.md

# Each zr cell beside its kit twin
compare: views extract
	tclsh compare/compare.tcl

clean:
	rm -rf build
