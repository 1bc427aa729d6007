PYTHON ?= python3
CONFIG := signoff/hoard_latch.toml
ARRAY_CONFIG := signoff/hl_array.toml
export TMPDIR ?= /tmp

.PHONY: build sim check test signoff crossings flow model-records clean

# every block drawn in layout/ by a script of its name; devices.py holds the shared device drawings
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/hl_*.py))

build: build/hl_ctrl.sp build/spice/hl_array.sp build/benches/macro/read.sp $(LAYOUTS)

PDK_ROOT ?= /opt/pdk

# the Yosys script names the PDK at /opt/pdk; it is pointed at $(PDK_ROOT) here
build/hl_ctrl.v: rtl/hl_ctrl.sv rtl/synth.ys
	mkdir -p build
	sed 's|/opt/pdk|$(PDK_ROOT)|g' rtl/synth.ys > build/synth.ys
	yosys -q -l build/synth.log -s build/synth.ys

build/hl_ctrl.sp: build/hl_ctrl.v rtl/to_spice.py
	$(PYTHON) rtl/to_spice.py build/hl_ctrl.v build/hl_ctrl.sp

# generated views, compared with the committed ones by signoff's rebuilt check
build/spice/hl_array.sp: spice/gen_array.py spice/hl_bitcell.sp
	mkdir -p build/spice
	$(PYTHON) spice/gen_array.py build/spice/hl_array.sp

build/benches/macro/read.sp: benches/gen_benches.py
	$(PYTHON) benches/gen_benches.py build/benches/macro

# the drawn blocks
build/gds/%.gds: layout/%.py $(wildcard layout/devices.py)
	$(PYTHON) layout/$*.py $@

# the macro writes and reads at typical, low-power at 1.2 V and fast at 1.8 V
sim: build
	signoff sim $(CONFIG) checkerboard --corner tt --at vdd=1.2,1.8

# each block's shortest bench once at the crossings of the supply, temperature and wire-load ranges,
# outside CI; a missed row does not stop the next run, and doc/crossings.rst records the results
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := write_lp sa_offset write_margin leakage
crossings: build
	-signoff sim $(CROSSINGS) read_lp $(CROSSING_BENCHES) --samples 0 -j 2 --out build/crossings/low_supply_1v2 \
		--corner ss_cold,sf_cold,ff_hot,fs_hot,ff_hot_cap_high,ss_cold_cap_low --at vdd=1.2
	-signoff sim $(CROSSINGS) read_fast $(CROSSING_BENCHES) --samples 0 -j 2 --out build/crossings/low_supply_1v62 \
		--corner ss_cold,sf_cold,ff_hot,fs_hot,ff_hot_cap_high,ss_cold_cap_low --at vdd=1.62
	-signoff sim $(CROSSINGS) read_fast $(CROSSING_BENCHES) --samples 0 -j 2 --out build/crossings/high_supply_1v98 \
		--corner ss_hot,ff_cold --at vdd=1.98

# the controller through the stock OpenROAD flow in both modes, on two cores
flow:
	bash flow/run.sh

# the model's long records at typical: one bench run for the block decks, then access time and sense margin
# over supply and temperature and leakage over many arrays drawn from the fit (doc/model.rst)
MODEL_RUN := build/signoff/hoard_latch.sim.model/spec/model/tt_vdd_1.2
model-records: build
	signoff sim $(CONFIG) model --corner tt --at vdd=1.2
	$(PYTHON) model/records.py $(MODEL_RUN) build/model_records

test:
	$(PYTHON) -m pytest -q tests

# the drawn blocks, then the macro; both run even when the first fails, and the worse exit code is kept.
# Each starts one simulation a core, but no more than memory holds with 2 GB to spare, at the largest
# run of its configuration. Both simulate every block extracted, and a macro run then holds 3.7 GB, so
# six run at a time on 8 cores and 24 GiB, and two on 2 cores. /proc/meminfo counts kibibytes.
ARRAY_RUN_GB ?= 3.7
MACRO_RUN_GB ?= 3.7
jobs = $(shell awk -v run=$(1) -v cores=$$(nproc) '/^MemTotal/ { n = int(($$2 * 1024 / 1e9 - 2) / run); \
	if (n > cores) n = cores; if (n < 1) n = 1; print n }' /proc/meminfo)

signoff: build
	signoff run $(ARRAY_CONFIG) -j $(call jobs,$(ARRAY_RUN_GB)); first=$$?; \
	signoff run $(CONFIG) -j $(call jobs,$(MACRO_RUN_GB)); second=$$?; \
	exit $$(( first > second ? first : second ))

# the tests run beside the sign-off's simulations, and their log is printed after the sign-off's
check: build
	@$(MAKE) --no-print-directory test > build/test.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signed=$$?; \
	wait $$tests; tested=$$?; \
	echo "--- tests (pytest)"; cat build/test.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$(( tested > signed ? tested : signed ))

clean:
	rm -rf build
