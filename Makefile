# noniq build targets

IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS = -g2012 -Wall

LOGIC_DIR = build/logic
COSIM_DIR = build/cosim
RTL = rtl/noniq_ctrl.sv

PYTHON ?= python3

.PHONY: all setup test convert agreement model-blocks signoff sweeps logic cosim layout plots datasheet-plots flow clean

all: cosim

# Run a bench, then fail unless it exited cleanly and printed its final line
define run_bench
	@echo "running $(1)"
	@{ $(VVP) -n $(LOGIC_DIR)/$(1).vvp 2>&1; echo $$? > $(LOGIC_DIR)/$(1).status; } | tee $(LOGIC_DIR)/$(1).log
	@test "$$(cat $(LOGIC_DIR)/$(1).status)" -eq 0 || { echo "$(1) stopped with an error"; exit 1; }
	@grep -Eq '^$(2) = [0-9]+$$' $(LOGIC_DIR)/$(1).log || { echo "$(1) ended without its final line"; exit 1; }
endef

logic: $(LOGIC_DIR)/tb_noniq_ctrl.vvp $(LOGIC_DIR)/tb_reset.vvp
	$(call run_bench,tb_noniq_ctrl,failures)
	$(call run_bench,tb_reset,unknown_outputs)

$(LOGIC_DIR)/%.vvp: rtl/%.sv $(RTL)
	@mkdir -p $(LOGIC_DIR)
	@echo "compiling $*"
	@$(IVERILOG) $(IVERILOG_FLAGS) -o $@ $(RTL) $<

cosim: $(COSIM_DIR)/noniq_cosim.vvp

$(COSIM_DIR)/noniq_cosim.vvp: benches/noniq_cosim.sv $(RTL)
	@mkdir -p $(COSIM_DIR)
	@echo "compiling noniq_cosim"
	@$(IVERILOG) $(IVERILOG_FLAGS) -o $@ $(RTL) benches/noniq_cosim.sv

# Run the logic through the stock sky130hd flow and print its figures
flow:
	@flow/run.sh

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DEVICE_DIR = build/gds/devices

layout: build/gds/integrator.gds

# Draw the devices with the PDK generators, then place and wire them
build/gds/integrator.gds: layout/integrator.py layout/devices.tcl | setup
	@mkdir -p $(DEVICE_DIR)
	$(PYTHON) layout/integrator.py --devices $(DEVICE_DIR)/devices.txt
	@echo "drawing devices in Magic"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl > $(DEVICE_DIR)/magic.log 2>&1 || { tail -20 $(DEVICE_DIR)/magic.log; exit 1; }
	$(PYTHON) layout/integrator.py

plots: doc/plots/integrator_layout.png datasheet-plots

doc/plots/integrator_layout.png: build/gds/integrator.gds layout/plot.py
	$(PYTHON) layout/plot.py build/gds/integrator.gds $@

# Draw the datasheet's curves from the last sign-off run's model benches and one conv_wave run
PLOT_BLOCKS ?= $(wildcard build/signoff/noniq/spec/model/*/blocks.json)
WAVE_RUN = build/plots/conv_wave
CAP_LOG ?= build/signoff/noniq/spec/model/tt/command.log
datasheet-plots: setup cosim layout
	@test -n "$(PLOT_BLOCKS)" || { echo "no model bench results; run signoff on signoff/noniq.toml first"; exit 1; }
	signoff sim sweeps/convert.toml conv_wave --corner tt --out $(WAVE_RUN)
	$(PYTHON) tools/plots.py --blocks $(PLOT_BLOCKS) --wave-log $(WAVE_RUN)/spec/conv_wave/tt/run.log \
		--cap-log $(CAP_LOG)

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	@echo "installing Python packages"
	@$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

# Run the measurement-code tests and the logic benches
test: setup cosim
	$(PYTHON) -m pytest -q tests
	@$(MAKE) -s logic

# Convert a load from the model and print the counts against ideal (ARGS="--help" lists the options)
convert: setup $(if $(findstring --transistors,$(ARGS)),cosim layout)
	$(PYTHON) tools/convert.py $(ARGS)

# Compare the model with the transistors on several loads at tt, two runs at a time
agreement: setup cosim layout
	$(PYTHON) tools/agreement.py $(ARGS)

# Run the model bench at tt and keep its block figures as the model's defaults
MODEL_BLOCKS_RUN = build/model-blocks
model-blocks: setup cosim layout
	signoff sim signoff/noniq.toml model --corner tt --out $(MODEL_BLOCKS_RUN) | tee $(MODEL_BLOCKS_RUN).log
	@grep -Eq '^model tt:.*agree_counts=' $(MODEL_BLOCKS_RUN).log || { echo "the model bench failed"; exit 1; }
	cp $(MODEL_BLOCKS_RUN)/spec/model/tt/blocks.json model/blocks/tt.json
	@echo "wrote model/blocks/tt.json"

signoff: setup cosim layout
	signoff run signoff/integrator.toml
	signoff run signoff/noniq.toml

clean:
	rm -rf build

# Runs too long for CI, and the range crossings; record the results in doc/sweeps.md
sweeps: setup cosim layout
	status=0; for config in sweeps/long.toml sweeps/capacitive.toml; do signoff run $$config || status=1; done; exit $$status
