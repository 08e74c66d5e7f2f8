# Hubeam

SIGNOFF ?= signoff
PYTHON ?= python3
SEQUENCE_RUN = build/signoff/hubeam.sim.sequence/spec/sequence/typ
COSIM = build/cosim/sequence_ctrl.vvp

.PHONY: sim test unit signoff stimulus cosim layout layout_plot extract crossings python_packages

# the whole circuit through its pulse sequence at the typical corner
sim: cosim python_packages
	$(SIGNOFF) sim signoff/hubeam.toml sequence --corner typ --samples 0
	$(PYTHON) benches/figures.py sequence $(SEQUENCE_RUN)/sequence.txt --steps benches/sequence.steps
	$(PYTHON) benches/plot_sequence.py $(SEQUENCE_RUN)/sequence.txt doc/sequence.png

# Python packages that the plot scripts import, from PyPI where missing
python_packages:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { echo "installing matplotlib"; $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib; }

# everything CI runs
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: extract cosim
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI
crossings:
	$(PYTHON) benches/crossings.py --signoff $(SIGNOFF) benches/blocks/crossings.toml doc/crossings.md

# hubeam_ctrl for the sequence bench's d_cosim
# hubeam_ctrl has no delays of its own, so it takes the wrapper's time unit without a warning.
cosim: $(COSIM)

$(COSIM): benches/sequence_ctrl.sv rtl/hubeam_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s sequence_ctrl -o $@ benches/sequence_ctrl.sv rtl/hubeam_ctrl.sv

# pin waveforms of the enable and sequence benches
stimulus:
	$(PYTHON) benches/stimulus.py

# the drawn output core: build/gds/hb_core.gds, and its picture
layout:
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/hb_core.py build/gds/hb_core.gds

# hb_core's extraction with its parallel devices merged, which hubeam.toml simulates
extract: layout
	$(SIGNOFF) extract signoff/hb_core.toml hb_core
	$(PYTHON) layout/merge_parallel.py build/extracted/hb_core.spice build/extracted/hb_core_merged.spice

layout_plot: layout
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/plot_hb_core.py build/gds/hb_core.gds doc/hb_core_layout.png
