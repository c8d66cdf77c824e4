BUILD  := build
COSIM  := $(BUILD)/cosim
SYNTH  := $(BUILD)/synth
RTL    := rtl/ctrl.sv rtl/ctrl_cosim.sv

.PHONY: all cosim lint synth clean layout layout-image convert check crossings noise-reference plots flow model-sweep reset-test logic

all: lint synth cosim

# vlnggen names the library after the first .v argument, so the wrapper is
# given to it through a .v link; Verilator still parses it as SystemVerilog
cosim: $(COSIM)/ctrl_cosim.so

$(COSIM)/ctrl_cosim.so: $(RTL)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	ln -s ../../rtl/ctrl_cosim.sv $(COSIM)/ctrl_cosim.v
	cd $(COSIM) && ngspice vlnggen -- -Wall --top-module ctrl_cosim \
		../../rtl/ctrl.sv ctrl_cosim.v </dev/null >vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }
	@echo "built $@"

lint:
	verilator --lint-only -Wall --top-module ctrl_cosim $(RTL)

# a latch or set-reset cell after mapping fails the run
SYNTH_SCRIPT := read_slang rtl/ctrl.sv; synth -top ctrl; \
	select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$dlatch t:$$sr; \
	tee -q -o $(SYNTH)/stat.txt stat; write_json $(SYNTH)/ctrl.json

synth: $(RTL)
	mkdir -p $(SYNTH)
	yosys -q -l $(SYNTH)/yosys.log -p '$(SYNTH_SCRIPT)'
	@grep -E '^ +[0-9]+ +cells$$' $(SYNTH)/stat.txt | sed 's/^ */cells: /;s/ cells$$//'

# the logic through the stock OpenROAD flow on two threads, in build/flow
flow:
	python3 flow/run.py --threads 2

# the drawn comparator; rebuilt on every call, as it takes seconds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT  := $(BUILD)/layout

layout:
	mkdir -p $(LAYOUT)
	LAYOUT_OUT=$(LAYOUT)/comparator.gds $(KLAYOUT) -r layout/comparator.py

layout-image: layout
	$(KLAYOUT) -r layout/snapshot.py -rd gds=$(LAYOUT)/comparator.gds -rd image=doc/layout.png

clean:
	rm -rf $(COSIM) $(SYNTH) $(LAYOUT) $(TB)

# the logic's reset test in Icarus; prints unknown_outputs
TB := $(BUILD)/tb

reset-test:
	mkdir -p $(TB)
	iverilog -g2012 -o $(TB)/reset_tb.vvp rtl/ctrl.sv tests/reset_tb.sv
	vvp -n $(TB)/reset_tb.vvp

# the logic's self-checking bench around the channel model; noise and droop
# are off so that each code can be held to the model's slope within one code
logic:
	mkdir -p $(TB)
	iverilog -g2012 -o $(TB)/logic_tb.vvp rtl/ctrl.sv model/channel_model.sv tests/logic_tb.sv
	vvp -n $(TB)/logic_tb.vvp +noise_cds=0 +ramp_droop=0

# whole-channel conversion at the typical corner
convert: cosim layout
	signoff sim signoff/cinder_slope.toml convert --corner typical

# the project's tests and the whole sign-off
check: cosim layout
	python3 -m pytest -q tests
	@status=0; signoff run signoff/comparator.toml || status=$$?; \
	signoff run signoff/cinder_slope.toml || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# each block's shortest bench at the corner crossings, recorded in doc/crossings.rst
crossings: cosim layout
	python3 doc/record_crossings.py 4

# the noise estimate against a seeded transient reference, dark at typical and
# fast and full scale at fast, recorded in doc/noise_reference.rst
noise-reference: cosim layout
	python3 doc/record_noise_reference.py

# datasheet plots from the last whole sign-off run (needs matplotlib)
plots:
	python3 doc/plots/make_plots.py build/signoff/cinder_slope

# the model bench at each corner, then long model sweeps with its parameters,
# recorded in doc/model_sweep.rst and doc/model_sweep.png (needs matplotlib)
MODEL_CORNERS := typical slow fast

model-sweep: cosim layout
	for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/cinder_slope.toml model --corner $$corner \
			--out $(BUILD)/signoff/model_$$corner || exit 1; \
	done
	python3 doc/record_model_sweep.py $(BUILD)/signoff
