# Sciburst build. `make netlist` netlists the xschem leaves headless (works with an empty HOME) and
# writes the whole amplifier's schematic; `make layout` draws the cell with Magic.
CELLS     := bias inpair summing output pdsw
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
# Layout blocks in the order they are drawn; the top script places and wires them.
BLOCKS    := bias pdsw inpair summing output
VIEW      ?= schematic

.PHONY: all netlist layout test burst crossings datasheet clean
all: netlist layout

netlist: $(NETLISTS) build/netlist/sciburst.spice

# xschem leaves -> build/netlist/CELL.spice; the first line must be the cell's (commented) .subckt
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* VDD VSS' $@ || { echo "netlist $@: no '.subckt $* VDD VSS ...' line"; exit 1; }

# The whole amplifier's schematic (LVS and the simulations of the drawn cell): the five leaves as
# plain subcircuits, then the hand-written top.
build/netlist/sciburst.spice: $(NETLISTS) netlist/sciburst.spice
	{ echo "* Sciburst schematic: the five leaves (netlisted by xschem) and the top; written by make netlist"; \
	  for c in $(CELLS); do sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$$c.spice; done; \
	  cat netlist/sciburst.spice; } > $@
	@test "$$(grep -c '^\.subckt ' $@)" -eq 6 || { echo "netlist $@: expected six subcircuits"; exit 1; }

# Layout: each block's script draws build/layout/sciburst_BLOCK.mag (with its device cells), then
# layout/sciburst.tcl places the blocks and wires them. A script that leaves no cell fails the build.
layout: build/layout/sciburst.mag

build/layout/sciburst.mag: $(BLOCKS:%=layout/%.tcl) layout/draw.tcl layout/centred.tcl layout/sciburst.tcl
	@mkdir -p build/layout
	@for b in $(BLOCKS) sciburst; do \
	  cell=$$( [ $$b = sciburst ] && echo sciburst || echo sciburst_$$b ); rm -f build/layout/$$cell.mag; \
	  echo "magic layout/$$b.tcl"; \
	  ( cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$b.tcl </dev/null >$$b.log 2>&1 ); \
	  test -s build/layout/$$cell.mag || { echo "layout: layout/$$b.tcl wrote no $$cell.mag; see build/layout/$$b.log"; exit 1; }; \
	  if grep -qiE '^(error|.*invalid command|.*can.t read)' build/layout/$$b.log; then echo "layout: errors in build/layout/$$b.log"; grep -iE 'error|invalid command|can.t read' build/layout/$$b.log | head; exit 1; fi; \
	done

# The README's test command: the project's own tests, then the sign-off on every configuration.
test: netlist layout
	python3 -m pytest -q tests
	for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c || exit 1; done

# The main job: the burst cycle at the typical corner, printing its figures.
burst: netlist layout
	signoff sim signoff/sciburst.toml burst --corner tt

# Outside CI: each block's shortest bench at the crossings (benches/crossings.toml), written to
# doc/crossings.md. VIEW=schematic (default) or VIEW=extracted.
crossings: netlist $(if $(filter extracted,$(VIEW)),layout)
	python3 benches/crossings.py $(VIEW)

# Outside CI: the datasheet's plots (doc/plots/*.png and doc/plots/plots.md) from the extraction, at
# most 3 runs at once; runs in build/datasheet/. ONLY=bode,swing,layout makes some of them.
datasheet: netlist layout
	@python3 -c 'import matplotlib, numpy' 2>/dev/null || { echo "datasheet: needs the Python packages matplotlib and numpy (python3 -m pip install matplotlib numpy)"; exit 1; }
	python3 doc/plots/make_plots.py $(if $(ONLY),--only $(ONLY))

clean:
	rm -rf build
