PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build gmid generated layout units test pytest signoff sim clean crossings mismatch

all: build

build: gmid rtl generated layout units

gmid: build/gmid/.done

build/gmid/.done: navmdac/gmid.py
	for device in nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt; do \
		$(PYTHON) -m navmdac.gmid --device $$device --out build/gmid & \
	done; wait
	test $$(ls build/gmid/*.csv | wc -l) -eq 12
	touch $@

layout: build/layout/navmdac_core.gds build/layout/navmdac_bias.gds build/layout/navmdac_ladder.gds build/layout/navmdac_comp.gds \
	build/layout/navmdac_decode.gds build/layout/navmdac_clkbuf.gds

build/layout/navmdac_core.gds: layout/navmdac_core.py layout/drawing.py netlist/navmdac_ota.spice netlist/navmdac_core.spice
	$(PYTHON) layout/navmdac_core.py

build/layout/navmdac_bias.gds: layout/navmdac_bias.py layout/drawing.py netlist/navmdac_bias.spice
	$(PYTHON) layout/navmdac_bias.py

build/layout/navmdac_ladder.gds: layout/navmdac_ladder.py layout/drawing.py netlist/navmdac_ladder.spice
	$(PYTHON) layout/navmdac_ladder.py

build/layout/navmdac_comp.gds: layout/navmdac_comp.py layout/drawing.py netlist/navmdac_comp.spice
	$(PYTHON) layout/navmdac_comp.py

build/layout/navmdac_decode.gds: layout/navmdac_decode.py layout/drawing.py netlist/navmdac_decode.spice
	$(PYTHON) layout/navmdac_decode.py

build/layout/navmdac_clkbuf.gds: layout/navmdac_clkbuf.py layout/navmdac_decode.py layout/drawing.py netlist/navmdac_clkbuf.spice
	$(PYTHON) layout/navmdac_clkbuf.py

# The bias is drawn from 482 unit transistors and the clock buffers' and decode's drivers from 5 um fingers,
# which Magic's extraction lists one by one. The sign-off simulates each set of parallel units or fingers
# as one instance with m=, as the schematics have them, with every extracted capacitor kept: with the bias
# merged, the drawn core's loop bench took 293 against 684 CPU-seconds at tt with the same margins to
# 0.01 degree (design notes).
UNITS := navmdac_bias navmdac_clkbuf navmdac_decode

units: $(UNITS:%=build/extracted/%_units.spice)

build/extracted/%_units.spice: build/layout/%.gds navmdac/units.py layout/extract.toml
	signoff extract layout/extract.toml $*
	$(PYTHON) -m navmdac.units build/extracted/$*.spice $@

# committed bench inputs, rewritten from their generators and compared
generated:
	mkdir -p build/generated
	$(PYTHON) -m navmdac.supply build/generated/logic_sink.inc
	$(PYTHON) -m navmdac.conversions stage-short-input build/generated/stage_short_input.inc
	cmp build/generated/logic_sink.inc bench/logic_sink.inc
	cmp build/generated/stage_short_input.inc bench/stage_short_input.inc

include rtl/rtl.mk

test: build pytest logic-test signoff

pytest:
	$(PYTHON) -m pytest -q

# every figure not met and every part not built yet
# signoff counts a command bench as one job, so those benches run one simulation at a time
# (BENCH_WORKERS=1), but for the calibration bench, which runs up to four in each of its cases, since each is
# a chain of up to six runs and its mismatch samples start last and set the run's end. Its runs share the
# machine's slots for runs with the second stage (navmdac/decks.py), which bound their memory, so the stage's
# configuration takes six jobs more than the cores: signoff starts the locked rows' cases first, and the
# samples start once all of those have started (design notes, CI time). From four cores up the drawn core's
# configuration takes one core beside the stage's; below four the two run one after the other, each on every
# core.
STAGE_JOBS := $(shell echo $$(( $(JOBS) + 6 )))

signoff:
	@echo "signoff/pending:"; cat signoff/pending
	@test "$(sort $(CONFIGS))" = "signoff/navmdac.toml signoff/navmdac_core.toml" || \
		{ echo "signoff: the recipe runs navmdac and navmdac_core only, but signoff/ holds $(CONFIGS)"; exit 1; }
	mkdir -p build/logs
	status=0; \
	if [ $(JOBS) -lt 4 ]; then \
		signoff run signoff/navmdac_core.toml -j $(JOBS) > build/logs/navmdac_core.log 2>&1 || status=1; \
		BENCH_WORKERS=1 signoff run signoff/navmdac.toml -j $(JOBS) > build/logs/navmdac.log 2>&1 || status=1; \
	else \
		signoff run signoff/navmdac_core.toml -j 1 > build/logs/navmdac_core.log 2>&1 & core=$$!; \
		BENCH_WORKERS=1 signoff run signoff/navmdac.toml -j $(STAGE_JOBS) > build/logs/navmdac.log 2>&1 || status=1; \
		wait $$core || status=1; \
	fi; \
	cat build/logs/*.log; exit $$status

# range crossings and mismatch samples beyond the locked rows, outside CI; each writes a table under build/
crossings: build
	$(PYTHON) crossings/crossings.py -j 2

mismatch: build
	signoff sim crossings/navmdac_mismatch.toml ladder --corner slow_cold,fast_hot -j 2 --out build/ladder
	$(PYTHON) crossings/mismatch.py -j 2

# records of the model outside CI: the search over the comparator's mismatch samples, and the transfer,
# with the parameters that the model bench measures at each corner
RECORDS ?= build/records

.PHONY: records model-nominal
records: build
	signoff sim signoff/navmdac.toml model --corner tt,slow_cold,fast_hot -j 3 --out $(RECORDS)/model
	signoff sim signoff/navmdac.toml comparator --corner tt,slow_cold,fast_hot -j 2 --out $(RECORDS)/comparator
	$(PYTHON) -m navmdac.logic records --comparator $(RECORDS)/comparator --model $(RECORDS)/model/spec/model --out $(RECORDS)

# the model bench on the calibration bench's own points, a listed miss at fast_hot (design notes)
model-nominal: build
	MODEL_POINTS=nominal signoff sim signoff/navmdac.toml model --corner fast_hot --out build/model_nominal

# the calibration bench's conversions at fixed codes with no search, against the code that the search keeps
# (design notes); CODES and CORNERS may be set
CODES ?= 0,1,2
CORNERS ?= tt,slow_cold,fast_hot
.PHONY: code-sweep
code-sweep: build
# signoff ends "not measured" here, since the sweep prints none of the bench's rows; the table fails on any
# code or corner whose figures are missing.
	-CALIBRATION_CODES=$(CODES) BENCH_WORKERS=1 signoff sim signoff/navmdac.toml calibration --corner $(CORNERS) --at fclk=10e6 --samples 0 -j 2 --out build/code_sweep
	$(PYTHON) -m navmdac.calibration sweep-table --folder build/code_sweep --codes $(CODES) --corners $(CORNERS)

# the calibration bench's conversions at the colder far end of tt and fast_hot, outside CI (design notes)
.PHONY: far-cold
far-cold: build
	CALIBRATION_FAR_COLD=1 BENCH_WORKERS=1 signoff sim signoff/navmdac.toml calibration --corner tt,fast_hot --at fclk=10e6 --samples 0 -j 2 --out build/far_cold

# the search at 85 C and its code's conversions over the slow_cold mismatch samples, outside CI (design notes)
.PHONY: cross-mismatch
cross-mismatch: build
	CALIBRATION_CROSS_MISMATCH=1 BENCH_WORKERS=1 signoff sim signoff/navmdac.toml calibration --corner slow_cold --at fclk=10e6 --samples 4 -j 2 --out build/cross_mismatch

# datasheet tables and plots from a finished run, e.g. make datasheet RUN="the CI run of <date> on commit <hash>"
.PHONY: datasheet
datasheet:
	$(PYTHON) -m navmdac.datasheet --run "$(RUN)"

sim: generated
	rm -rf build/sim
	signoff sim signoff/navmdac.toml stage --corner tt --out build/sim
	cat build/sim/spec/stage/tt/command.log

clean:
	rm -rf build
