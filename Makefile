PDK ?= sky130A
export PDK
ifdef PDK_ROOT
export PDK_ROOT
endif

# xschem stops with status 10 and no message without the kit, so every goal but clean looks for it first
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds $(PDK))
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no $(PDK)/libs.tech)
endif
endif

MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM = xschem -q -x -n -s --rcfile xschem/xschemrc
SIZING = views/eldref_bgr.sizing.yaml
ARRAYS = eldref_pnp_array eldref_res_array
CAPACITORS = eldref_cap_cc eldref_cap_co
CELLS = $(ARRAYS) eldref_opamp eldref_mirror eldref_startup $(CAPACITORS) eldref_bgr
WINDOWS = $(basename $(notdir $(wildcard spec/*.yaml)))
ENGINE = bin/eldref $(wildcard tcl/eldref/*.tcl)

.PHONY: all windows layouts netlists schematics sizing check-sizing test check-layout signoff loop studies crossings clean

all: layouts netlists windows

# sizing

# views/ is written only on request, so that a rebuild never overwrites a committed sizing
sizing:
	@for window in $(WINDOWS); do \
		bin/eldref size spec/$$window.yaml -o views/$$window.sizing.yaml || exit 1; \
	done

# the committed sizings must equal what the engine writes now
check-sizing: $(WINDOWS:%=build/views/%.sizing.yaml)
	@for window in $(WINDOWS); do \
		cmp views/$$window.sizing.yaml build/views/$$window.sizing.yaml || \
			{ echo "views/$$window.sizing.yaml differs from what bin/eldref size writes"; exit 1; }; \
	done

build/views/%.sizing.yaml: spec/%.yaml $(ENGINE)
	@mkdir -p build/views
	bin/eldref size $< -o $@

# A window in spec/ without a sizing stops the build with the command that writes it, since
# make never sizes a window on its own. A sizing that exists passes, so that make -B goes ahead.
views/%.sizing.yaml:
	$(if $(wildcard $@),@true,$(error views/$*.sizing.yaml is missing; write it with bin/eldref size spec/$*.yaml))

# layouts

LAYOUTS = $(ARRAYS) eldref_mirror $(CAPACITORS)

layouts: $(LAYOUTS:%=build/eldref_bgr/gds/%.gds)

# magic exits with status 0 after a tcl error, so the rule looks for its output
build/eldref_bgr/gds/eldref_pnp_array.gds: layout/pnp_array.tcl layout/common.tcl $(SIZING)
	@mkdir -p build/eldref_bgr/gds build/eldref_bgr/mag
	rm -f $@
	$(MAGIC) layout/pnp_array.tcl </dev/null
	test -s $@

build/eldref_bgr/gds/eldref_res_array.gds: layout/res_array.tcl layout/common.tcl $(SIZING)
	@mkdir -p build/eldref_bgr/gds build/eldref_bgr/mag
	rm -f $@
	$(MAGIC) layout/res_array.tcl </dev/null
	test -s $@

build/eldref_bgr/gds/eldref_mirror.gds: layout/mirror.tcl layout/common.tcl $(SIZING)
	@mkdir -p build/eldref_bgr/gds build/eldref_bgr/mag
	rm -f $@
	$(MAGIC) layout/mirror.tcl </dev/null
	test -s $@

# one run of layout/caps.tcl writes both capacitor cells
$(CAPACITORS:%=build/eldref_bgr/gds/%.gds) &: layout/caps.tcl layout/common.tcl $(SIZING)
	@mkdir -p build/eldref_bgr/gds build/eldref_bgr/mag
	rm -f $(CAPACITORS:%=build/eldref_bgr/gds/%.gds)
	$(MAGIC) layout/caps.tcl </dev/null
	for layout in $(CAPACITORS); do test -s build/eldref_bgr/gds/$$layout.gds || exit 1; done

# schematics and netlists

schematics: $(CELLS:%=xschem/%.sch)

xschem/eldref_pnp_array.sch: xschem/pnp_array.tcl $(SIZING)
	tclsh xschem/pnp_array.tcl

xschem/eldref_res_array.sch: xschem/res_array.tcl $(SIZING)
	tclsh xschem/res_array.tcl

# the scripts place labels on the pins they read from the symbols
xschem/eldref_opamp.sch: xschem/opamp.tcl xschem/typeset.tcl xschem/eldref_opamp.sym $(SIZING)
	tclsh xschem/opamp.tcl

xschem/eldref_mirror.sch: xschem/mirror.tcl xschem/typeset.tcl xschem/eldref_mirror.sym $(SIZING)
	tclsh xschem/mirror.tcl

xschem/eldref_startup.sch: xschem/startup.tcl xschem/typeset.tcl xschem/eldref_startup.sym $(SIZING)
	tclsh xschem/startup.tcl

# one script types out both capacitors
$(CAPACITORS:%=xschem/%.sch) &: xschem/caps.tcl xschem/typeset.tcl $(CAPACITORS:%=xschem/%.sym) $(SIZING)
	tclsh xschem/caps.tcl

xschem/eldref_bgr.sch: xschem/bgr.tcl xschem/typeset.tcl $(CELLS:%=xschem/%.sym) $(SIZING)
	tclsh xschem/bgr.tcl

netlists: $(CELLS:%=build/eldref_bgr/netlist/%.spice)

# xschem writes the subcircuits of eldref_bgr's children into the same netlist
CHILDREN = $(filter-out eldref_bgr,$(CELLS))
build/eldref_bgr/netlist/eldref_bgr.spice: $(CHILDREN:%=xschem/%.sch) $(CHILDREN:%=xschem/%.sym)

build/eldref_bgr/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/eldref_bgr/netlist $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) --tcl "set top_is_subckt 1" -o build/eldref_bgr/netlist -N $*.spice $<
	grep -q '^\.subckt $* ' $@

# other windows

# Each window but the default is typed out, drawn and netlisted under build/NAME from its
# own sizing. xschem takes a child's schematic from beside its symbol, so the project's
# symbols are copied beside the window's schematics, which come first on the library path.
OTHER_WINDOWS = $(filter-out eldref_bgr,$(WINDOWS))
SCRIPTS = pnp_array res_array opamp mirror startup caps bgr
WINDOW_SOURCES = $(wildcard layout/*.tcl xschem/*.tcl xschem/*.sym) $(ENGINE) benches/line.sp benches/temp.sp

windows: $(OTHER_WINDOWS:%=build/%/built)

build/%/built: views/%.sizing.yaml spec/%.yaml $(WINDOW_SOURCES)
	rm -rf build/$* && mkdir -p build/$*/xschem build/$*/netlist $(HOME)/.xschem
	for script in $(SCRIPTS); do \
		ELDREF_SIZING=$< ELDREF_SCHEMATICS=build/$*/xschem tclsh xschem/$$script.tcl || exit 1; \
	done
	cp xschem/*.sym build/$*/xschem/
	printf 'source xschem/xschemrc\nset XSCHEM_LIBRARY_PATH %s:$$XSCHEM_LIBRARY_PATH\n' $(CURDIR)/build/$*/xschem > build/$*/xschemrc
	for cell in $(CELLS); do \
		xschem -q -x -n -s --rcfile build/$*/xschemrc --tcl "set top_is_subckt 1; set undo_type memory" \
			-o build/$*/netlist -N $$cell.spice build/$*/xschem/$$cell.sch || exit 1; \
		grep -q "^\.subckt $$cell " build/$*/netlist/$$cell.spice || exit 1; \
	done
	for generator in pnp_array res_array mirror caps; do \
		ELDREF_SIZING=$< ELDREF_BUILD=build/$* $(MAGIC) layout/$$generator.tcl </dev/null; \
	done
	for layout in $(LAYOUTS); do test -s build/$*/gds/$$layout.gds || exit 1; done
	bin/eldref window spec/$*.yaml
	touch $@

# checks and tests

check-layout: $(ARRAYS:%=build/eldref_bgr/mag/%.mag)
	$(MAGIC) checks/guard_ring.tcl </dev/null | tee build/check-layout.out
	grep -q '^PASS guard_ring' build/check-layout.out
	$(MAGIC) checks/resistor_array.tcl </dev/null | tee -a build/check-layout.out
	grep -q '^PASS resistor_array' build/check-layout.out

$(ARRAYS:%=build/eldref_bgr/mag/%.mag): build/eldref_bgr/mag/%.mag: build/eldref_bgr/gds/%.gds

test: all check-sizing
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/eldref_bgr.toml

clean:
	rm -rf build

# loop gain and phase margin of the schematic at every corner and supply end, outside ci
CORNERS = tt ss ff sf fs ss_rlow sf_rlow ff_rhigh

loop: build/eldref_bgr/netlist/eldref_bgr.spice
	@mkdir -p build
	for corner in $(CORNERS); do \
		signoff sim signoff/eldref_bgr.toml loop --schematic --corner $$corner --samples 0 --at vdd=1.4,1.95 \
			| grep '^loop ' || exit 1; \
	done > build/loop.txt.part
	mv build/loop.txt.part build/loop.txt
	cat build/loop.txt

# vref at every crossing of the specification's ranges for each window, and the psrr margin of finding P1, outside ci
crossings: build/eldref_bgr/netlist/eldref_bgr.spice $(OTHER_WINDOWS:%=build/%/built)
	tclsh studies/crossings.tcl

# studies outside ci

# Each study writes into a part file that is renamed only when it exits cleanly, so that a
# failing study fails make instead of hiding behind tee.
studies: build/studies/resistor_tc.out build/studies/loop_step.out build/studies/offset_startup.out build/studies/noise.out \
	build/studies/mismatch_budget.out build/studies/temp_steps.out

build/studies/loop_step.out: studies/loop_step.tcl build/eldref_bgr/netlist/eldref_bgr.spice
	@mkdir -p build/studies
	tclsh studies/loop_step.tcl > $@.part
	mv $@.part $@
	cat $@

build/studies/noise.out: studies/noise.tcl build/eldref_bgr/netlist/eldref_bgr.spice tcl/eldref/ngspice.tcl
	@mkdir -p build/studies
	tclsh studies/noise.tcl > $@.part
	mv $@.part $@
	cat $@

# the temp bench at 5, 2.5 and 1 C steps, design review finding K1, about 6 minutes of one core
build/studies/temp_steps.out: studies/temp_steps.tcl benches/temp.sp build/eldref_bgr/netlist/eldref_bgr.spice
	@mkdir -p build/studies
	tclsh studies/temp_steps.tcl > $@.part
	mv $@.part $@
	cat $@

# about 18 minutes with two workers
build/studies/mismatch_budget.out: studies/mismatch_budget.tcl build/eldref_bgr/netlist/eldref_bgr.spice $(SIZING) $(ENGINE)
	@mkdir -p build/studies
	tclsh studies/mismatch_budget.tcl > $@.part
	mv $@.part $@
	cat $@

# the start-up bench at -40 C and 1.4 V with 0 mV and 3 mV either way at the opamp input, design review finding R6
build/studies/offset_startup.out: studies/offset_startup.tcl benches/startup.tcl $(ENGINE) build/eldref_bgr/netlist/eldref_bgr.spice
	@mkdir -p build/studies
	tclsh studies/offset_startup.tcl > $@.part
	mv $@.part $@
	cat $@

build/studies/models.spice:
	@mkdir -p build/studies
	echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice tt" > $@

build/studies/%.out: studies/%.sp build/studies/models.spice
	ngspice -b $< > $@ 2>&1
	grep '^temp = ' $@
