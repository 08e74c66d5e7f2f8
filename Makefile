# Hubeam

SIGNOFF ?= signoff
PYTHON ?= python3
SEQUENCE_RUN = build/signoff/hubeam.sim.sequence/spec/sequence/typ

.PHONY: sim test unit signoff stimulus layout layout_plot

# the whole circuit through its pulse sequence at the typical corner
sim:
	$(SIGNOFF) sim signoff/hubeam.toml sequence --corner typ --samples 0
	$(PYTHON) benches/figures.py sequence $(SEQUENCE_RUN)/sequence.txt --steps benches/sequence.steps
	$(PYTHON) benches/plot_sequence.py $(SEQUENCE_RUN)/sequence.txt doc/sequence.png

# everything CI runs
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# pin waveforms of the enable and sequence benches
stimulus:
	$(PYTHON) benches/stimulus.py

# the drawn output core: build/gds/hb_core.gds, and its picture
layout:
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/hb_core.py build/gds/hb_core.gds

layout_plot: layout
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/plot_hb_core.py build/gds/hb_core.gds doc/hb_core_layout.png
