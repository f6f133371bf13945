# Build of the first pipeline stage

NGSPICE ?= ngspice

LOGIC_RTL := rtl/mdac_logic.sv rtl/mdac_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/mdac_cosim.so

.PHONY: all logic clean

all: logic

# Logic for d_cosim
logic: $(COSIM_LIB)

# vlnggen names the library after a .v argument, and with .sv sources alone it writes .so and _obj_dir/ into the
# current folder, so we run it in a fresh build/cosim and rename the result. A fresh folder also keeps out a
# stale inputs.h, which makes vlnggen refuse to run. It exits with 0 even when Verilator fails, so the mv is
# what stops make.
$(COSIM_LIB): $(LOGIC_RTL) Makefile
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- -j 2 --top-module mdac_cosim $(abspath $(LOGIC_RTL))
	mv $(COSIM_DIR)/.so $@

clean:
	rm -rf $(COSIM_DIR)
