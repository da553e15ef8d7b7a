CONFIG := signoff/cenmir.toml
CORNERS := tt ss_cold ff_hot
comma := ,
space := $(subst ,, )
CORNER ?= tt
SEEDS ?= 40
BLOCK_BENCHES := mirror input follower dac branch level_up level_down comparator bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/trim_sar_cosim.so

.PHONY: all netlists cosim sim corners mc blocks test unit signoff corner-check
all: netlists cosim

netlists: $(NETLISTS)

# xschem comments out the top .subckt line, which plain ngspice runs need
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

# vlnggen names its output after the first .v file
cosim: $(COSIM)
$(COSIM): benches/cosim/trim_sar_cosim.sv rtl/trim_sar.sv
	rm -rf $(@D) && mkdir -p $(@D)
	cp benches/cosim/trim_sar_cosim.sv $(@D)/trim_sar_cosim.v
	cp rtl/trim_sar.sv $(@D)/trim_sar.v
	cd $(@D) && ngspice vlnggen -- --top-module trim_sar_cosim trim_sar_cosim.v trim_sar.v > vlnggen.log 2>&1
	test -f $@

corner-check:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; known corners: $(CORNERS)" >&2; exit 2;; esac

sim: corner-check all
	signoff sim $(CONFIG) frames --corner $(CORNER)

corners: all
	@for bench in frames gain swing lag trim_corner; do signoff sim $(CONFIG) $$bench --corner $(subst $(space),$(comma),$(CORNERS)) || exit 1; done

mc: all
	signoff sim $(CONFIG) trim --corner tt --samples $(SEEDS)

blocks: corner-check netlists
	@for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

unit:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: all unit signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
