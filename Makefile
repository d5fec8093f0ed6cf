# ----------------------------------------------------------------------------
# Makefile  build, benches and checks of naichop
# ----------------------------------------------------------------------------

CONFIG  := signoff/naichop.toml
CORNER  ?= typical
BENCHES := chain offset noise loops startup chop_in demod
RTL     := rtl/naichop_wrap.v rtl/naichop_ctrl.sv
LIB     := build/rtl/naichop_wrap.so

.PHONY: all rtl test signoff ci clean $(BENCHES)

all: rtl

# controller library for d_cosim
# vlnggen names the library after the first .v file and refuses a folder
# that holds an inputs.h, so it runs in a folder of its own.
rtl: $(LIB)

$(LIB): $(RTL)
	rm -rf build/rtl && mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen ../../rtl/naichop_wrap.v ../../rtl/naichop_ctrl.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(LIB) || { cat build/rtl/vlnggen.log; exit 1; }

# one bench at one corner: make chain CORNER=slow_cold
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	python3 -m pytest -q tests

signoff: rtl
	signoff lock
	signoff run $(CONFIG)

ci: rtl test signoff

clean:
	rm -rf build
