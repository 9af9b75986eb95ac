XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST := build/netlist
ANALOG := woltam_bias woltam_vtoi woltam_idc woltam_fbarray woltam_gro
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ff_hot

.PHONY: all netlists sim check test signoff gro noise clean

all: netlists

netlists: $(ANALOG:%=$(NETLIST)/%.spice)

# xschem exits 1 without ~/.xschem, and runs started together can cut a netlist short
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o $(abspath $(NETLIST)) $<
	@grep -q '^\.subckt $*' $@

sim: netlists
	tclsh scripts/sim.tcl

test: netlists
	tclsh tests/all.tcl

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

gro: netlists
	@for corner in $(CORNERS); do \
		signoff sim signoff/woltam.toml gro --corner $$corner > build/gro_$$corner.log || exit 1; \
		echo "$$corner $$(grep -oE '[ ,](k|i_ref_ua|edges_after_reset)=[^,]*' build/gro_$$corner.log | tr -d ',' | tr '\n' ' ')"; \
	done

noise: netlists
	signoff sim signoff/woltam.toml noise --corner tt | grep -oE 'vtoi_uvrms=[^,]*'

clean:
	rm -rf build
