# Wien-bridge FLL temperature sensor on IHP SG13G2

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= loop
CORNER ?= typ
DRAWN := chopper ota vcm_buffer bias

# mismatch samples of the supply bench at typ
SAMPLES ?= 10
JOBS ?= 3
MC_OUT ?= build/monte_carlo_supply
MC_DOC ?= doc/monte_carlo_supply.md
MC_SIM = signoff sim signoff/wien_fll.toml supply --corner typ --samples $(SAMPLES) -j $(JOBS) --out $(MC_OUT)

.PHONY: setup test pytest layout netlists signoff sim loop logic flow cosim crossed crossed-runs monte-carlo-supply supply-diagnostics supply-closed-loop supply-open-loop supply-diagnostics-doc lock-trim lock-trim-runs datasheet-records datasheet-record-runs datasheet-plots model-temperature model-draws clean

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

# Test logic: the Icarus benches, and the stock OpenROAD flow in build/flow
# (signoff runs both as the logic and flow benches)
logic:
	bash benches/logic.sh

flow:
	bash flow/run.sh

# The test counter in d_cosim (Icarus) against the transistor macro at typ,
# outside CI (signoff/long/cosim.toml, doc/cosim.md), on the schematic core,
# or with CORE=extracted on the drawn blocks from build/merged (make netlists).
# signoff sim exits non-zero when a count is more than one off ngspice's own
# frequency.
CORE ?= schematic
COSIM_OUT = build/cosim/$(CORE)

cosim:
	mkdir -p $(COSIM_OUT)
	git describe --always --dirty > $(COSIM_OUT).commit
	iverilog -g2012 -o build/cosim/cosim_top.vvp rtl/test_counter.sv benches/cosim_top.sv
	signoff sim signoff/long/cosim.toml cosim --corner typ $(if $(filter schematic,$(CORE)),--schematic) -j 1 \
	  --out $(COSIM_OUT)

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

# signoff sim exits non-zero while the row is unmet or any run failed, so go on
# to the table, which records every sample and fails when one did not settle
monte-carlo-supply:
	@test "$(SAMPLES)" -ge 2 2>/dev/null || { echo "SAMPLES must be 2 or more: signoff sim draws no single sample"; exit 1; }
	-$(MC_SIM)
	$(PYTHON) tools/monte_carlo_supply.py $(MC_OUT)/spec/supply --samples $(SAMPLES) \
	  --command "make monte-carlo-supply SAMPLES=$(SAMPLES)" --sim "$(MC_SIM)" --out $(MC_DOC)

# Supply diagnostics with ideal parts, outside CI: the open loop with an
# ideal clock in place of the VCO (schematic), and the supply bench itself
# with the timing section on an ideal rail (extracted core). Every run is a
# make job holding one ngspice run at a time, so DIAGNOSTICS_SLOTS bounds the
# ngspice runs alive at once. The closed-loop runs go first because they take
# the longest, and each keeps its exit in its log, so the document records a
# run that did not settle or stopped. supply-closed-loop and supply-open-loop
# run one part, supply-diagnostics-doc collects what is there.
# CLOSED_VARIANTS="as_built ideal_rail" adds the supply bench as built.
DIAGNOSTIC_CORNERS ?= typ slow fast
CLOSED_VARIANTS ?= ideal_rail
DIAGNOSTICS_SLOTS ?= 3
DIAGNOSTICS_OUT := build/diagnostics
OPEN_LOGS = $(foreach corner,$(DIAGNOSTIC_CORNERS),$(DIAGNOSTICS_OUT)/open/$(corner).log)
CLOSED_LOGS = $(foreach variant,$(CLOSED_VARIANTS),$(foreach corner,$(DIAGNOSTIC_CORNERS),$(DIAGNOSTICS_OUT)/closed/$(variant)/$(corner).log))
DIAGNOSTICS_COLLECT = $(PYTHON) tools/supply_diagnostics.py --collect $(DIAGNOSTICS_OUT) \
  --corners $(DIAGNOSTIC_CORNERS) --closed $(CLOSED_VARIANTS)

