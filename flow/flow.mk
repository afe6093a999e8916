# Logic through the stock ORFS flow, sign-off timing and its layout picture

.PHONY: flow flow-png

flow:
	env -u SIGNOFF_DIR tclsh flow/flow.tcl

flow-png:
	$(or $(PYTHON_EXE),python3) flow/layout_png.py build/flow
