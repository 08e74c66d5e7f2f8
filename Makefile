# Hubeam

SIGNOFF ?= signoff
PYTHON ?= python3
SEQUENCE_RUN = build/signoff/hubeam.sim.sequence/spec/sequence/typ

.PHONY: sim test unit signoff stimulus

# the whole circuit through its pulse sequence at the typical corner
sim:
	$(SIGNOFF) sim signoff/hubeam.toml sequence --corner typ --samples 0
	$(PYTHON) benches/figures.py sequence $(SEQUENCE_RUN)/sequence.txt --steps benches/sequence.steps
	$(PYTHON) benches/plot_sequence.py $(SEQUENCE_RUN)/sequence.txt doc/sequence.png

# everything CI runs
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# pin waveforms of the enable and sequence benches
stimulus:
	$(PYTHON) benches/stimulus.py