supply-diagnostics: netlists
	rm -rf $(DIAGNOSTICS_OUT)
	mkdir -p $(DIAGNOSTICS_OUT)/open $(DIAGNOSTICS_OUT)/closed
	git describe --always --dirty > $(DIAGNOSTICS_OUT)/open/commit
	cp $(DIAGNOSTICS_OUT)/open/commit $(DIAGNOSTICS_OUT)/closed/commit
	$(MAKE) -j$(DIAGNOSTICS_SLOTS) $(CLOSED_LOGS) $(OPEN_LOGS)
	$(DIAGNOSTICS_COLLECT) > doc/supply_diagnostics.md

supply-closed-loop: netlists
	rm -rf $(DIAGNOSTICS_OUT)/closed
	mkdir -p $(DIAGNOSTICS_OUT)/closed
	git describe --always --dirty > $(DIAGNOSTICS_OUT)/closed/commit
	$(MAKE) -j$(DIAGNOSTICS_SLOTS) $(CLOSED_LOGS)

supply-open-loop:
	rm -rf $(DIAGNOSTICS_OUT)/open
	mkdir -p $(DIAGNOSTICS_OUT)/open
	git describe --always --dirty > $(DIAGNOSTICS_OUT)/open/commit
	$(MAKE) -j$(DIAGNOSTICS_SLOTS) $(OPEN_LOGS)

supply-diagnostics-doc:
	$(DIAGNOSTICS_COLLECT) > doc/supply_diagnostics.md

# each run in its own folder, since a signoff sim empties its folder first
$(DIAGNOSTICS_OUT)/open/%.log:
	mkdir -p $(@D)
	DIAGNOSTICS_JOBS=1 signoff sim tools/diagnostics.toml supply_diagnostics --corner $* --schematic \
	  --out $(DIAGNOSTICS_OUT)/open/$* > $@.part 2>&1; echo "signoff sim exit $$?" >> $@.part
	mv $@.part $@

$(DIAGNOSTICS_OUT)/closed/%.log:
	mkdir -p $(@D)
	signoff sim tools/diagnostics.toml supply_$(patsubst %/,%,$(dir $*)) --corner $(notdir $*) -j 1 \
	  --out $(DIAGNOSTICS_OUT)/closed/$* > $@.part 2>&1; echo "signoff sim exit $$?" >> $@.part
	mv $@.part $@

# The lock and trim rows, outside CI (signoff/long/lock_trim.toml): the lock
# bench at three temperatures and the trim bench over three mismatch samples,
# at every corner, the two benches side by side, then the record in doc/.
# signoff sim exits non-zero while a row is unmet or a run failed, so the
# exit is kept in each log and the table, which records every run, fails
# when one gave no figure.
LONG_CONFIG := signoff/long/lock_trim.toml
LOCK_JOBS ?= 4
TRIM_JOBS ?= 5
LONG_OUT ?= build/lock_trim

lock-trim: netlists
	rm -rf $(LONG_OUT)
	$(MAKE) -j2 lock-trim-runs
	$(PYTHON) tools/lock_trim_table.py $(LONG_OUT) doc/lock_trim.md

lock-trim-runs: $(LONG_OUT)/lock.log $(LONG_OUT)/trim.log

$(LONG_OUT)/lock.log:
	mkdir -p $(@D)
	git describe --always --dirty > $(LONG_OUT)/lock.commit
	signoff sim $(LONG_CONFIG) lock --corner typ,slow,fast -j $(LOCK_JOBS) --out $(LONG_OUT)/lock \
	  > $@.part 2>&1; echo "signoff sim exit $$?" >> $@.part
	mv $@.part $@

$(LONG_OUT)/trim.log:
	mkdir -p $(@D)
	git describe --always --dirty > $(LONG_OUT)/trim.commit
	signoff sim $(LONG_CONFIG) trim --corner typ,slow,fast -j $(TRIM_JOBS) --out $(LONG_OUT)/trim \
	  > $@.part 2>&1; echo "signoff sim exit $$?" >> $@.part
	mv $@.part $@

