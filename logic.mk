# bocage calibration logic co-simulation library

LOGIC_ROOT := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_BUILD := $(LOGIC_ROOT)/build
LOGIC_SOURCES := $(LOGIC_ROOT)/rtl/bocage_cal_cosim.v $(LOGIC_ROOT)/rtl/bocage_cal.sv
LOGIC_LIBRARY := $(LOGIC_BUILD)/bocage_cal_cosim.so

.PHONY: cosim
cosim: $(LOGIC_LIBRARY)

# Build in a scratch folder, because vlnggen works in the current folder and
# stops on a stale inputs.h there. The .v wrapper comes first, since vlnggen
# names the library after the first .v file it is given.
# --x-initial-edge lets an rst_n that starts low reset the logic at time zero,
# as the asynchronous reset does in silicon. The library is renamed into place,
# so a simulation that has it loaded never sees it rewritten.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES) $(LOGIC_ROOT)/logic.mk
	@echo "building $@"
	rm -rf $(LOGIC_BUILD)/bocage_cal
	mkdir -p $(LOGIC_BUILD)/bocage_cal
	cd $(LOGIC_BUILD)/bocage_cal && ngspice -b vlnggen -- --top-module bocage_cal_cosim --x-initial-edge \
		$(LOGIC_SOURCES) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(LOGIC_BUILD)/bocage_cal/bocage_cal_cosim.so || { cat $(LOGIC_BUILD)/bocage_cal/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	cp $(LOGIC_BUILD)/bocage_cal/bocage_cal_cosim.so $@.new
	mv $@.new $@
