MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES = $(wildcard lib/*.tcl) $(wildcard catalogue/*.tcl) scripts/build.tcl

CHARACT = charact/tables.tcl charact/device.sp charact/rc_corners.sh charact/rc_corners.sp charact/corners.tcl lib/rules.tcl signoff/lna.limits.toml \
	charact/noise_params.tcl charact/input_unit.tcl charact/gate_resistance.tcl benches/noise_params.sp charact/passives.tcl

LNA = blocks/lna/schematic.tcl blocks/lna/lna.sizing blocks/lna/bias.tcl lib/views.tcl

.PHONY: all views gds test tests check-layout signoff signoff-extracted charact sizing lna lna-state allowance parasitics crossings layout-png couplings wake-plot clean

all: build/.views build/.lna build/.lna_layout gds build/rtl/sequencer.so build/rtl/sequencer.vvp

# views of every catalogue cell
build/.views: $(SOURCES)
	rm -rf build/mag build/spice build/lef build/sym
	$(MAGIC) scripts/build.tcl
	touch $@

# the LNA's SPICE view and symbol beside the cells' views, its viewing schematic in build/lna
build/.lna: build/.views $(LNA)
	tclsh blocks/lna/schematic.tcl --out build
	touch $@

# The LNA layout (build/mag/lna.mag, flat), its LEF and the list of its rings. Magic exits 0
# after a script error, so the generator's last line must be there too.
build/.lna_layout: build/.views blocks/lna/layout.tcl blocks/lna/lna.sizing blocks/lna/schematic.tcl blocks/lna/bias.tcl $(SOURCES)
	rm -f build/mag/lna.mag build/mag/lna.rings build/lef/lna.lef
	$(MAGIC) blocks/lna/layout.tcl </dev/null >build/lna_layout.out 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || ! grep -q "^layout: lna written" build/lna_layout.out; then \
		tail -n 20 build/lna_layout.out; \
		exit 1; \
	fi
	touch $@

gds: build/.views build/.lna_layout scripts/gds.tcl
	rm -rf build/gds
	$(MAGIC) scripts/gds.tcl

# the sequencer for the wake bench: a shared library for d_cosim by ngspice's Verilator script,
# and an Icarus image for the same model's VPI route
build/rtl/sequencer.so: blocks/lna/rtl/sequencer.v
	mkdir -p build/rtl
	rm -rf build/rtl/sequencer.so build/rtl/sequencer_obj_dir
	cd build/rtl && ngspice vlnggen ../../blocks/lna/rtl/sequencer.v >vlnggen.log 2>&1; \
		if [ ! -s sequencer.so ]; then tail -n 20 vlnggen.log; exit 1; fi

build/rtl/sequencer.vvp: blocks/lna/rtl/sequencer.v
	mkdir -p build/rtl
	iverilog -g2005 -o $@ $<

# copy the built views over the committed ones
views: build/.views build/.lna build/.lna_layout
	for kind in mag spice lef sym; do \
		rm -f views/$$kind/*.$$kind; \
		cp build/$$kind/*.$$kind views/$$kind/; \
	done
	cp build/lna/lna.sch blocks/lna/lna.sch

# the LNA's SPICE view, symbol and viewing schematic, written over the committed ones
lna:
	tclsh blocks/lna/schematic.tcl

# device tables per corner, one ngspice thread per run, spread over the cores
charact: build/charact/.tables

# and the noise parameters of one LNA input unit at tt and ss 85 C
build/charact/.tables: $(CHARACT)
	rm -rf build/charact
	tclsh charact/tables.tcl
	bash charact/rc_corners.sh >build/charact/rc_corners.txt
	tclsh charact/passives.tcl
	for corner in tt ss_hot; do \
		tclsh charact/noise_params.tcl --unit --corner $$corner >build/charact/input_unit_$$corner.txt || exit 1; \
		grep -E "^(fmin_db|rn_ohm|zopt_re_ohm|zopt_im_ohm) =" build/charact/input_unit_$$corner.txt | sed "s/^/input unit, $$corner: /"; \
	done
	touch $@

# the LNA's chosen point, blocks/lna/lna.sizing, and its report in build/lna
sizing: build/charact/.tables
	tclsh blocks/lna/sizing.tcl

tests: build/charact/.tables
	tests/run

# Ring closure and tap pitch, pins on the routing grid, centroids and dummies, then the LNA's listed
# rings and its pins at the cell edge. Magic exits 0 after a script error, so each check must also
# print its count line with no failure.
check-layout: build/.views build/.lna_layout
	@for check in ring grid centroid; do \
		$(MAGIC) lib/checks/$$check.tcl </dev/null >build/check-$$check.out 2>&1; \
		status=$$?; \
		grep "^$$check: " build/check-$$check.out; \
		if [ $$status -ne 0 ] || ! grep -q "^$$check: [1-9][0-9]* cells checked, 0 failed$$" build/check-$$check.out; then \
			tail -n 5 build/check-$$check.out; \
			exit 1; \
		fi; \
	done
	@for check in ring:rings grid:cells; do \
		name=$${check%%:*}; \
		RFC_BLOCK=lna $(MAGIC) lib/checks/$$name.tcl </dev/null >build/check-$$name-lna.out 2>&1; \
		status=$$?; \
		grep "^$$name: " build/check-$$name-lna.out; \
		if [ $$status -ne 0 ] || ! grep -q "^$$name: [1-9][0-9]* $${check#*:} checked, 0 failed$$" build/check-$$name-lna.out; then \
			tail -n 5 build/check-$$name-lna.out; \
			exit 1; \
		fi; \
	done

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/lna.toml
	signoff run signoff/lna_schematic.toml

# every row on the LNA layout's extraction at the eleven corners, which CI has no time for
signoff-extracted: all
	signoff run signoff/lna_extracted.toml

# the LNA's DC state after a long power-down, where the wake bench starts
lna-state:
	tclsh blocks/lna/pd_state.tcl

# the couplings inside the LNA's MOS rows, from signoff extract, for the allowance
couplings: build/.views
	bash blocks/lna/couplings.sh

# the schematic with the wiring allowance at the corners and crossings, against its margins
allowance: build/rtl/sequencer.so
	tclsh blocks/lna/allowance.tcl

# the wiring of the layout's "rc" extraction per net against the allowance, from the netlist
# that signoff/lna.toml writes
LNA_NETLIST = build/signoff/lna-layout/netlists/lna.spice
PARASITICS_REPORT = build/lna/parasitics.txt
parasitics:
	python3 blocks/lna/parasitics.py --netlist $(LNA_NETLIST) --out $(PARASITICS_REPORT)

# the ac and noise benches on the layout's extraction at the corner crossings
CROSSINGS = ff_hot_low_vdd ff_cold_rc_high ff_hot_rc_high ss_cold_rc_low ss_hot_rc_low
crossings: all
	for corner in $(CROSSINGS); do \
		for bench in ac noise; do \
			signoff sim blocks/lna/crossings.toml $$bench --corner $$corner || exit 1; \
		done; \
	done

# a picture of the LNA layout for the notes, with the kit's layer colours; the klayout
# module is in the EDA Python
PYTHON_EXE ?= python3
layout-png: gds
	$(PYTHON_EXE) scripts/layout_png.py build/gds/lna.gds build/lna/lna_layout.png

# the wake bench at tt and CORNER, per-cycle gain, bias nodes and enables in build/lna/wake_*.png
CORNER = sf_hot
wake-plot: build/rtl/sequencer.so
	python3 benches/wake_plot.py --corner $(CORNER)

# The wake bench on the extraction takes about 12 minutes a corner, so CI runs it at the two
# slowest corners there (169.5 and 168.4 ns in the signoff run of 2026-12-23), and signoff
# sim fails the stage when the row misses at either.
WAKE_CORNERS = sf_hot,ff_hot

# Each stage prints its wall time, and the first stage to fail stops the run.
test:
	@bash scripts/stage.sh build $(MAKE) --no-print-directory all
	@bash scripts/stage.sh tests $(MAKE) --no-print-directory tests
	@bash scripts/stage.sh check-layout $(MAKE) --no-print-directory check-layout
	@bash scripts/stage.sh signoff-primitives signoff run signoff/primitives.toml
	@bash scripts/stage.sh signoff-lna signoff run signoff/lna.toml
	@bash scripts/stage.sh parasitics $(MAKE) --no-print-directory parasitics
	@bash scripts/stage.sh signoff-lna-schematic signoff run signoff/lna_schematic.toml
	@bash scripts/stage.sh wake-extracted signoff sim signoff/lna_extracted.toml wake --corner $(WAKE_CORNERS)

clean:
	rm -rf build
