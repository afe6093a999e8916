# Logic testbench around the core model, run outside signoff

.PHONY: logic-bench

logic-bench:
	tclsh benches/logic_bench.tcl
