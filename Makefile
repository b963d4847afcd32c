SIGNOFF ?= signoff
CONFIG := signoff/flusram.toml

.PHONY: all test march logic flow vectors synth signoff devices population crossings picture clean

all: test

# tcltest suite of the measurement and trim scripts
test:
	tclsh tests/all.tcl

# the macro writes and reads a checkerboard at the typical corner
march:
	$(SIGNOFF) sim $(CONFIG) march --corner tt --out build/march
	grep -h "read row\|bits_ok\|trim search" build/march/spec/march/tt/command.log

# control RTL inside the model in Icarus: seeded traffic at tt and ss_cold timing, and the reset test
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt -j 1 --out build/logic
	cat build/logic/spec/logic/tt/command.log

# control RTL through the stock OpenROAD flow, routed, at the clock scaled from ss_cold
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt -j 1 --out build/flow; status=$$?; \
	cat build/flow/spec/flow/tt/command.log; exit $$status

# one vector list on the control RTL in Icarus and on the control and decoder netlists at tt, with the
# order of the enable edges of every cycle compared (not in CI); runs/logic-vectors.rst records a run
vectors: layout
	$(SIGNOFF) sim benches/vectors.toml vectors --corner tt -j 1 --out build/vectors; status=$$?; \
	cat build/vectors/spec/vectors/tt/command.log; exit $$status

# the control RTL through Yosys; the 24 output latches (PA, PB, DQ) must be its only latches, and the
# 24 flops of their held values, the two requests and the cycle state its only flops
synth:
	mkdir -p build/synth
	yosys -q -p "read_slang rtl/flusram_ctrl.sv; synth -top flusram_ctrl; \
		select -assert-count 24 t:\$$_DLATCH*; select -assert-count 28 t:\$$_DFF*; tee -o build/synth/stat.txt stat"
	cat build/synth/stat.txt

# every locked row at every corner
signoff:
	$(SIGNOFF) run $(CONFIG)

# device facts of sg13_lv at 0.5 V (not in CI); doc/devices.png is a copy of the plot
devices:
	tclsh scripts/devices.tcl build/devices
	cp build/devices/devices.png doc/devices.png

# trim search on 50 mismatch samples at tt and at ss (not in CI); runs/trim-population.rst records a run
POPULATION_OUT ?= build/population
population:
	$(SIGNOFF) sim -j 1 $(CONFIG) population --corner tt --out $(POPULATION_OUT)/tt & typical=$$!; \
	$(SIGNOFF) sim -j 1 $(CONFIG) population --corner ss_cold --out $(POPULATION_OUT)/ss_cold; slow=$$?; \
	wait $$typical && test $$slow -eq 0
	cat $(POPULATION_OUT)/tt/spec/population/tt/command.log $(POPULATION_OUT)/ss_cold/spec/population/ss_cold/command.log

# each block's shortest bench at the crossings of the ranges (not in CI); runs/crossings.rst records a run
crossings:
	$(SIGNOFF) sim -j 2 benches/crossings.toml write_margin read_margin replica periphery --out build/crossings
	cat build/crossings/spec/table.md

# the datasheet's plots from the logs of named runs (not in CI), by default those that `make signoff` and the
# column configuration's run leave; doc/trim_codes.png and doc/column_read.png are generated files
PLOT_REPLICA_TT ?= build/signoff/flusram/spec/replica/tt
PLOT_REPLICA_SS_COLD ?= build/signoff/flusram/spec/replica/ss_cold
PLOT_COLUMN_TT ?= build/signoff/flusram_column/spec/column/tt
.PHONY: plots
plots:
	tclsh scripts/plots.tcl $(PLOT_REPLICA_TT) $(PLOT_REPLICA_SS_COLD) $(PLOT_COLUMN_TT)

# the drawn column and replica, from the kit's device generators and standard cells
.PHONY: layout
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/flusram_column.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/flusram_replica.py

# doc/column_layout.png and doc/replica_layout.png from the drawn blocks
picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

clean:
	rm -rf build
