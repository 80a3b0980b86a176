# eskdualbandpa

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/eskdualbandpa.toml

.PHONY: test pytest model-test rtl-test rtl-cosim signoff sim sizing probes plots datasheet sweep clean

test: probes pytest model-test rtl-test rtl-cosim extract signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Run the configurations side by side, the bursts' two long runs beside the others' many short ones
signoff:
	@mkdir -p build/signoff_logs
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  case $$name in *_burst) cores=2 ;; pa_core) cores=1 ;; *) cores=5 ;; esac; \
	  echo "make: signoff run -j $$cores $$config"; \
	  ( signoff run -j $$cores $$config > build/signoff_logs/$$name.log 2>&1; echo $$? > build/signoff_logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "make: signoff run $$config"; cat build/signoff_logs/$$name.log; \
	  test "$$(cat build/signoff_logs/$$name.status)" = 0 || status=1; \
	done; exit $$status

# Build and run the model's testbench in Verilator
model-test:
	@mkdir -p build/model_tb
	verilator -f model/verilator.f --Mdir build/model_tb model/eskdualbandpa_model.sv \
	  model/eskdualbandpa_model_tb.sv --top-module eskdualbandpa_model_tb > build/model_tb/verilator.log
	build/model_tb/Veskdualbandpa_model_tb

# Build ramp_ctrl's testbench in Icarus and run every case in tests/cases
rtl-test:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -I rtl -o build/rtl/ramp_ctrl_tb.vvp rtl/ramp_ctrl.sv tests/ramp_ctrl_tb.sv
	ls tests/cases/ramp_ctrl_*.txt > build/rtl/cases.txt
	vvp -n build/rtl/ramp_ctrl_tb.vvp +cases=build/rtl/cases.txt

# Compile ramp_ctrl for d_cosim (simulation="ivlng"), which loads build/rtl/ramp_ctrl.vvp
rtl-cosim:
	@mkdir -p build/rtl
	iverilog -g2012 -I rtl -o build/rtl/ramp_ctrl.vvp rtl/ramp_ctrl.sv

# Sweep the model over supply and input level at every corner, outside CI
sweep: extract
	$(PYTHON) scripts/model_sweep.py

# Run both bands at tt on the extracted core
# signoff sim exits 1 when a row that it prints is missed, so the bench's figure line decides.
sim: extract
	@mkdir -p build/sim
	@for bench in pa_900 pa_1800; do \
	  echo "make: signoff sim $(CONFIG) $$bench --corner tt --samples 0"; \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench > build/sim/$$bench.log 2>&1; \
	  cat build/sim/$$bench.log; \
	  grep -q "^$$bench tt: .*pout_dbm=" build/sim/$$bench.log || { echo "make: $$bench printed no figures" >&2; exit 1; }; \
	done

sizing: extract
	$(PYTHON) scripts/classe.py --core build/extracted/pa_core_merged.spice

probes:
	$(PYTHON) scripts/stress_probes.py
	$(PYTHON) scripts/technique_top.py

plots:
	$(PYTHON) scripts/plot_waveforms.py

# Needs the model sweeps of make sweep. The script also redraws the waveform plots
datasheet: extract layout-png
	$(PYTHON) scripts/datasheet.py

.PHONY: layout extract layout-png
PDK_ROOT ?= /opt/pdk
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout:
	@mkdir -p build/layout && rm -f build/layout/pa_core.gds
	@echo "make: magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pa_core.tcl"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pa_core.tcl < /dev/null | grep -v '^Diagnostic'
	@test -s build/layout/pa_core.gds

# Magic's extraction, with the parallel fingers merged for the whole-circuit benches
extract: layout
	signoff extract signoff/pa_core.toml pa_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/pa_core.spice build/extracted/pa_core_merged.spice

layout-png: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/pa_core.gds doc/pa_core_layout.png --width 1000

clean:
	rm -rf build spec

.PHONY: crossings wires
crossings: extract
	$(PYTHON) scripts/crossings.py

# Run the whole circuit at ss_hot with pa_core's strap resistances, outside CI
wires: extract
	$(PYTHON) scripts/wires.py

# Mode changes of the burst controller and the supplies, run once outside CI
# signoff sim exits 1 when a row that it prints is missed, so each run's figure line decides.
.PHONY: modes bursts
modes: extract rtl-cosim
	@mkdir -p build/modes
	@for run in powerup:tt reset_hold:tt tx_drop:tt vddpa_high:tt_vdd_low vddpa_low:tt_vdd_high; do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  echo "make: signoff sim modes/modes.toml $$bench --corner $$corner --samples 0"; \
	  signoff sim modes/modes.toml $$bench --corner $$corner --samples 0 -j 1 --out build/modes/$$bench > build/modes/$$bench.log 2>&1; \
	  cat build/modes/$$bench.log; \
	  grep -q "^$$bench $$corner: " build/modes/$$bench.log || { echo "make: $$bench printed no figures" >&2; exit 1; }; \
	done

# The burst benches at the corners other than tt, whose figures CI does not hold yet
bursts: extract rtl-cosim
	@mkdir -p build/bursts
	@for bench in burst_900 burst_1800; do \
	  echo "make: signoff sim signoff/eskdualbandpa_burst.toml $$bench --corner ss_hot,ss_cold,ff_cold --samples 0"; \
	  signoff sim signoff/eskdualbandpa_burst.toml $$bench --corner ss_hot,ss_cold,ff_cold --samples 0 --out build/bursts/$$bench > build/bursts/$$bench.log 2>&1; \
	  cat build/bursts/$$bench.log; \
	done

# Pout against the code at tt, and the level table calibrated from it, outside CI
.PHONY: levels
levels: extract
	$(PYTHON) scripts/level_char.py
