# Logic through the stock ORFS flow, sign-off timing and its layout picture

.PHONY: flow flow-png

# The model reads the tap-clock latencies committed in flow/tap_latency.txt.
flow:
	env -u SIGNOFF_DIR tclsh flow/flow.tcl
	cp build/flow/tap_latency.txt flow/tap_latency.txt

flow-png:
	$(or $(PYTHON_EXE),python3) flow/layout_png.py build/flow
