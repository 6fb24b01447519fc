# Kalvar build and checks

CONFIG   := signoff/kalvar.toml
BENCHES  := sparam p1db twotone wake trip power burst startup testmode
BLOCKS   := $(wildcard benches/blocks/*.sp)
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
REDUCED  := build/pex/det.spice build/pex/comp.spice
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   ?= python3
CORNER   ?= tt

.PHONY: all tt test check layout pex compression imd3-levels layout-plots blocks crossed plots pending seq clean

all: tt

# run the whole circuit at typical, bench by bench
tt: layout pex seq
	@for bench in $(BENCHES); do \
	    echo "== $$bench (tt)"; \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo "== results"
	@cat build/signoff/kalvar.sim.*/spec/table.md 2>/dev/null | grep -v '^| Row\|^|---' || true

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# draw the core blocks from their Magic scripts
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout
	@echo "== magic $<"
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; cat build/layout/$*.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

# extractions for the whole circuit: MOS fingers merged, and on the detector couplings under
# 0.5 fF grounded; det.toml judges its reduced netlist, comp.toml Magic's own
COUPLING_det  := 0.5
COUPLING_comp := 0
EXTRACT_det   := -D reduced=
pex: $(REDUCED)

build/pex/%.spice: build/layout/%.gds layout/reduce_extracted.py signoff/%.toml
	@mkdir -p build/pex
	signoff extract signoff/$*.toml $* $(EXTRACT_$*)
	$(PYTHON) layout/reduce_extracted.py build/extracted/$*.spice $@ $(COUPLING_$*)

# everything CI runs: the small block configurations run alongside the whole circuit
check: test layout pex seq model
	@mkdir -p build/check
	@small=""; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|$(CONFIG)) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config (log in build/check/$$name.log)"; \
	    ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	    small="$$small $$name"; \
	done; \
	echo "== signoff run $(CONFIG)"; \
	signoff run $(CONFIG); status=$$?; \
	wait; \
	for name in $$small; do \
	    echo "== signoff run signoff/$$name.toml"; \
	    cat build/check/$$name.log; \
	    test "$$(cat build/check/$$name.status)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# block benches at one corner (make blocks CORNER=slow_cold), each in its own folder
blocks:
	@test -f benches/blocks/corners/$(CORNER).inc || { echo "no corner file for $(CORNER)"; exit 1; }
	@for deck in $(BLOCKS); do \
	    name=$$(basename $$deck .sp); \
	    folder=build/blocks/$(CORNER)/$$name; \
	    mkdir -p $$folder; \
	    cp benches/blocks/.spiceinit $$folder/; \
	    cp benches/blocks/corners/$(CORNER).inc $$folder/corner.inc; \
	    echo "== $$name ($(CORNER))"; \
	    (cd $$folder && ngspice -b $(CURDIR)/$$deck > run.log 2>&1) || { echo "$$name failed"; exit 1; }; \
	    grep -E '^[a-z_0-9]+ *= *[-+0-9.e]+' $$folder/run.log || true; \
	done

# shortest whole-circuit benches at the crossed corners, outside CI
CROSSED_BENCHES := sparam ready power wake startup trip
CROSSED_CORNERS := fast_cold fast_hot_low slow_cold_bcs fast_hot_wcs
crossed: layout pex seq
	@mkdir -p build/crossed
	@for bench in $(CROSSED_BENCHES); do \
	    ( for corner in $(CROSSED_CORNERS); do \
	        echo "== $$bench ($$corner)"; \
	        signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0; \
	    done > build/crossed/$$bench.log 2>&1 ) & \
	done; \
	wait; \
	for bench in $(CROSSED_BENCHES); do cat build/crossed/$$bench.log; done

# compression with adaptive and frozen bias at tt, for the datasheet, outside CI
compression: layout pex seq
	signoff sim benches/datasheet.toml compression --corner tt --samples 0

# two-tone IMD3 at tt at two more tone levels, for the model's check and the datasheet, outside CI
TONE_LEVELS := -4,1
imd3-levels: layout pex seq
	signoff sim benches/datasheet.toml twotone_level --corner tt --at tone_dbm=$(TONE_LEVELS) --samples 0 -j 2

# datasheet plots from the tt runs, committed under doc/plots
plots:
	$(PYTHON) -m kalvar_meas.plots build/signoff doc/plots

# layout pictures of the drawn blocks, rendered by KLayout with the kit's layer colours
layout-plots: layout
	$(PYTHON) -m kalvar_meas.layout_plots build/layout doc/plots

# sequencer through the kit's OpenROAD flow, then its layout picture
SEQFLOW_GDS := build/seqflow/results/ihp-sg13g2/kalvar_seq/base/6_final.gds
SEQFLOW_PNG := doc/plots/seq_layout.png

.PHONY: seqflow
seqflow:
	$(PYTHON) flow/seqflow.py
	$(PYTHON) flow/layout_picture.py $(SEQFLOW_GDS) $(SEQFLOW_PNG)

pending:
	@cat signoff/pending

# sequencer library for d_cosim, built by Verilator through ngspice's vlnggen
SEQ_SOURCES := rtl/kalvar_seq.sv rtl/kalvar_seq_cosim.sv
SEQ_LIBRARY := build/seq/kalvar_seq_cosim.so
seq: $(SEQ_LIBRARY)

# vlnggen names its library after a .v source, so with .sv sources alone it writes .so,
# which is renamed here
$(SEQ_LIBRARY): $(SEQ_SOURCES)
	@mkdir -p build/seq/vlnggen
	@echo "== vlnggen $(SEQ_SOURCES)"
	cd build/seq/vlnggen && rm -rf _obj_dir .so && \
	    ngspice vlnggen -- --top-module kalvar_seq_cosim $(addprefix $(CURDIR)/,$(SEQ_SOURCES)) > vlnggen.log 2>&1 < /dev/null; \
	    test -s .so || { cat vlnggen.log; exit 1; }
	mv build/seq/vlnggen/.so $@

clean:
	rm -rf build

# envelope model for ngspice and the co-simulation
.PHONY: model sweeps
MODEL_SOURCE := model/kalvar_env.va
MODEL_OSDI   := build/model/kalvar_env.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_SOURCE)
	@mkdir -p build/model
	openvaf $< -o $@

# the model over tone level at every corner, and over gain step and loop lag at tt, outside CI
SWEEP_CORNERS := tt,slow_cold,slow_hot,fast_hot
SWEEP_RUNS    := build/signoff/kalvar.sim.model_corners
sweeps: model
	KALVAR_MODEL_JOBS=1 signoff sim benches/datasheet.toml model_corners --corner $(SWEEP_CORNERS) --samples 0 -j 2 --out $(SWEEP_RUNS)
	$(PYTHON) -m kalvar_meas.model.sweeps $(SWEEP_RUNS)/spec/model_corners doc/plots build/model
