# Logic testbenches, run outside signoff

.PHONY: correction reset

correction:
	tclsh benches/correction.tcl

reset:
	tclsh benches/reset.tcl
