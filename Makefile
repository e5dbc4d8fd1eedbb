RTL       := rtl/kaolect_cal.sv rtl/kaolect_cal_cosim.sv
COSIM_TOP := kaolect_cal_cosim
COSIM_DIR := build/cosim
COSIM_LIB := build/kaolect_cal_cosim.so

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: cosim layout extract lint test signoff check rect crossings mismatch pathbench inputrange ramp lowrail nanprobe clean

cosim: $(COSIM_LIB)

# vlnggen names its library after a .v source only, so with .sv sources it writes
# ".so" and "_obj_dir" into the working folder. It is run in a fresh folder of its
# own and the library is renamed. It also exits 0 when Verilator fails, so the
# library itself is checked.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR) $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module $(COSIM_TOP) $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || true
	@test -s $(COSIM_DIR)/.so || { tail -n 40 $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no library, see $(COSIM_DIR)/vlnggen.log"; exit 1; }
	mv $(COSIM_DIR)/.so $@

# the drawn path, from the kit's PCells in KLayout's batch mode, and the
# project's own measurement of LU.b and the wide-metal spaces on it
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/path.py
	python3 layout/rules.py build/gds/path.gds --metals Metal1,Metal2,Metal3,Metal4,Metal5

# the drawn path extracted through signoff; the same netlist with its parallel
# fingers joined, which the whole-circuit configurations simulate; and the
# schematic with the wire loads of the extraction, which the path's
# configuration compares with the committed ip/path_wired.spice
extract: layout
	signoff extract signoff/path.toml path
	python3 layout/merge_fingers.py build/extracted/path.spice build/extracted/path_merged.spice
	python3 layout/wire_loads.py build/extracted/path.spice ip/path.spice build/path_wired.spice

test:
	python3 -m pytest -q tests

# every configuration, whole; only SIGNOFF PASS is signed off, and an open
# row must stand in signoff/pending
signoff: cosim extract
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: cosim extract test signoff

# the main job: the whole circuit at typical
rect: cosim extract
	signoff sim signoff/kaolect.toml rect --corner tt

# outside CI: each block's shortest testbench at the crossings that the locked
# corners leave out (the shift testbench sets its own rails, so it skips the
# low-rail corner, and the cmp testbench makes its rail from the coil, so it
# takes the 2.0 V peak without the low rail); results are recorded in
# doc/crossings.rst
CROSSINGS := signoff/crossings/kaolect_crossings.toml
crossings:
	signoff sim $(CROSSINGS) ref supply por latch --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs --samples 0 --out build/crossings
	signoff sim $(CROSSINGS) cmp --corner slow_cold,fast_hot_2v0,ss_bcs,ff_wcs --samples 0 --out build/crossings_cmp
	signoff sim $(CROSSINGS) shift --corner slow_cold,ss_bcs,ff_wcs --out build/crossings_shift

# outside CI: the whole circuit with four fixed-seed mismatch draws at tt and
# ss_hot
mismatch: cosim extract
	signoff sim signoff/mismatch/kaolect_mismatch.toml rect --corner tt,ss_hot --out build/mismatch

# outside CI: both paths at fixed codes on the steady field, 18 and 180 kOhm
pathbench:
	signoff sim signoff/path/kaolect_path.toml path --corner tt --out build/pathbench
	signoff sim signoff/path/kaolect_path.toml path --corner tt --at rload=180000 --out build/pathbench180

# outside CI: the whole circuit at 2.0 and 2.8 V peak at the four corners,
# with the drawn paths extracted; results are recorded in doc/inputrange.rst
INPUTRANGE := signoff/inputrange/kaolect_inputrange.toml
inputrange: cosim extract
	signoff sim $(INPUTRANGE) rect --corner tt,ss_cold,ss_hot,ff_hot --at vpk=2.0 --out build/inputrange_2v0
	signoff sim $(INPUTRANGE) rect --corner tt,ss_cold,ss_hot,ff_hot --at vpk=2.8 --out build/inputrange_2v8

# outside CI: the whole circuit on the extracted paths with the field rising
# over 10 us instead of stepping on
RAMP := signoff/ramp/kaolect_ramp.toml
ramp: cosim extract
	signoff sim $(RAMP) rect_ramp --corner tt,ss_cold,ss_hot,ff_hot --out build/ramp

# outside CI: the drawn path alone, extracted, with its rail held at 1.0, 1.2
# and 1.4 V, the rails at which both paths run before the search
LOWRAIL := signoff/lowrail/path_lowrail.toml
lowrail: extract
	signoff sim $(LOWRAIL) turnoff --out build/lowrail

# diagnostic, outside CI: a library that, preloaded into ngspice, reports the
# first compiled-model evaluation that turns finite node voltages into NaN
# (note on the whole-circuit time-step stops)
nanprobe: build/osdi_nan_probe.so

build/osdi_nan_probe.so: tools/osdi_nan_probe.c
	mkdir -p build
	$(CC) -O2 -Wall -Wextra -shared -fPIC -o $@ $< -ldl -lm

lint:
	verilator --lint-only -Wall --top-module kaolect_cal rtl/kaolect_cal.sv
	verilator --lint-only -Wall --top-module $(COSIM_TOP) $(RTL)

clean:
	rm -rf $(COSIM_DIR) $(COSIM_LIB)
