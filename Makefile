CONFIG := signoff/cenmir.toml
CORNERS := tt ss_cold ff_hot
comma := ,
space := $(subst ,, )
CORNER ?= tt
SEEDS ?= 40
RECORD_SEEDS ?= 20
BLOCK_BENCHES := mirror input follower dac branch level_up level_down comparator bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/trim_sar_cosim.so
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/mirror_core.gds
# every cell with a drawing script of its own in layout/
DRAWN := $(filter $(CELLS),$(basename $(notdir $(wildcard layout/*.py))))
GDS := $(DRAWN:%=build/layout/%.gds)
# drawing modules shared by the cell scripts
LAYOUT_MODULES := $(filter-out $(DRAWN:%=layout/%.py) layout/picture.py,$(wildcard layout/*.py))
# drawn cells that hold an isolbox, which Magic can't extract
ISOLBOX_CELLS := follower
ISOLBOX_NETLISTS := $(ISOLBOX_CELLS:%=build/isolbox/%.spice)
# the pixel's configuration, then each drawn cell's own; the crossings run outside CI
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) signoff/cenmir.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))

CROSSINGS := ff_hot_low,sf_hot_low,ss_hot_low,ss_cold_high,ss_cold_bcs,ff_hot_wcs
# the trimmed lag row sets 85 C, so its runs give each crossing's own temperature again
HOT_CROSSINGS := ff_hot_low,sf_hot_low,ss_hot_low,ff_hot_wcs
COLD_CROSSINGS := ss_cold_high,ss_cold_bcs
CROSSING_JOBS ?= 5

PLOTS := build/plots
SWING_CORNERS := tt,ss_cold,ff_hot

.PHONY: modes model records flow plots crossings all netlists cosim sim corners mc blocks test unit signoff corner-check layout drc lvs pex picture logic
all: netlists cosim layout $(ISOLBOX_NETLISTS)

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

# every row is printed, a missed one too, so the summary records the failures
# at the specification's 20 Mfps; the pixel benches would also run their mode rows without --at
crossings: all
	@mkdir -p build/crossings
	@{ for bench in frames gain swing lag hdr; do \
	  signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 --at mode=20 -j $(CROSSING_JOBS) --out build/crossings/$$bench | grep '^row '; \
	done; for bench in $(BLOCK_BENCHES); do \
	  signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings/$$bench | grep '^row '; \
	done; \
	signoff sim signoff/crossings.toml lag_trimmed --corner $(HOT_CROSSINGS) --samples 0 --at temp=85 -j $(CROSSING_JOBS) --out build/crossings/lag_trimmed_hot | grep '^row '; \
	signoff sim signoff/crossings.toml lag_trimmed --corner $(COLD_CROSSINGS) --samples 0 --at temp=0 -j $(CROSSING_JOBS) --out build/crossings/lag_trimmed_cold | grep '^row '; \
	} | tee build/crossings/summary.txt

# the frame-rate modes' benches at every corner, printed whether met or not
MODE_BENCHES := frames gain swing lag trim_corner
modes: all
	@mkdir -p build/modes
	@for mode in 10 50; do for bench in $(MODE_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(subst $(space),$(comma),$(CORNERS)) --at mode=$$mode -j 3 \
	    --out build/modes/$$bench-$$mode | grep "^row [a-z0-9_]*_$${mode}mfps"; \
	done; signoff sim $(CONFIG) noise --corner tt --at mode=$$mode --out build/modes/noise-$$mode \
	  | grep "^row [a-z0-9_]*_$${mode}mfps"; done | tee build/modes/summary.txt

# the model: one corner through its block runs, and its longer records at tt from mismatch samples
model: corner-check all
	signoff sim $(CONFIG) model --corner $(CORNER)

records: all
	rm -rf build/records && mkdir -p build/records
	signoff sim $(CONFIG) model --corner tt --samples $(RECORD_SEEDS) -j 3 --out build/records/model > build/records/model.log
	signoff sim $(CONFIG) comparator --corner tt --samples $(RECORD_SEEDS) -j 3 --out build/records/comparator > build/records/comparator.log
	python3 -m cenmir.records build/records/model build/records/comparator --plots doc/plots | tee build/records/summary.txt

# trim_sar through the stock OpenROAD flow (ORFS) into build/flow, then its violations and slacks
flow:
	python3 flow/run.py build/flow

unit:
	python3 -m pytest -q tests

# trim logic bench and reset test
logic:
	python3 -m cenmir.logic build/logic

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all unit signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

# Magic can't extract an isolbox, so a cell with one is simulated from Magic's netlist with the isolboxes
# that the kit's KLayout deck finds, their tubs on VDD through the PCell's contact ring
build/isolbox/%.spice: build/layout/%.gds build/netlist/%.spice layout/extract.tcl cenmir/netlist.py
	$(MAKE) --no-print-directory pex-$* lvs-$*
	@mkdir -p $(@D)
	python3 -m cenmir.netlist build/pex/$*/$*.spice --deck build/lvs/$*/$*_extracted.cir --tub VDD > $@.part
	mv $@.part $@

# drawn cells, each from its own script and netlist
layout: $(GDS)
# the kit's PCell library writes its preprocessed modules under TMPDIR by fixed names, so each KLayout run
# gets a folder of its own: two at once (make -j, or signoff's fault builds in their copies) broke each other
build/layout/%.gds: layout/%.py $(LAYOUT_MODULES) cenmir/netlist.py build/netlist/%.spice
	@mkdir -p $(@D) build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/$*.py -rd netlist=build/netlist/$*.spice -rd output=$@

drc: $(DRAWN:%=drc-%)
lvs: $(DRAWN:%=lvs-%)
pex: $(DRAWN:%=pex-%)

# a cell is not a finished tile, so the density rules are left to the level above
drc-%: build/layout/%.gds
	rm -rf build/drc/$* && mkdir -p build/drc/$*
	python3 $(KLAYOUT_TECH)/tech/drc/run_drc.py --path $< --topcell $* --run_dir build/drc/$* \
	  --mp 1 --density_thr 1 --no_density > build/drc/$*/run.log 2>&1 || true
	@grep -h "Number of DRC errors" build/drc/$*/*.log || { echo "drc: no error count in build/drc/$*" >&2; exit 1; }
	@grep -q "Number of DRC errors for maximum rule set: 0$$" build/drc/$*/*.log || { echo "drc: $* has violations, see build/drc/$*" >&2; exit 1; }
	@! grep -h "Violated rules" build/drc/$*/run.log || { echo "drc: $* has violations, see build/drc/$*" >&2; exit 1; }
	@grep -q "DRC Check Passed" build/drc/$*/run.log || { echo "drc: no pass line in build/drc/$*/run.log" >&2; exit 1; }

# run_lvs.py exits 0 on a mismatch, so its outcome line is read instead
lvs-%: build/layout/%.gds build/netlist/%.spice
	rm -rf build/lvs/$* && mkdir -p build/lvs/$*
	python3 -m cenmir.netlist build/netlist/$*.spice > build/lvs/$*/$*.source.spice
	python3 $(KLAYOUT_TECH)/tech/lvs/run_lvs.py --layout $< --netlist build/lvs/$*/$*.source.spice \
	  --topcell $* --run_dir build/lvs/$* > build/lvs/$*/run.log 2>&1 || true
	@grep -q "Outcome .*PASS (netlists match)" build/lvs/$*/run.log || { echo "lvs: $* does not match, see build/lvs/$*/run.log" >&2; exit 1; }
	@echo "lvs: $* netlists match"

pex-%: build/layout/%.gds
	rm -rf build/pex/$* && mkdir -p build/pex/$*
	cd build/pex/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl ../../layout/$*.gds $* flat.spice > extract.log 2>&1
	sed 's/$*_flat/$*/' build/pex/$*/flat.spice > build/pex/$*/$*.spice
	@awk '/^C/ { value = $$4; scale = 1; if (value ~ /f$$/) scale = 1; else if (value ~ /p$$/) scale = 1000; \
	  sub(/[fp]$$/, "", value); cap[$$2] += value * scale; cap[$$3] += value * scale; count++ } \
	  END { if (!count) { print "pex: no capacitance extracted" > "/dev/stderr"; exit 1 } \
	  for (net in cap) if (net !~ /^a_/ && net !~ /^(w_|m1_)/) printf "$* %-8s %7.2f fF\n", net, cap[net] }' build/pex/$*/$*.spice | sort

# datasheet plots at 20 Mfps; each bench gets a folder of its own, since --out empties it first
# a missed row still leaves its runs; the plots script fails on a run that is missing
plots: all
	signoff sim $(CONFIG) frames --corner tt --at mode=20 --out $(PLOTS)/frames -j 2 \
	  || echo "plots: frames missed a row, plotted as it ran"
	signoff sim $(CONFIG) swing --corner $(SWING_CORNERS) --at mode=20 --out $(PLOTS)/swing -j 3 \
	  || echo "plots: swing missed a row, plotted as it ran"
	signoff sim $(CONFIG) lag --corner tt --at mode=20 --out $(PLOTS)/lag -j 2 \
	  || echo "plots: lag missed a row, plotted as it ran"
	signoff sim $(CONFIG) trim_corner --corner tt --at mode=20 --out $(PLOTS)/trim_corner -j 2 \
	  || echo "plots: trim_corner missed a row, plotted as it ran"
	signoff sim $(CONFIG) trim --corner tt --samples $(SEEDS) --out $(PLOTS)/trim -j 6 \
	  || echo "plots: trim missed a row, plotted as it ran"
	python3 doc/plots.py --out doc/plots --swing-corners $(SWING_CORNERS) --samples $(SEEDS) \
	  $(PLOTS)/frames $(PLOTS)/swing $(PLOTS)/lag $(PLOTS)/trim_corner $(PLOTS)/trim

# the pixel's cells in signal order, then the column's bias cell
PICTURE_GDS := $(foreach cell,mirror_core input_stage reset_clamp branch_10f branch_50f branch_100f trim_dac follower strongarm level_up level_down bias,$(filter build/layout/$(cell).gds,$(GDS)))
picture: $(GDS)
	@mkdir -p build/tmp/picture
	TMPDIR=$(abspath build/tmp/picture) KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/picture.py -rd gds=$(CORE_GDS) -rd output=doc/mirror_core_layout.png
	TMPDIR=$(abspath build/tmp/picture) KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/picture.py -rd gds=$(subst $(space),$(comma),$(PICTURE_GDS)) -rd output=doc/drawn_cells.png
