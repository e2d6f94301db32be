# Sciburst build. `make netlist` netlists the xschem leaves headless (works with an empty HOME).
CELLS     := bias inpair summing output pdsw
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test signoff burst clean
all: netlist

netlist: $(NETLISTS)

# xschem leaves -> build/netlist/CELL.spice; the first line must be the cell's (commented) .subckt
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* VDD VSS' $@ || { echo "netlist $@: no '.subckt $* VDD VSS ...' line"; exit 1; }

# The README's test command: the project's own tests, then the sign-off on every configuration.
test: netlist
	python3 -m pytest -q tests
	for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c || exit 1; done

# The main job: the burst cycle at the typical corner, printing its figures.
burst: netlist
	signoff sim signoff/sciburst.toml burst --corner tt

clean:
	rm -rf build
