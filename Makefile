CELLS := mistack_tap_1 mistack_fill_1 mistack_fill_2 mistack_inv_1 mistack_buf_2 mistack_buf_4 mistack_tiehi mistack_tielo mistack_isonand_1 mistack_dff_1 mistack_dff_ds_1
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/mistack.toml
JOBS := $(shell nproc)

generator = $(wildcard cells/*/$(1).tcl)
schematic = $(wildcard cells/*/$(1).sch) $(wildcard cells/*/$(1).sym)
model = $(wildcard cells/*/$(1).v)

LAYOUT_LIB := $(wildcard layout/*.tcl) tech/template.tcl flow/layout.tcl

.PHONY: all views test unit signoff clean
.SECONDEXPANSION:

all: $(CELLS:%=build/cdl/%.cdl) $(CELLS:%=build/layout/mag/%.mag) \
     build/layout/lef/mistack_site.lef $(CELLS:%=build/verilog/%.v) build/extracted/.done \
     build/block/shift32.gds build/block/netlist/shift32.v build/block/netlist/shift32_kit.v build/char/.done \
     build/extracted/kit.done build/block/timing.rpt

build/cdl/%.cdl: $$(call schematic,%) flow/cdl.tcl
	tclsh flow/cdl.tcl -out build/cdl $*

build/layout/mag/%.mag: $$(call generator,%) $(LAYOUT_LIB)
	@mkdir -p build/layout/log
	MISTACK_CELL=$* MISTACK_OUT=build/layout $(MAGIC) flow/layout.tcl > build/layout/log/$*.log 2>&1 \
		|| { tail -5 build/layout/log/$*.log; exit 1; }

build/layout/lef/mistack_site.lef: flow/site.tcl tech/template.tcl
	tclsh flow/site.tcl $@

build/verilog/%.v: $$(call model,%) flow/verilog.tcl build/char/.done
	tclsh flow/verilog.tcl $* build/verilog build/char/specify

# characterisation: every cell at both corners into build/char/lib, with the specify blocks
# the cells' LEF, which give the Liberty areas, come with their .mag
build/char/.done: build/extracted/.done $(wildcard char/*.tcl) tech/template.tcl $(CELLS:%=build/layout/mag/%.mag)
	rm -rf build/char
	tclsh char/char.tcl -j $(JOBS) build/char
	touch $@

build/extracted/.done: $(CELLS:%=build/cdl/%.cdl) $(CELLS:%=build/layout/mag/%.mag)
	signoff extract $(CONFIG) $(CELLS)
	touch $@

# the kit's cells of the sleepleak and blocksleep testbenches, of the leakage deck's check against
# the kit's Liberty (tests/char_leakage.test) and of the always-on comparison (study/always_on.tcl)
KIT_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__buf_2 \
	sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__lpflow_inputiso1p_1
build/extracted/kit.done: build/extracted/.done
	signoff extract $(CONFIG) $(KIT_CELLS)
	touch $@

build/block/netlist/shift32.v build/block/netlist/shift32_kit.v &: block/netlist.tcl
	@mkdir -p build/block/netlist
	tclsh block/netlist.tcl build/block/netlist/shift32.v build/block/netlist/shift32_kit.v

build/block/shift32.odb: block/shift32.v block/flow.tcl $(CELLS:%=build/layout/mag/%.mag) build/layout/lef/mistack_site.lef
	@mkdir -p build/block
	openroad -exit block/flow.tcl > build/block/flow.log 2>&1 || { tail -20 build/block/flow.log; exit 1; }
	@grep "^flow: done" build/block/flow.log

# clock skew and slack of the routed block, from its extracted wiring
build/block/timing.rpt: build/block/shift32.odb build/char/.done block/timing.tcl
	openroad -exit block/timing.tcl > $@ 2>&1 || { tail -20 $@; rm -f $@; exit 1; }

build/block/shift32.gds: build/block/shift32.odb block/gds.tcl
	$(MAGIC) block/gds.tcl > build/block/gds.log 2>&1 || { tail -5 build/block/gds.log; exit 1; }

# copy the built views over the committed ones
views: all
	cp build/cdl/*.cdl views/cdl/
	cp build/layout/mag/*.mag views/mag/
	cp build/layout/lef/*.lef views/lef/
	cp build/verilog/*.v views/verilog/
	mkdir -p views/lib
	cp build/char/lib/*.lib views/lib/
	cp build/block/netlist/shift32.v block/shift32.v
	cp build/block/netlist/shift32_kit.v block/shift32_kit.v

# both run even when the first fails, so one CI pass reports everything
test: all
	status=0; \
	tclsh tests/all.tcl || status=1; \
	tclsh block/check.tcl $(CONFIG) block/shift32.v || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

unit: all
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
