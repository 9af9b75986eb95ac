# the layout script and the plot need a python with KLayout's module
PYTHON_EXE ?= python3
export PYTHON_EXE
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist
ANALOG := woltam_bias woltam_vtoi woltam_idc woltam_fbarray woltam_gro
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ff_hot
CORE := woltam_bias woltam_vtoi woltam_idc woltam_fbarray
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout plot sim check test signoff gro noise crossings sine clean

all: netlists layout

netlists: $(ANALOG:%=$(NETLIST)/%.spice)

# xschem exits 1 without ~/.xschem, and runs started together can cut a netlist short
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o $(abspath $(NETLIST)) $<
	@grep -q '^\.subckt $*' $@

# the LVS references leave out the schematics' estimated wire loads, which the drawn wiring replaces
layout: netlists
	@mkdir -p build/layout/schematic
	@for cell in $(CORE); do sed '/ cparasitic /d' $(NETLIST)/$$cell.spice > build/layout/schematic/$$cell.spice; done
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { echo "layout: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE" >&2; exit 1; }
	@rm -f $(CORE:%=build/layout/%.gds)
	@# magic stops a script at its first error and then reads the commands on stdin
	echo 'exit 1' | magic -dnull -noconsole -rcfile $(MAGICRC) layout/woltam_core.tcl > build/layout/magic.log 2>&1 \
		|| { tail -n 3 build/layout/magic.log >&2; echo "layout: magic failed, see build/layout/magic.log" >&2; exit 1; }
	@for cell in $(CORE); do test -s build/layout/$$cell.gds || { echo "layout: no build/layout/$$cell.gds" >&2; exit 1; }; done

# doc/woltam_core.png, committed
plot: layout
	$(PYTHON_EXE) layout/plot.py

sim: netlists layout
	tclsh scripts/sim.tcl

test: netlists
	tclsh tests/all.tcl

# the test-mode bench runs one of its five levels on signoff's core and the others on spare tokens that the
# three corners share, each only while fewer ngspice runs go on the machine than it has cores
# (benches/testmode.tcl), so the tokens bound the test-mode runs and the idle cores decide
TESTMODE_SPARE ?= 12

# signoff's jobs, one ngspice run each: as many as the machine's cores, so that no more runs go at once
SIGNOFF_JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

signoff: netlists layout
	@for config in $(CONFIGS); do WOLTAM_SPARE_CORES=$(TESTMODE_SPARE) signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

check: test signoff

gro: netlists layout
	@for corner in $(CORNERS); do \
		signoff sim signoff/woltam.toml gro --corner $$corner > build/gro_$$corner.log || exit 1; \
		echo "$$corner $$(grep -oE '[ ,](k|steps_max|q_ref_ratio|i_ref_ua|edges_after_reset)=[^,]*' build/gro_$$corner.log | tr -d ',' | tr '\n' ' ')"; \
	done

noise: netlists layout
	signoff sim signoff/woltam.toml noise --corner tt | grep -oE '(vtoi|array|total)_uvrms=[^,]*'

# once before the corners close, outside CI
crossings: netlists
	signoff sim crossings/woltam_crossings.toml gro startup timing vtc fvf cascode fbarray --out build/crossings

# tt, -6 dBFS sine over 256 measured clocks, about an hour of one core
sine: netlists layout
	tclsh scripts/sine.tcl

clean:
	rm -rf build
