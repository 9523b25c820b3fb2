# Wien-bridge FLL temperature sensor on IHP SG13G2

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= loop
CORNER ?= typ
DRAWN := chopper ota vcm_buffer bias

.PHONY: setup test pytest layout netlists signoff sim loop clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup pytest layout netlists signoff

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

# Magic's netlist of each drawn block, with its parallel fingers merged, for the loop configuration
netlists: layout
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# signoff exits non-zero on FAIL or ERROR; its last line is the verdict
signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

sim: netlists
	signoff sim signoff/wien_fll.toml $(BENCH) --corner $(CORNER)

loop: setup netlists
	signoff sim signoff/wien_fll.toml loop --corner typ

clean:
	rm -rf build