# Datasheet curves, outside CI: the integrator loop gain (ota_ac, the loop
# configuration's bench) and the VCO tuning (signoff/records/datasheet.toml)
# at every corner, two runs at a time, then the records in doc/records. Each
# log keeps signoff's exit, and the record tool fails on a run that gave no
# curve.
RECORD_CONFIG := signoff/records/datasheet.toml
RECORD_CORNERS := typ slow fast
RECORDS_OUT ?= build/records
RECORD_LOGS := $(foreach corner,$(RECORD_CORNERS),$(RECORDS_OUT)/ota_ac_$(corner).log $(RECORDS_OUT)/vco_$(corner).log)

datasheet-records: netlists
	rm -rf $(RECORDS_OUT)
	mkdir -p $(RECORDS_OUT)
	git describe --always --dirty > $(RECORDS_OUT)/commit
	$(MAKE) -j2 datasheet-record-runs
	$(PYTHON) tools/datasheet_records.py $(RECORDS_OUT) doc/records --corners $(RECORD_CORNERS) \
	  --command "make datasheet-records"

datasheet-record-runs: $(RECORD_LOGS)

$(RECORDS_OUT)/ota_ac_%.log:
	signoff sim signoff/wien_fll.toml ota_ac --corner $* -j 1 --out $(RECORDS_OUT)/ota_ac_$* \
	  > $@.part 2>&1; echo "signoff sim exit $$?" >> $@.part
	mv $@.part $@

$(RECORDS_OUT)/vco_%.log:
	signoff sim $(RECORD_CONFIG) vco --corner $* -j 1 --out $(RECORDS_OUT)/vco_$* \
	  > $@.part 2>&1; echo "signoff sim exit $$?" >> $@.part
	mv $@.part $@

# plots of the records in doc/records, and of the model's record once it is there
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py doc/records doc

# The model's records, outside CI (signoff/records/model.toml): the lock and
# the trim residual at the 34 temperatures from -40 to 125 C and the three
# off-grid check temperatures at every corner, then the trim over draws of
# rsil sheet spread, OTA offset and divider skew at typ, with the offset's and
# skew's spreads from mismatch samples. signoff sim exits non-zero while rows
# of the included limits have no bench here, so the record tool judges the runs.
MODEL_CONFIG := signoff/records/model.toml
MODEL_TEMPERATURES := $(shell seq -s, -40 5 125),-12.5,42.5,97.5
MODEL_JOBS ?= 6
MODEL_SAMPLES ?= 20
MODEL_DRAWS ?= 200

model-temperature: netlists
	rm -rf build/model_temperature
	-signoff sim $(MODEL_CONFIG) model_point --corner typ,slow,fast --at temp=$(MODEL_TEMPERATURES) \
	  -j $(MODEL_JOBS) --out build/model_temperature > build/model_temperature.log 2>&1
	$(PYTHON) tools/model_record.py temperature build/model_temperature/spec/model_point \
	  --commit "$$(git describe --always --dirty)" --command "make model-temperature" \
	  --csv doc/records/model_temperature.csv --table doc/records/model_temperature.md

model-draws: netlists
	rm -rf build/model_samples
	-signoff sim $(MODEL_CONFIG) model_point --corner typ --samples $(MODEL_SAMPLES) -j $(MODEL_JOBS) \
	  --out build/model_samples > build/model_samples.log 2>&1
	$(PYTHON) tools/model_record.py draws build/model_temperature/spec/model_point \
	  --samples build/model_samples/spec/model_point --count $(MODEL_DRAWS) \
	  --commit "$$(git describe --always --dirty)" --command "make model-draws MODEL_SAMPLES=$(MODEL_SAMPLES)" \
	  --csv doc/records/model_draws.csv --table doc/records/model_draws.md

clean:
	rm -rf build
