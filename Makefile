# Wien-bridge FLL temperature sensor on IHP SG13G2

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= loop
CORNER ?= typ

.PHONY: setup test pytest layout signoff sim loop crossed crossed-runs clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

# signoff exits non-zero on FAIL or ERROR; its last line is the verdict
signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

sim:
	signoff sim signoff/wien_fll.toml $(BENCH) --corner $(CORNER)

loop: setup
	signoff sim signoff/wien_fll.toml loop --corner typ

# Crossed corners, outside CI: every bench once at every crossing, at most
# two runs at a time, then the table in doc/. The loop runs go first because
# they take the longest. A run that fails still leaves its log, so the table
# shows it.
CROSSED_CONFIG := signoff/crossed/crossed_corners.toml
CROSSED_BENCHES := loop ota_ac vco startup zterm chopper_ron vcm_out
CROSSED_CORNERS := ff_low ss_high ss_wcs ff_bcs
CROSSED_LOGS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench)/$(corner).log))

crossed:
	rm -rf build/crossed
	mkdir -p build/crossed
	git describe --always --dirty > build/crossed/commit
	$(MAKE) -j2 crossed-runs
	$(PYTHON) tools/crossed_table.py build/crossed doc/crossed_corners.md

crossed-runs: $(CROSSED_LOGS)

build/crossed/%.log:
	mkdir -p $(@D)
	signoff sim $(CROSSED_CONFIG) $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) --out build/crossed/$* -j 1 \
	  > $@.part 2>&1; echo "signoff sim exit $$?" >> $@.part
	mv $@.part $@

clean:
	rm -rf build
