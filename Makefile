# lector-rail

PYTHON ?= python3
CONFIG := signoff/lector_rail.toml
COSIM := build/cosim/lr_control.vvp

.PHONY: all cosim layout test pytest signoff tran offset logic logic-reset logic-bench clean

all: cosim

# control logic for the co-simulated benches
cosim: $(COSIM)

$(COSIM): rtl/lr_control.sv benches/cosim/lr_control_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ benches/cosim/lr_control_cosim.sv rtl/lr_control.sv

# drawn front end
PYTHON_EXE ?= $(PYTHON)

layout: build/gds/lr_frontend.gds doc/frontend_layout.png

build/gds/lr_frontend.gds: layout/frontend.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/frontend.py $@

doc/frontend_layout.png: build/gds/lr_frontend.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# control logic in Icarus: reset test, then the self-checking bench around the model
logic: logic-reset logic-bench

logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/reset_tb.vvp benches/logic/reset_tb.sv rtl/lr_control.sv
	vvp -n build/logic/reset_tb.vvp

logic-bench:
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/control_tb.vvp benches/logic/control_tb.sv model/lr_model.sv rtl/lr_control.sv
	vvp -n build/logic/control_tb.vvp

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

# closed-loop offset of the current modulator at the typical corner, one seed
offset: cosim
	signoff sim $(CONFIG) offset_closed_loop --corner typical --samples 2

clean:
	rm -rf build
