# ----------------------------------------------------------------------------
# Makefile  build, benches and checks of naichop
# ----------------------------------------------------------------------------

# A run piped through tee must still fail when the run fails.
SHELL        := /bin/bash
.SHELLFLAGS  := -o pipefail -c

CONFIG  := signoff/naichop.toml
CORE    := signoff/naichop_core.toml
CORNER  ?= typical
BENCHES := chain linearity offset noise loops startup chop_in demod bandpass outbuf model model_blocks current
RTL     := rtl/naichop_wrap.v rtl/naichop_ctrl.sv
LIB     := build/rtl/naichop_wrap.so
DRAWN   := chop_in gain_stage
GDS     := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV    := build/venv
PYENV   := $(VENV)/installed
PYPKGS  := numpy pytest
HOSTPY  ?= python3

# Python of the scripts, tests and bench commands
# Debian's python3 refuses pip installs, so the packages go into a virtual
# environment. Its bin leads the PATH of every recipe, which also makes the
# python3 of signoff's bench commands and post scripts the environment's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl layout layout-images test pending signoff ci clean core_loops crossings qstep overload temperature mismatch path_gain precal outbuf_cm output_filter records plots flow logic $(BENCHES)

all: rtl

# virtual environment
# A half-made environment is removed first, so that a bare python3 below is
# the host's and not the environment's own.
$(PYENV):
	rm -rf $(VENV)
	$(HOSTPY) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check $(PYPKGS)
	touch $@

# controller library for d_cosim
# vlnggen names the library after the first .v file and refuses a folder
# that holds an inputs.h, so it runs in a folder of its own.
rtl: $(LIB)

$(LIB): $(RTL)
	rm -rf build/rtl && mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen ../../rtl/naichop_wrap.v ../../rtl/naichop_ctrl.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(LIB) || { cat build/rtl/vlnggen.log; exit 1; }

# drawn core
# Each script draws one cell from the kit's generators and writes its GDS
# into the current folder.
layout: $(GDS) $(DRAWN:%=build/layout/%.sim.spice)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	test -f $@ || { cat build/layout/$*.log; exit 1; }

# Magic's extraction with parallel fingers merged, simulated by the benches
build/layout/%.sim.spice: build/layout/%.gds layout/merge_fingers.py | $(PYENV)
	signoff extract $(CORE) $* > build/layout/$*.extract.log 2>&1 || { cat build/layout/$*.extract.log; exit 1; }
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# one bench at one corner: make chain CORNER=slow_cold
$(BENCHES): rtl layout $(PYENV)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

core_loops: layout
	signoff sim $(CORE) $@ --corner $(CORNER)

# stock OpenROAD flow of the controller, in build/flow
flow: $(PYENV)
	python3 flow/run_flow.py

# controller benches in Icarus, in build/logic
logic: $(PYENV)
	python3 benches/logic.py

test: $(PYENV)
	python3 -m pytest -q tests

# what is not met or not built yet; a missing list fails
pending:
	@echo "signoff/pending:"
	@sed '/^#/d; /^$$/d' signoff/pending

signoff: rtl layout $(PYENV)
	signoff lock
	signoff run $(CORE)
	signoff run $(CONFIG)

ci: rtl layout test pending signoff

clean:
	rm -rf build

# layout pictures for the documents, rendered by KLayout's Python
layout-images: layout
	$(PYTHON_EXE) doc/img/render_layout.py $(DRAWN)

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

CROSSINGS      := ss_cold_passives_low ff_hot_low_supply ff_hot_passives_high \
                  ff_hot_low_supply_passives_high
CROSS_BENCHES  := chop_in loops startup bandpass demod noise
MISMATCH_RUNS  := 20

