ROOT := $(CURDIR)
BUILD := build

.PHONY: all cosim layout layout-png test sim-cal sim-convert mismatch cal-mismatch crossed clean halved-step

all: sim-cal sim-convert

cosim: $(BUILD)/crucal_cosim.so

# vlnggen names its library after the first source ending in .v, so the .sv
# sources leave a file called ".so", which is renamed here.
$(BUILD)/crucal_cosim.so: rtl/crucal_cosim.sv rtl/crucal_sar.sv
	rm -rf $(BUILD)/vlnggen && mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen $(ROOT)/rtl/crucal_cosim.sv $(ROOT)/rtl/crucal_sar.sv > vlnggen.log 2>&1
	test -f $(BUILD)/vlnggen/.so || (tail -20 $(BUILD)/vlnggen/vlnggen.log; exit 1)
	mv $(BUILD)/vlnggen/.so $@

analog/crucal_carray.spice: analog/carray.py
	python3 analog/carray.py

benches/ripple_source.sp: benches/ripple_source.py
	python3 benches/ripple_source.py

layout: $(BUILD)/layout/crucal_carray.gds

$(BUILD)/layout/crucal_carray.gds: layout/carray.py analog/carray.py
	python3 layout/carray.py

# The committed picture of the array, redrawn with KLayout's Python module.
layout-png: layout
	$${PYTHON_EXE:-python3} layout/carray_png.py

# Main job: the calibration at tt (recovered against the DAC's own count), then the
# sixteen DC inputs of tests/cases/convert_dc.sp with NMC_SUM preloaded.
sim-cal: cosim analog/crucal_carray.spice benches/decide.sp
	signoff sim signoff/crucal.toml cal --corner tt

sim-convert: cosim analog/crucal_carray.spice benches/decide.sp
	signoff sim signoff/crucal.toml convert --corner tt

# Both configurations run even when the first fails, so that CI shows every verdict.
test: cosim analog/crucal_carray.spice layout benches/decide.sp
	python3 -m pytest -q tests
	status=0; for config in signoff/carray.toml signoff/crucal.toml; do \
	  signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)

# The DAC and pump rows with 30 mismatch samples at ss and ff; the table goes to
# doc/mismatch.rst, failures too. About 80 CPU-minutes, so not part of CI.
mismatch: cosim analog/crucal_carray.spice layout
	python3 scripts/mismatch.py

# The calibrating converter with 5 mismatch samples at tt, each with its own comparator
# offset; the table goes to doc/cal-mismatch.rst, failures too. 95 CPU-minutes in its last
# run, on a busy machine.
cal-mismatch: cosim analog/crucal_carray.spice layout
	python3 scripts/mismatch.py cal

# The shortest bench of each block at eight crossed corners of process, supply,
# temperature and passives, without mismatch (note "Crossed corners"). About 25
# CPU-minutes, so not part of CI.
crossed: analog/crucal_carray.spice layout
	signoff run sweeps/crossed.toml

# The convert deck at tt as committed and with its forced time points twice as dense;
# the sixteen codes of both go to doc/halved-step.rst. About twice a convert run's CPU.
halved-step: cosim analog/crucal_carray.spice layout benches/decide.sp
	python3 scripts/halved_step.py

benches/decide.sp: benches/decide.py
	python3 benches/decide.py
