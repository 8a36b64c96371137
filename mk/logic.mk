# logic.mk: the test-mode counter for ngspice's d_cosim (included by the Makefile).
#
#   make logic   builds build/logic/tm_counter.so from rtl/tm_counter.sv (with its one-vector
#                wrapper rtl/tm_counter_cosim.sv) through `ngspice vlnggen` (Verilator).
#
# vlnggen names its output after the first source ending in ".v"; ours end in ".sv", so it
# writes a library with no base name (".so", seen with ngspice 45), renamed here. It refuses
# to run beside a stale inputs.h, and exits 0 even when Verilator fails, so the folder is
# emptied first and the library's presence is the test. Verilator finds the top itself (the
# wrapper is the only module not instantiated). No -march=native anywhere.

LOGIC_DIR  := build/logic
LOGIC_SRC  := rtl/tm_counter.sv rtl/tm_counter_cosim.sv
LOGIC_SO   := $(LOGIC_DIR)/tm_counter.so

.PHONY: logic
logic: $(LOGIC_SO)

$(LOGIC_SO): $(LOGIC_SRC) mk/logic.mk
	rm -rf $(LOGIC_DIR) && mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && ngspice -b -n vlnggen \
	    $(abspath rtl/tm_counter_cosim.sv) $(abspath rtl/tm_counter.sv) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $(LOGIC_DIR)/.so || { cat $(LOGIC_DIR)/vlnggen.log; exit 1; }
	mv $(LOGIC_DIR)/.so $@
