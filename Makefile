# views, tests and sign-off of the habcell-margin-sizer cells

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZE_READER = habsize/sizes.tcl

.PHONY: all netlists layout benches test signoff sheet mc-full clean

all: netlists layout benches

netlists: build/netlist/ppn10t.spice

layout: build/layout/ppn10t.gds build/layout/ppn10t_col16.gds build/layout/ppn10t_array8x8.gds

BENCHES = snm snm_check snm_open write_trip node_x write_read levels read_cell read droop stack pattern leak
benches: $(BENCHES:%=build/benches/%.spice)

# bench-only variants of the cell's schematic netlist
VARIANTS = open px_input px_output
$(VARIANTS:%=build/netlist/ppn10t_%.spice): build/netlist/ppn10t_%.spice: build/netlist/ppn10t.spice habsize/variant.tcl
	tclsh habsize/variant.tcl derive $* $< $@

build/netlist/%.spice: xschem/%.sch xschem/%.sym sizes/%.param $(SIZE_READER) xschem/netlist.tcl xschem/xschem.tcl
	tclsh xschem/netlist.tcl $* $@

# Magic exits 0 after a script error, so the GDS itself is the check.
build/layout/%.gds: layout/%.tcl layout/rules.tcl sizes/%.param $(SIZE_READER)
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$<: no GDS written"; exit 1; }

# the column and the array place the bitcell's GDS and read its abstract
ARRAYS = ppn10t_col16 ppn10t_array8x8
$(ARRAYS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/rules.tcl build/layout/ppn10t.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$<: no GDS written"; exit 1; }

build/benches/%.spice: xschem/%_tb.sch xschem/ppn10t.sym xschem/bench.tcl xschem/xschem.tcl
	tclsh xschem/bench.tcl $* $@ $(filter build/netlist/%,$^)

build/benches/snm_open.spice: xschem/ppn10t_open.sym
build/benches/read.spice build/benches/droop.spice: xschem/ppn10t_col16.sym
build/benches/pattern.spice: xschem/ppn10t_array8x8.sym
build/benches/node_x.spice build/benches/write_read.spice: xschem/ppn10t_px.sym \
	build/netlist/ppn10t_px_input.spice build/netlist/ppn10t_px_output.spice

test: netlists layout benches
	tclsh tests/all.tcl
	tclsh tests/all.tcl -testdir tests/sim

signoff: netlists layout benches
	signoff run signoff/ppn10t.toml

# datasheet of the last sign-off run
sheet:
	tclsh bin/habsize sheet ppn10t

# 500 samples a corner on the extracted cell, not run in CI
mc-full: netlists layout benches
	tclsh bin/habsize mc ppn10t -runs 500 -seed 0 -extracted

clean:
	rm -rf build
