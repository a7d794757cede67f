# lector-rail

PYTHON ?= python3
CONFIG := signoff/lector_rail.toml
COSIM := build/cosim/lr_control.vvp build/cosim/lr_offset_sequence.vvp build/cosim/lr_leakage_sequence.vvp

.PHONY: all cosim layout extract mc test pytest signoff tran offset offset-known offset-closed-loop leakage blocks logic logic-reset logic-bench flow flow-picture datasheet clean \
	calibration polynomial gain-error

all: cosim

# control logic for the co-simulated benches
cosim: $(COSIM)

build/cosim/lr_control.vvp: rtl/lr_control.sv benches/cosim/lr_control_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ benches/cosim/lr_control_cosim.sv rtl/lr_control.sv

build/cosim/lr_offset_sequence.vvp: benches/cosim/lr_offset_sequence.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# second-order loop pattern at -36 A, fast_hot
build/cosim/lr_leakage_sequence.vvp: benches/cosim/lr_offset_sequence.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Plr_offset_sequence.LOOP=1 -Plr_offset_sequence.RATIO=-0.6973 -Plr_offset_sequence.PRE_CYCLES=0 -o $@ $<

# drawn front end
PYTHON_EXE ?= $(PYTHON)

layout: build/gds/lr_frontend.gds doc/frontend_layout.png

build/gds/lr_frontend.gds: layout/frontend.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/frontend.py $@

doc/frontend_layout.png: build/gds/lr_frontend.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# extract the drawn front end, print its couplings into int1, then rerun the rows judged on the extraction
# Every step runs even when one before it fails, and the target fails if any did.
EXTRACT := build/extract
JOBS ?= 2
OFFSET_SAMPLES ?= 10
extract: cosim build/gds/lr_frontend.gds
	signoff extract signoff/lr_frontend.toml lr_frontend
	status=0; \
	$(PYTHON) -m lector_rail.coupling build/extracted/lr_frontend.spice || status=1; \
	signoff sim $(CONFIG) offset --corner typical,slow_cold,fast_hot --samples $(OFFSET_SAMPLES) -j $(JOBS) \
		--out $(EXTRACT)/offset || status=1; \
	signoff sim $(CONFIG) leakage --corner fast_hot --out $(EXTRACT)/leakage || status=1; \
	signoff sim signoff/lr_frontend.toml leakage --corner fast_hot --out $(EXTRACT)/frontend_leakage || status=1; \
	exit $$status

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

# control logic through the stock OpenROAD flow, two threads, into build/flow
flow:
	flow/run.sh

# picture of the last routed control layout
flow-picture:
	$(PYTHON_EXE) flow/render.py build/flow/results/ihp-sg13g2/lr_control/base/6_final.gds doc/control_layout.png

# product tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# both configurations, the second even when the first fails
signoff: cosim build/gds/lr_frontend.gds
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/lr_frontend.toml || status=1; \
	exit $$status

# one conversion at the typical corner, with its progress every minute or so and its plot
tran: cosim
	$(PYTHON) -m lector_rail.watch 'build/signoff/lector_rail.sim.convert/spec/convert/*/progress.txt' -- \
		signoff sim $(CONFIG) convert --corner typical --at shunt_amps=36
	$(PYTHON) -m lector_rail.plot build/signoff/lector_rail.sim.convert/spec/convert/typical_shunt_amps_36.0/convert.txt doc/convert_typical.png

# offset of the front end at the typical corner, two seeds
offset: cosim
	signoff sim $(CONFIG) offset --corner typical --samples 2 -j 2

# known answers of the offset bench at the typical corner, at its own gain and at a lower one
# The two chop sources hold int1 in its range while the front end's own offset in each chop state is large.
OFFSET_CHOP_UV ?= 0
OFFSET_LOADED_CHOP_UV ?= 0
offset-known: cosim
	OFFSET_CHOP_UV=$(OFFSET_CHOP_UV) OFFSET_LOADED_CHOP_UV=$(OFFSET_LOADED_CHOP_UV) \
	$(PYTHON) -m pytest -v -s tests/bench_offset_known.py

# closed-loop offset of the whole current modulator, one conversion at the typical corner without mismatch
offset-closed-loop: cosim
	printf 'include = "signoff/lector_rail.toml"\n\n[[bench]]\nname = "offset_closed_loop"\ndeck = "benches/offset_closed_loop.sp"\npost = "python3 -m lector_rail.offset --closed-loop --cycles 128 $$SIGNOFF_DIR/offset.txt"\nminutes = 90\n' > build/offset_closed_loop.toml
	signoff sim build/offset_closed_loop.toml offset_closed_loop --corner typical --samples 0

