# Real-number model testbench, built by Verilator

MODEL_RTL := rtl/nave_tally_pkg.sv rtl/nave_tally_counter.sv rtl/nave_tally_raw.sv \
  rtl/nave_tally_horner_step.sv rtl/nave_tally_correction.sv rtl/nave_tally_logic.sv \
  rtl/model/nave_tally_core_model.sv rtl/model/nave_tally_model_bench.sv

.PHONY: model
model: build/model/nave_tally_model_bench

# The tap clocks are driven from forked processes, which Verilator reports as
# several drivers of one variable.
build/model/nave_tally_model_bench: $(MODEL_RTL) rtl/model.mk
	rm -rf build/model/work
	mkdir -p build/model/work
	verilator --binary --timing --timescale 1ns/1fs -O2 -Wno-fatal -Wno-MULTIDRIVEN --top-module nave_tally_model_bench \
	  -Mdir build/model/work -o nave_tally_model_bench $(MODEL_RTL) > build/model/verilator.log 2>&1 \
	  || { tail -30 build/model/verilator.log; exit 1; }
	mv build/model/work/nave_tally_model_bench $@

# Records too long for CI, on the model of each corner: a model testbench run for
# the parameters and fits, then scripts/records.tcl, then the datasheet plots.
RECORD_CORNERS := tt slow_cold fast_hot

.PHONY: records plots

records: model netlists layout extracted
	@for corner in $(RECORD_CORNERS); do \
	  rm -rf build/records/$$corner; mkdir -p build/records/$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/records/$$corner/run \
	    > build/records/$$corner/run.log 2>&1 || { tail -5 build/records/$$corner/run.log; exit 1; }; \
	  tclsh scripts/records.tcl build/records/$$corner/run/spec/model/$$corner build/records/$$corner || exit 1; \
	done

plots:
	gnuplot -c scripts/plots.gp build/records doc
