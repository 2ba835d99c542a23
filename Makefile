PYTHON ?= python3
CONFIG := signoff/talc.toml
BENCH ?= readout
CORNER ?= tt

.PHONY: setup readout check test signoff sim clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

readout: setup
	signoff sim $(CONFIG) readout --corner tt
	@cat build/signoff/talc.sim.readout/spec/readout/tt/transfer.txt

check: setup test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
