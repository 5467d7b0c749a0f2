# sunward-rx

TCLSH ?= tclsh

.PHONY: setup lane blocks test pytest signoff channel agcfit plots strobe_sweep wireload crossed flow cputable trimlane

setup:
	$(TCLSH) scripts/setup.tcl

lane: setup
	$(TCLSH) scripts/sim.tcl lane tt

blocks: setup
	$(TCLSH) scripts/sim.tcl blocks tt

test: setup
	$(TCLSH) scripts/test.tcl

pytest: setup
	$(TCLSH) scripts/test.tcl --only-units

signoff: setup
	$(TCLSH) scripts/signoff.tcl

channel: setup
	$(TCLSH) scripts/channel.tcl

agcfit: setup
	$(TCLSH) scripts/agcfit.tcl $(if $(LOW_DB),--low-db $(LOW_DB)) $(if $(RANGE_DB),--range-db $(RANGE_DB)) \
		$(if $(TAPER_DB),--taper-db $(TAPER_DB)) $(if $(TAPER_CODES),--taper-codes $(TAPER_CODES))

plots: setup
	$(TCLSH) scripts/plots.tcl $(if $(RUN),--run $(RUN)) $(if $(NAME),--name "$(NAME)")

wireload: setup
	$(TCLSH) scripts/wireload.tcl --jobs $(or $(JOBS),3)

crossed: setup
	$(TCLSH) scripts/crossed.tcl --jobs $(or $(JOBS),2) $(if $(CROSSINGS),--crossings $(CROSSINGS)) \
		$(if $(BENCHES),--benches $(BENCHES)) $(if $(RESULTS),--results $(RESULTS))

trimlane: setup
	$(TCLSH) scripts/trimlane.tcl $(if $(OFFSET_RUN),--offset-run $(OFFSET_RUN))

strobe_sweep: setup
	$(TCLSH) scripts/strobe_sweep.tcl

flow:
	$(TCLSH) flow/flow.tcl $(or $(RUN),build/flow)

cputable: setup
	$(TCLSH) scripts/cputable.tcl $(or $(RUN),build/signoff/lane)
