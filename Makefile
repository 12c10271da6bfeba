# views, tests and sign-off of the habcell-margin-sizer cells

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZE_READER = habsize/sizes.tcl

.PHONY: all netlists layout benches test signoff clean

all: netlists layout benches

netlists: build/netlist/ppn10t.spice

layout: build/layout/ppn10t.gds

benches: build/benches/snm.spice build/benches/snm_check.spice

build/netlist/%.spice: xschem/%.sch xschem/%.sym sizes/%.param $(SIZE_READER) xschem/netlist.tcl xschem/xschem.tcl
	tclsh xschem/netlist.tcl $* $@

# Magic exits 0 after a script error, so the GDS itself is the check.
build/layout/%.gds: layout/%.tcl sizes/%.param $(SIZE_READER)
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$<: no GDS written"; exit 1; }

build/benches/%.spice: xschem/%_tb.sch xschem/ppn10t.sym xschem/bench.tcl xschem/xschem.tcl
	tclsh xschem/bench.tcl $* $@

test:
	tclsh tests/all.tcl

signoff: netlists layout benches
	signoff run signoff/ppn10t.toml

clean:
	rm -rf build
