# sunward-rx

TCLSH ?= tclsh

.PHONY: lane blocks test pytest signoff channel plots

lane:
	$(TCLSH) scripts/sim.tcl lane tt

blocks:
	$(TCLSH) scripts/sim.tcl blocks tt

test:
	$(TCLSH) scripts/test.tcl

pytest:
	$(TCLSH) scripts/test.tcl --only-units

signoff:
	$(TCLSH) scripts/signoff.tcl

channel:
	$(TCLSH) scripts/channel.tcl

plots:
	$(TCLSH) scripts/plots.tcl
