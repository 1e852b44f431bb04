PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/sky130A
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist kit clean test frame signoff layout

all: netlist kit sequencer patterns layout

# measurement scripts and the pattern generator
test: patterns
	tclsh tests/run.tcl

# one whole-pixel frame at the typical corner, printing the edge bit (PATTERN=1 to 10)
PATTERN ?= 1
frame: all
	signoff sim signoff/ashlit.toml frames --corner tt --at pattern=$(PATTERN)

signoff: all
	signoff run signoff/ashlit.toml

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --no_x --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

kit: build/kit/buffers.spice

# the array-edge line buffer, cut from the kit's cell netlist so that decks stay small
build/kit/buffers.spice: $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
	@mkdir -p $(@D)
	sed -n '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/p' $< > $@
	@test -s $@

clean:
	rm -rf build

.PHONY: patterns

patterns: benches/patterns.spice

benches/patterns.spice: tests/cases/patterns scripts/patterns.tcl
	tclsh scripts/patterns.tcl $< $@

.PHONY: sequencer

sequencer: build/sequencer/sequencer_cosim.so

# vlnggen names the library after the first .v file and writes it into the working folder
build/sequencer/sequencer_cosim.so: rtl/sequencer_cosim.v rtl/sequencer.sv
	@rm -rf $(@D)
	@mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath $^)
	@test -s $@

# drawn cells: one Magic Tcl script a cell, run from build/layout so that device subcells land there
MAGICRC := $(KIT)/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@

# the shortest bench of each block at the crossings of the specification's ranges, outside CI (about 10 minutes on 4 cores)
CROSSINGS := ss_1v7_0c,ff_1v7_70c,ss_1v9_70c,ff_1v9_0c,tt_rc_high,tt_rc_low
CROSS_SIM  = signoff sim crossings/crossings.toml --corner $(CROSSINGS) --samples 0 -j 4

.PHONY: crossings

crossings: all
	$(CROSS_SIM) memory_loop comparator_loop powerdown --out build/crossings/blocks
	$(CROSS_SIM) memory_error --at iin=2.5e-8 --out build/crossings/memory
	$(CROSS_SIM) wakeup --at iin=1e-8 --out build/crossings/wakeup
	$(CROSS_SIM) frames --at pattern=10 --out build/crossings/frames
	tclsh scripts/crossings.tcl build/crossings > build/crossings/summary.md
	cat build/crossings/summary.md

# the pixel places the leaves as the leaf scripts wrote them
build/layout/pixel.gds: $(addprefix build/layout/,$(addsuffix .gds,$(filter-out pixel,$(LAYOUTS))))
