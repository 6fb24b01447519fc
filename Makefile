# Kalvar build and checks

CONFIG   := signoff/kalvar.toml
BENCHES  := sparam p1db twotone wake trip power burst startup
BLOCKS   := $(wildcard benches/blocks/*.sp)
PYTHON   ?= python3

.PHONY: all tt test check blocks plots pending clean

all: tt

# run the whole circuit at typical, bench by bench
tt:
	@for bench in $(BENCHES); do \
	    echo "== $$bench (tt)"; \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo "== results"
	@cat build/signoff/kalvar.sim.*/spec/table.md 2>/dev/null | grep -v '^| Row\|^|---' || true

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# everything CI runs
check: test
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# block benches at typical, each in its own folder
blocks:
	@for deck in $(BLOCKS); do \
	    name=$$(basename $$deck .sp); \
	    mkdir -p build/blocks/$$name; \
	    cp benches/blocks/.spiceinit build/blocks/$$name/; \
	    echo "== $$name"; \
	    (cd build/blocks/$$name && ngspice -b $(CURDIR)/$$deck > run.log 2>&1) || { echo "$$name failed"; exit 1; }; \
	    grep -E '^[a-z_0-9]+ *= *[-+0-9.e]+' build/blocks/$$name/run.log || true; \
	done

# datasheet plots from the tt runs, committed under doc/plots
plots:
	$(PYTHON) -m kalvar_meas.plots build/signoff doc/plots

pending:
	@cat signoff/pending

clean:
	rm -rf build
