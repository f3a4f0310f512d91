# ============================================================================
#  Makefile              ikat-qtank build, benches and sign-off
# ============================================================================

PYTHON    ?= python3
SIGNOFF   ?= signoff
JOBS      ?= 8
CORNER    ?= tt
CONFIG    := signoff/ikat_qtank.toml
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN     := qtank_core qtank_gm qtank_buffer
CORE_GDS  := build/layout/qtank_core.gds
CORE_PEX  := build/layout/qtank_core.merged.spice
GM_GDS    := build/layout/qtank_gm.gds
GM_PEX    := build/layout/qtank_gm.merged.spice
BUFFER_GDS := build/layout/qtank_buffer.gds
BUFFER_PEX := build/layout/qtank_buffer.merged.spice
PEX       := $(CORE_PEX) $(GM_PEX) $(BUFFER_PEX)

CELLS     := qtank_gm qtank_core qtank_dac qtank_buffer qtank_peak qtank_strongarm qtank_bias
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
BACKOFF   := $(shell sed -n 's/.*parameter int BACKOFF *= *\([0-9]*\).*/\1/p' rtl/qtank_seq.sv)
COSIM     := build/cosim/qtank_seq.vvp build/cosim/qtank_seq_cosim.so
OSDI      := build/osdi/qtank.osdi

.PHONY: all netlists cosim typ corners crossings coilmargin sequence tmsearch blocks model layout plots test unit sequencer flow signoff pending clean

all: netlists cosim $(OSDI)

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

# The undo setting lets several xschem runs start together without failing.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

cosim: $(COSIM)

build/cosim/qtank_seq.vvp: rtl/qtank_seq.sv verif/build_cosim.sh
	bash verif/build_cosim.sh $(BACKOFF) $@

build/cosim/qtank_seq_cosim.so: rtl/qtank_seq.sv verif/qtank_seq_cosim.sv verif/build_cosim_verilator.sh
	bash verif/build_cosim_verilator.sh $(BACKOFF) $@

$(OSDI): model/qtank.va
	@mkdir -p build/osdi
	openvaf model/qtank.va -o $@

# ---------------------------------------------------------------- benches
# The whole resonator at tt without mismatch samples, each bench's log in
# build/typ, and the rows it judged at the end
TYP := build/typ

typ: netlists cosim $(PEX)
	@mkdir -p $(TYP)
	@status=0; for bench in response system; do \
	    echo "signoff sim $(CONFIG) $$bench --corner tt --samples 0, log in $(TYP)/$$bench.log"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out $(TYP)/$$bench > $(TYP)/$$bench.log 2>&1 || status=1; \
	done; \
	for bench in response system; do echo; cat $(TYP)/$$bench/spec/table.md || status=1; done; exit $$status

# A missed row makes signoff sim exit 1, so the loops run every bench first.
corners: netlists cosim $(OSDI) $(PEX)
	status=0; for bench in system response noise compression supply current stability core drift supplydrift coildrift irefdrift startup model modelcheck; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench || status=1; done; exit $$status

# Crossing corners, outside CI; benches/crossings.toml adds them to the locked
# ones. The hot corners run again with 10 % more coil loss.
CROSSINGS := ff_hot_low,ff_passives_high,ss_passives_low
LOSSY     := ss_lossy,ss_passives_low_lossy,ff_hot_low_lossy

crossings: netlists cosim $(PEX)
	status=0; for bench in response core noise current stability compression startup system; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings/$$bench || status=1; done; \
	for bench in response core system; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(LOSSY) --samples 0 -j 3 --out build/crossings/lossy_$$bench || status=1; done; \
	$(SIGNOFF) sim benches/crossings.toml supply --corner $(CROSSINGS) -j 8 --out build/crossings/supply || status=1; exit $$status

# Coil loss that the onset window tolerates at the hot corners, and the drift
# bench with a coil whose loss follows its top metal, each select with the
# coil that suits it and two wrong selects, outside CI.
MARGIN_CORNERS := ss,ss_passives_low,ff_hot_low
METAL_CORNERS  := tt_metal_coil,ss_metal_coil,ff_metal_coil,tt_metal_coil_up,tt_metal_coil_down
SELECT_CORNERS := tt_half_metal_coil,tt_steep_coil,tt_flat_coil_metal_select,tt_metal_coil_flat_select

coilmargin: netlists $(PEX)
	status=0; \
	$(SIGNOFF) sim benches/crossings.toml coilmargin --corner $(MARGIN_CORNERS) --samples 0 -j 2 --out build/coilmargin/margin || status=1; \
	$(SIGNOFF) sim benches/crossings.toml drift --corner $(METAL_CORNERS) --samples 0 -j 5 --out build/coilmargin/drift || status=1; \
	$(SIGNOFF) sim benches/crossings.toml drift --corner $(SELECT_CORNERS) --samples 0 -j 4 --out build/coilmargin/select || status=1; exit $$status

