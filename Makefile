SIGNOFF ?= signoff
CONFIG := signoff/flusram.toml

.PHONY: all test march signoff devices clean

all: test

# tcltest suite of the measurement and trim scripts
test:
	tclsh tests/all.tcl

# the macro writes and reads a checkerboard at the typical corner
march:
	$(SIGNOFF) sim $(CONFIG) march --corner tt --out build/march
	grep -h "read row\|bits_ok\|trim search" build/march/spec/march/tt/command.log

# every locked row at every corner
signoff:
	$(SIGNOFF) run $(CONFIG)

# device facts of sg13_lv at 0.5 V (not in CI); doc/devices.png is a copy of the plot
devices:
	tclsh scripts/devices.tcl build/devices
	cp build/devices/devices.png doc/devices.png

clean:
	rm -rf build