# block simulations that give the model its parameters, at one corner
# The front end is extracted, so the layout is drawn first. The parameter file is blocks.txt in the run folder.
BLOCKS_CORNER ?= typical
BLOCKS_CELLS := "lr_tgate", "lr_bias", "lr_core", "lr_amp", "lr_phases", "lr_integrator", "lr_comparator", "lr_frontend"
blocks: build/gds/lr_frontend.gds
	printf 'include = "signoff/lector_rail.toml"\n\n[[bench]]\nname = "blocks"\ncell = [%s]\ncommand = "python3 -m lector_rail.blocks"\nminutes = 10\n' '$(BLOCKS_CELLS)' > build/blocks.toml
	signoff sim build/blocks.toml blocks --corner $(BLOCKS_CORNER)

# switch leakage at -36 A, fast_hot
leakage: cosim
	signoff sim $(CONFIG) leakage --corner fast_hot

clean:
	rm -rf build

# mismatch rows at more seeds than CI runs, recorded in doc/mismatch.md with their failures
MC := build/mc
mc: cosim
	mkdir -p $(MC)
	-signoff sim $(CONFIG) dvbe --samples 100 -j 8 --out $(MC)/dvbe
	-signoff sim $(CONFIG) offset --samples 30 --corner typical,slow_cold,fast_hot -j 8 --out $(MC)/offset
	$(PYTHON) -m lector_rail.mc doc/mismatch.md \
		"dvbe, 100 seeds at typical=$(MC)/dvbe=signoff sim $(CONFIG) dvbe --samples 100" \
		"offset, 30 seeds at each corner=$(MC)/offset=signoff sim $(CONFIG) offset --samples 30 --corner typical,slow_cold,fast_hot=residual_uv"

# calibration over model instances at the typical corner, as CI runs it
calibration: build/gds/lr_frontend.gds
	signoff sim $(CONFIG) calibration --corner typical

# fixed calibration coefficients from model instances at the typical corner, into lector_rail/calibration_coefficients.py
# The block simulations need $SIGNOFF_HEADER, so the fit runs as a command bench of a scratch configuration.
polynomial: build/gds/lr_frontend.gds
	mkdir -p build
	printf 'include = "signoff/lector_rail.toml"\n\n[[bench]]\nname = "polynomial"\ncell = [%s]\ncommand = "python3 -m lector_rail.fit_polynomial"\nminutes = 60\n' \
		'$(BLOCKS_CELLS)' > build/polynomial.toml
	signoff sim build/polynomial.toml polynomial --corner typical

# longer calibration sweep at every corner, recorded in doc/gain_error.md and doc/gain_error.png with its misses
GAIN_ERROR := build/gain_error
GAIN_ERROR_SEEDS ?= 1,2,3,4,5,6,7,8,9,10
GAIN_ERROR_TEMPS ?= -40,-25,-10,5,20,25,35,50,65,80,95,110,125
GAIN_ERROR_CURRENTS ?= -36,-30,-24,-18,-12,-5,0,5,12,18,24,30,36
gain-error: build/gds/lr_frontend.gds
	mkdir -p $(GAIN_ERROR)
	rm -f $(GAIN_ERROR)/*.json
	printf 'include = "signoff/lector_rail.toml"\n\n[[bench]]\nname = "gain_error_sweep"\ncell = [%s]\ncommand = "python3 benches/calibration.py --seeds=%s --temps=%s --currents=%s --record=%s/$$SIGNOFF_CORNER.json"\nminutes = 120\n' \
		'$(BLOCKS_CELLS)' '$(GAIN_ERROR_SEEDS)' '$(GAIN_ERROR_TEMPS)' '$(GAIN_ERROR_CURRENTS)' '$(GAIN_ERROR)' \
		> build/gain_error.toml
	-signoff sim build/gain_error.toml gain_error_sweep --corner typical,slow_cold,fast_hot -j $(JOBS) --out $(GAIN_ERROR)/runs
	$(PYTHON) -m lector_rail.gain_error_record doc/gain_error.md doc/gain_error.png \
		typical=$(GAIN_ERROR)/typical.json slow_cold=$(GAIN_ERROR)/slow_cold.json fast_hot=$(GAIN_ERROR)/fast_hot.json
