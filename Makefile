# TDI accumulator column: netlists, logic and benches

BLOCKS := ota bias sampler hold_cell cb_bank comparator driver
NETLISTS := $(BLOCKS:%=build/netlist/%.spice) build/netlist/hold_array.spice
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all netlist rtl layout extracted clean
all: netlist rtl layout extracted

netlist: $(NETLISTS)

# xschem comments out the top .subckt; restore it so the column can include the cell
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.raw.spice xschem/$*.sch
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@rm -f build/netlist/$*.raw.spice

# the array's schematic: the hand-written array around the hold cell's netlist
build/netlist/hold_array.spice: spice/hold_array.spice build/netlist/hold_cell.spice
	cat $^ > $@

# the hold array drawn by Magic; the device cells land beside it
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/hold_array.mag

build/layout/hold_array.mag: layout/hold_array.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/hold_array.tcl $$PWD < /dev/null > magic.log 2>&1
	@grep -q "Writing 'hold_array'" build/layout/magic.log || { echo "magic wrote no hold_array"; exit 1; }

# the array's netlist for the column's runs: Magic's extraction, as signoff writes it, with each
# transistor's identical fingers written once with m= (layout/merge_fingers.py says why)
extracted: build/extracted/hold_array_merged.spice

build/extracted/hold_array_merged.spice: build/layout/hold_array.mag layout/merge_fingers.py build/netlist/hold_array.spice
	signoff extract signoff/hold_array.toml hold_array
	python3 layout/merge_fingers.py build/extracted/hold_array.spice $@

rtl: build/rtl/tdi_ctrl.vvp

build/rtl/tdi_ctrl.vvp: rtl/tdi_ctrl.sv rtl/tdi_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s tdi_ctrl_cosim -o $@ $^

clean:
	rm -rf build

# the stock ORFS flow of the sequencer, with its violations and corner slack
.PHONY: flow
flow:
	bash flow/run.sh

# the project's test command, as CI runs it
.PHONY: test unit signoff
test: all unit signoff

unit:
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# pictures of the drawn array for the docs
.PHONY: pictures
pictures: layout
	cd build/layout && $(MAGIC) ../../layout/write_gds.tcl < /dev/null > gds.log 2>&1
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/hold_array.gds -rd out=doc

# matplotlib for the plots; CI does not need it
.PHONY: plot-tools
plot-tools:
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q --disable-pip-version-check matplotlib

# the column at typical, and a picture of its TDI frame
.PHONY: frame
frame: all plot-tools
	signoff sim signoff/tdi_column.toml column --corner typ
	python3 benches/plot_frame.py build/signoff/tdi_column.sim.column doc/tdi_frame.png

# the datasheet's plots from the folder of a whole sign-off run
RUN ?= build/signoff/tdi_column
.PHONY: datasheet-plots
datasheet-plots: plot-tools
	python3 benches/plot_frame.py $(RUN) doc/tdi_frame.png
	python3 benches/plot_corners.py $(RUN) doc/corners.png
	python3 benches/plot_trim.py $(RUN) doc/trim_typ.png --corner typ
	python3 benches/plot_trim.py $(RUN) doc/trim_slow_hot.png --corner slow_hot

# the trial-memory run at the other locked corners, outside CI for its length; results go to the design notes
MEMORY_CORNERS := slow_cold slow_hot fast_hot
.PHONY: memory-corners
memory-corners: all
	@for corner in $(MEMORY_CORNERS); do \
	  signoff sim signoff/tdi_column.toml memory --corner $$corner | grep -E "^row|^memory"; \
	done

# the short bench of every block once at the crossed corners, outside CI; results go to the design notes
CROSSED := slow_cold_high fast_hot_low slow_cold_fast_passives fast_hot_slow_passives
.PHONY: crossed
crossed: all
	@for bench in loop settle noise comparator memory; do for corner in $(CROSSED); do \
	  signoff sim benches/crossed_corners.toml $$bench --corner $$corner | grep -E "^row|^$$bench"; \
	done; done