# short benches at the crossings, then the chain at both f0 extremes; the
# rows that any of these missed are listed at the end
crossings: rtl layout $(PYENV)
	rm -rf build/crossings; mkdir -p build/crossings
	for bench in $(CROSS_BENCHES); do for corner in $(CROSSINGS); do \
		{ signoff sim crossings/crossings.toml $$bench --corner $$corner \
			|| echo "crossings: $$bench at $$corner did not run" >> build/crossings/failed.log; } \
			| tee build/crossings/$$bench.$$corner.log; \
	done; done
	{ signoff sim crossings/crossings.toml noise --corner f0_lowest \
		|| echo "crossings: noise at f0_lowest did not run" >> build/crossings/failed.log; } \
		| tee build/crossings/noise.f0_lowest.log
	signoff sim crossings/f0_lowest.toml chain --corner f0_lowest | tee build/crossings/chain.f0_lowest.log & \
	signoff sim crossings/f0_highest.toml chain --corner f0_highest | tee build/crossings/chain.f0_highest.log; \
	wait
	@echo "crossings: rows missed (stretch rows gate nothing):"
	@grep -h "^row .*missed" build/crossings/*.log || echo "  none"
	@cat build/crossings/failed.log 2>/dev/null || true

# quadrature reading after a code step from 8 to 4
qstep: rtl layout $(PYENV)
	signoff sim crossings/crossings.toml qstep --corner $(CORNER) | tee build/qstep.log

# recovery from a fourfold overload after calibration
overload: rtl layout $(PYENV)
	signoff sim crossings/crossings.toml overload --corner $(CORNER) | tee build/overload.log

# linear model of the output filter: poles, loss at 5 kHz, 500 kHz
# attenuation and recovery after the linearity bench's overload
output_filter: $(PYENV)
	mkdir -p build
	python3 records/output_filter.py | tee build/output_filter.log

# calibration at one temperature, gain and offset 10 C away
# (make temperature REUSE=--reuse reads the calibrations of an earlier run)
temperature: rtl layout $(PYENV)
	python3 records/temperature.py $(REUSE) | tee build/temperature.log

# offset bench on more fixed-seed samples at the corner of widest spread
mismatch: rtl layout $(PYENV)
	signoff sim $(CONFIG) offset --corner slow_cold --samples $(MISMATCH_RUNS) $(if $(JOBS),-j $(JOBS)) | tee build/mismatch.log
	python3 records/mismatch_summary.py build/signoff/naichop.sim.offset/spec/offset slow_cold $(MISMATCH_RUNS) \
		vos_uv gain_cal cal_code ocm_mv | tee -a build/mismatch.log

# gain of the in-phase path after node 1, demod bench on more fixed-seed
# samples (make path_gain JOBS=2 holds it to two simulations at a time)
path_gain: rtl layout $(PYENV)
	signoff sim $(CONFIG) demod --corner slow_cold --samples $(MISMATCH_RUNS) $(if $(JOBS),-j $(JOBS)) | tee build/path_gain.log
	python3 records/mismatch_summary.py --log run.log build/signoff/naichop.sim.demod/spec/demod slow_cold $(MISMATCH_RUNS) \
		gain_path ocm_path_mv | tee -a build/path_gain.log

# offset at code 16 before calibration, five samples at each CI corner
PRECAL_CORNERS := typical slow_cold fast_hot
PRECAL_RUNS    := 5

precal: rtl layout $(PYENV)
	mkdir -p build/precal
	for corner in $(PRECAL_CORNERS); do \
		signoff sim crossings/crossings.toml precal --corner $$corner --samples $(PRECAL_RUNS) \
			> build/precal/$$corner.log || exit 1; \
		python3 records/mismatch_summary.py build/signoff/crossings.sim.precal/spec/precal $$corner $(PRECAL_RUNS) \
			vos_precal_uv gain_precal | tee -a build/precal/summary.log || exit 1; \
	done

# output common mode of the in-phase path at full scale, five samples at
# each CI corner
OUTBUF_CM_CORNERS := typical slow_cold fast_hot
OUTBUF_CM_RUNS    := 5

outbuf_cm: layout
	mkdir -p build/outbuf_cm
	for corner in $(OUTBUF_CM_CORNERS); do \
		signoff sim crossings/crossings.toml outbuf_cm --corner $$corner --samples $(OUTBUF_CM_RUNS) \
			| tee build/outbuf_cm/$$corner.log || exit 1; \
	done

# model records: gain and phase against code, gain against frequency and
# temperature, chopped noise and spike residual
# (make records REUSE=--reuse reads the runs of an earlier call again)
records: rtl layout $(PYENV)
	mkdir -p build/records
	python3 model/records.py $(REUSE) | tee build/records/records.log

# datasheet curves from a signoff run's spec folder and the records
SPEC ?= build/signoff/naichop/spec
# PLOTS=--runs draws only the curves of the run folders, not those of the records

plots: $(PYENV)
	python3 -m pip install -q matplotlib
	python3 doc/img/plots.py $(PLOTS) $(SPEC) build/records build/signoff/naichop.sim.offset/spec/offset