# A code searched at one end of the temperature range, operated at the other,
# outside CI; both chains run side by side.
sequence: netlists cosim $(PEX)
	bash benches/sequence.sh ss ss_cold & hot=$$!; bash benches/sequence.sh ss_cold ss & cold=$$!; \
	    wait $$hot; first=$$?; wait $$cold; second=$$?; test $$first -eq 0 -a $$second -eq 0

tmsearch: netlists cosim $(PEX)
	$(SIGNOFF) sim $(CONFIG) system --corner $(CORNER)

# The block testbenches run from their own folder, where their .spiceinit is.
blocks: netlists
	bash benches/blocks/run_blocks.sh

# Every tuning and DAC code through the model at each corner, with spot
# checks on the transistors, outside CI.
model: netlists $(OSDI) $(PEX)
	$(SIGNOFF) sim benches/model.toml modelsweep --samples 0 -j 4 --out build/model

# ---------------------------------------------------------------- layout
# Each drawn block comes from its Magic script as GDS and LEF, with Magic's
# log in build/layout and its tail on the terminal when the script fails.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@echo "magic layout/$*.tcl > build/layout/$*.magic.log"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.magic.log 2>&1 || \
	    { tail -20 build/layout/$*.magic.log >&2; exit 1; }
	@test -s $@ -a -s build/lef/$*.lef || \
	    { tail -20 build/layout/$*.magic.log >&2; echo "Magic wrote no $@ or LEF" >&2; exit 1; }

# Every bench simulates signoff's extraction of the drawn blocks with their
# parallel fingers merged into one device each, which leaves the figures
# unchanged to five digits and the transients near the schematic's speed,
# and, for the core and the buffer, with the followers' p-well junction that
# Magic leaves out, taken at the followers' reverse bias at tt. Each block's
# configuration names its merged netlist, so the extraction clears that name
# to get Magic's own.
$(CORE_PEX): $(CORE_GDS) build/xschem/qtank_core.spice layout/merge_fingers.py layout/well_junction.py
	$(SIGNOFF) extract signoff/qtank_core.toml qtank_core -D core_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/qtank_core.spice build/layout/qtank_core.fingers.spice
	$(PYTHON) layout/well_junction.py $(CORE_GDS) build/layout/qtank_core.fingers.spice $@

$(GM_PEX): $(GM_GDS) build/xschem/qtank_gm.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/qtank_gm.toml qtank_gm -D gm_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/qtank_gm.spice $@

BUFFER_BIAS := 0.76

$(BUFFER_PEX): $(BUFFER_GDS) build/xschem/qtank_buffer.spice layout/merge_fingers.py layout/well_junction.py
	$(SIGNOFF) extract signoff/qtank_buffer.toml qtank_buffer -D buffer_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/qtank_buffer.spice build/layout/qtank_buffer.fingers.spice
	$(PYTHON) layout/well_junction.py $(BUFFER_GDS) build/layout/qtank_buffer.fingers.spice $@ --bias $(BUFFER_BIAS)

# signoff checks the drawn blocks, KLayout renders the datasheet picture
layout: $(PEX)
	for block in $(DRAWN); do $(SIGNOFF) run signoff/$$block.toml --only drc,lvs,lef -j 2 || exit 1; done
	$(PYTHON_EXE) layout/plot_layout.py doc/layout.png $(CORE_GDS) $(GM_GDS) $(BUFFER_GDS)

# The datasheet plots are generated files, committed with this rule. Every
# signoff sim empties its --out folder first, so the response run goes first
# and the others get subfolders of their own. signoff sim exits non-zero on
# the missed compression row, so that status is ignored, and plots.py fails
# instead if a corner left no curve.
plots: netlists $(PEX) model
	$(SIGNOFF) sim $(CONFIG) response --out build/plots
	$(SIGNOFF) sim $(CONFIG) core --out build/plots/core
	mkdir -p build/plots/spec && cp -r build/plots/core/spec/core build/plots/spec/
	-$(SIGNOFF) sim $(CONFIG) compression --samples 0 --out build/plots/compression
	$(PYTHON) doc/plots.py --response build/plots --conductance build/plots \
	    --compression build/plots/compression --tuning build/model

# ---------------------------------------------------------------- tests
unit:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests/python

sequencer:
	bash verif/run_sequencer.sh

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_JOBS := 2

# The drawn blocks' short configurations run beside the whole resonator's, on
# cores that the latter leaves idle near its end; each log is printed whole.
signoff: netlists cosim $(OSDI) $(PEX)
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	    jobs=$(JOBS); case $$config in *ikat_qtank.toml) ;; *) jobs=$(BLOCK_JOBS);; esac; \
	    $(SIGNOFF) run $$config -j $$jobs > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

test: unit sequencer signoff pending

clean:
	rm -rf build
