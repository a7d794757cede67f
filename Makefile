# lector-rail

PYTHON ?= python3
CONFIG := signoff/lector_rail.toml
COSIM := build/cosim/lr_control.vvp

.PHONY: all cosim test pytest signoff tran clean

all: cosim

# control logic for the co-simulated benches
cosim: $(COSIM)

$(COSIM): rtl/lr_control.sv benches/cosim/lr_control_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ benches/cosim/lr_control_cosim.sv rtl/lr_control.sv

# product tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: cosim
	signoff run $(CONFIG)

# one conversion at the typical corner, with its plot
tran: cosim
	signoff sim $(CONFIG) convert --corner typical --at shunt_amps=36
	$(PYTHON) -m lector_rail.plot build/signoff/lector_rail.sim.convert/spec/convert/typical_shunt_amps_36.0/convert.txt doc/convert_typical.png

clean:
	rm -rf build
