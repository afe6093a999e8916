# Logic for ngspice d_cosim, built by Verilator through vlnggen

COSIM_RTL := rtl/nave_tally_pkg.sv rtl/nave_tally_counter.sv rtl/nave_tally_raw.sv \
  rtl/nave_tally_horner_step.sv rtl/nave_tally_correction.sv rtl/nave_tally_logic.sv \
  rtl/cosim/nave_tally_cosim.sv

.PHONY: cosim
cosim: build/cosim/nave_tally_cosim.so

# vlnggen refuses to run beside an old inputs.h and names its library after the
# first .v file it is given, so it works in an emptied folder on a .v link to the
# wrapper. ngspice exits with 0 even when the script stops early.
build/cosim/nave_tally_cosim.so: $(COSIM_RTL) rtl/cosim.mk
	rm -rf build/cosim/work
	mkdir -p build/cosim/work
	ln -s $(abspath rtl/cosim/nave_tally_cosim.sv) build/cosim/work/nave_tally_cosim.v
	cd build/cosim/work && ngspice vlnggen -- --top-module nave_tally_cosim \
	  $(abspath $(filter-out rtl/cosim/%,$(COSIM_RTL))) nave_tally_cosim.v \
	  < /dev/null > vlnggen.log 2>&1
	@test -s build/cosim/work/nave_tally_cosim.so || { tail -20 build/cosim/work/vlnggen.log; exit 1; }
	mv build/cosim/work/nave_tally_cosim.so $@
