# ----------------------------------------------------------------------------
# Makefile  Builds the su130 library and runs its sign-off
# ----------------------------------------------------------------------------

PYTHON_BASE ?= python3.11
VENV        ?= .venv
PYTHON      := $(VENV)/bin/python
INSTALLED   := $(VENV)/installed

# The copy's own sources come first, so that a fault planted in a copy of
# the project is built from the copy and not from the editable install.
RUN         := PYTHONPATH=$(CURDIR)/src $(PYTHON)
SIGNOFF     ?= signoff
FLOW_HOME   ?= /opt/orfs/flow

CELLS       := su_inv_1 su_dlxtp_1 su_dlxtn_1 su_dlrtp_1 su_dlclkp_1 su_dlclkp_2 su_sdlclkp_1 \
               su_inv_2 su_conb_1 su_nand2_1 su_nor2_1 su_mux2_1 su_clkbuf_4
CORNERS     := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
SOURCES     := $(filter-out src/su130/stream.py,$(wildcard src/su130/*.py src/su130/cells/*.py))
CHARACTER   := $(filter-out %/verilog.py %/liberty_read.py,$(wildcard src/su130/char/*.py))
GDS         := $(CELLS:%=build/gds/%.gds)
LEF         := $(CELLS:%=build/lef/%.lef)
EXTRACTED   := $(CELLS:%=build/extracted/%.spice)
LIB         := $(CORNERS:%=build/lib/su130__%.lib)
TYPICAL     := build/lib/su130__tt_025C_1v80.lib
VERILOG     := $(CELLS:%=build/verilog/%.v)

DIE         := build/die/su_testdie
STRUCTURE   := $(addprefix src/su130/structures/,die.py ring.py chain.py array.py scan_flop.py \
                 netlist.py array8x8.toml) cells/composite/scan_flop.spice src/su130/directions.py
RINGS       := build/rings/.done
CHAINS      := build/chains/.done

# OpenROAD places and routes the die on a fixed thread count, because its
# results can change with the count and the ring descriptions are committed.
DIE_THREADS := 2

KIT_EXTRACTED := build/extracted/hd/.done

.PHONY: all gds lef extract char liberty verilog views primitives die rings chains check signoff \
        test pending clean kit-comparison kit-check wire-check ring-study bench-pages bench-check \
        route-check die-timing

all: gds lef die rings chains primitives char verilog

# ----------------------------------------------------------------------------
# environment
# ----------------------------------------------------------------------------

$(INSTALLED): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -e .
	touch $@

# ----------------------------------------------------------------------------
# cells and views
# ----------------------------------------------------------------------------

gds: $(GDS)

$(GDS) &: $(SOURCES) $(wildcard cells/*.spice) $(INSTALLED)
	$(RUN) -m su130.build build/gds $(CELLS)

lef: $(LEF)

$(LEF) &: $(GDS) src/su130/lef.py
	$(RUN) -m su130.lef build/gds build/lef

# Refresh the committed views after a layout or characterisation change.
views: lef char verilog rings chains
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp build/rings/*.toml rings/
	cp build/chains/*.toml chains/

# ----------------------------------------------------------------------------
# characterisation
# ----------------------------------------------------------------------------

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(wildcard cells/*.spice) signoff/su130.toml
	$(SIGNOFF) extract signoff/su130.toml $(CELLS)

char: $(LIB)

# One ngspice process for each cell and corner, on the cores that nproc gives.
$(LIB) &: $(EXTRACTED) $(LEF) $(CHARACTER) signoff/su130.limits.toml $(INSTALLED)
	$(RUN) -m su130.char build/lib $(CELLS)

verilog: $(VERILOG)

$(VERILOG) &: $(TYPICAL) src/su130/char/verilog.py src/su130/char/liberty_read.py
	$(RUN) -m su130.char.verilog $(TYPICAL) build/verilog

# Writes the Liberty and Verilog again from the last characterisation,
# without simulating.
liberty:
	$(RUN) -m su130.char build/lib $(CELLS) --liberty-only
	$(RUN) -m su130.char.verilog $(TYPICAL) build/verilog

# ----------------------------------------------------------------------------
# kit comparison
# ----------------------------------------------------------------------------

$(KIT_EXTRACTED): signoff/kit_hd.toml
	$(SIGNOFF) extract signoff/kit_hd.toml --out build/signoff/kit_hd --to build/extracted/hd
	touch $@

KIT_INPUTS  := $(EXTRACTED) $(KIT_EXTRACTED) $(LEF) $(wildcard src/su130/studies/*.py) $(INSTALLED)
KIT_PAGE    := build/kit_comparison/kit_comparison.rst

# Writes the committed page, after a change to a cell or a bench.
kit-comparison: $(KIT_INPUTS)
	$(RUN) -m su130.studies.kit_comparison doc/kit_comparison.rst $(CELLS) --lef build/lef

# Writes the page again under build/ and holds the committed one to it.
kit-check: $(KIT_INPUTS)
	$(RUN) -m su130.studies.kit_comparison $(KIT_PAGE) $(CELLS) --lef build/lef \
	    --command 'make kit-check'
	$(RUN) -m su130.studies.kit_page doc/kit_comparison.rst $(KIT_PAGE)

primitives: build/primitives/prim_inverter.gds

build/primitives/prim_inverter.gds: src/su130/primitives.py $(INSTALLED)
	$(RUN) -m su130.primitives build/primitives

# ----------------------------------------------------------------------------
# test die
# ----------------------------------------------------------------------------

die: $(DIE).gds

$(DIE).v: $(STRUCTURE) $(INSTALLED)
	$(RUN) -m su130.structures.die $@

# OpenROAD's log is long, so it goes to a file and only its tail is shown.
# The tap and fill cells come from the row template table, which reads them
# from the platform configuration.
$(DIE).odb $(DIE).def $(DIE).spef $(DIE)_routed.v &: $(DIE).v $(LEF) flow/route.tcl \
                                                     flow/su_testdie.mk
	$(MAKE) --no-print-directory -f flow/su_testdie.mk -f Makefile route-su_testdie

DIE_DIR ?= build/die

route-%:
	FLOW_HOME=$(FLOW_HOME) DESIGN=$* NETLIST=$(DIE_DIR)/$*.v CELL_LEFS="$(LEF)" \
	TAP_CELL_NAME="$$($(RUN) -m su130.template tap_cell)" \
	FILL_CELLS="$$($(RUN) -m su130.template fill_cells)" \
	OUT_DIR=$(DIE_DIR) openroad -exit -no_init -no_splash -threads $(DIE_THREADS) \
	    flow/route.tcl > $(DIE_DIR)/$*.route.log 2>&1 \
	    || { tail -20 $(DIE_DIR)/$*.route.log; exit 1; }
	@tail -1 $(DIE_DIR)/$*.route.log

$(DIE).gds: $(DIE).def $(GDS) src/su130/stream.py
	$(RUN) -m su130.stream $(DIE).def su_testdie $@ $(LEF) -- $(GDS)

# One routed net's extracted capacitance against its length on each layer.
wire-check: $(DIE).def $(DIE).spef $(INSTALLED)
	$(RUN) -m su130.structures.wires $(DIE).def $(DIE).spef

# Each test mode of the routed die in OpenSTA at every corner, the stand-in
# for sign-off's bench die_timing. It reads what the last route and
# characterisation left, and names no prerequisite, so that a fault's copy
# times its own patched database.
die-timing: $(INSTALLED)
	$(RUN) -m su130.structures.timing --all

# ----------------------------------------------------------------------------
# ring oscillators
# ----------------------------------------------------------------------------

# Each ring's description, its loop stages with the routed wire capacitance
# of the die. Sign-off's ring benches read the committed ones under rings/.
rings: $(RINGS)

$(RINGS): $(DIE).spef $(STRUCTURE) src/su130/structures/spef.py $(INSTALLED)
	$(RUN) -m su130.structures.ring build/rings $(DIE).spef
	touch $@

# A second route of the same netlist in its own folder, whose ring and chain
# descriptions must equal those of the first, because they are committed.
REPEAT := build/die_repeat

route-check: $(RINGS) $(CHAINS)
	rm -rf $(REPEAT)
	mkdir -p $(REPEAT)
	cp $(DIE).v $(REPEAT)/su_testdie.v
	$(MAKE) --no-print-directory -f flow/su_testdie.mk -f Makefile route-su_testdie \
	    DIE_DIR=$(REPEAT)
	$(RUN) -m su130.structures.ring $(REPEAT)/rings $(REPEAT)/su_testdie.spef
	$(RUN) -m su130.structures.chain $(REPEAT)/chains $(REPEAT)/su_testdie.spef
	diff -r -x .done build/rings $(REPEAT)/rings
	diff -r -x .done build/chains $(REPEAT)/chains
	@echo "a second route wrote the same ring and chain descriptions"

# chain64's description, its stages and phase lines with the routed wire
# capacitance of the die. Sign-off's chain benches read the committed one.
chains: $(CHAINS)

$(CHAINS): $(DIE).spef $(STRUCTURE) src/su130/structures/spef.py $(INSTALLED)
	$(RUN) -m su130.structures.chain build/chains $(DIE).spef
	touch $@

# The study and the pages read the ring bench output of the last sign-off
# run, so they follow make signoff.
BENCHES := build/signoff/su130/spec

# Each ring's period beside the sum of its Liberty arcs round the loop, at
# tt and ss, timed by OpenSTA on the ring's own netlist.
ring-study: $(INSTALLED)
	$(RUN) -m su130.studies.ring_vs_liberty --liberty build/lib --benches $(BENCHES)

# Writes the bench pages of the die and its structures, to be committed after
# a change to a structure or to the die's timing.
bench-pages: $(INSTALLED)
	$(RUN) -m su130.structures.bench_page doc/bench --benches $(BENCHES)

# Holds the committed bench pages to the figures of the last sign-off run and
# of the last make die-timing.
bench-check: $(INSTALLED)
	$(RUN) -m su130.structures.bench_page doc/bench --check --benches $(BENCHES)

# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------

# The stages run one after another, each with its time printed, so that a CI
# log gives the time of every stage.
STAGES := gds lef die rings chains primitives char verilog kit-check wire-check route-check \
          die-timing test signoff ring-study bench-check

check:
	@for stage in $(STAGES); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done
	@$(MAKE) --no-print-directory pending

signoff: all
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/su130.toml

test: $(INSTALLED)
	$(RUN) -m pytest -q

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
