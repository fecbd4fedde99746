# emejit: the commands of the specification.
#   make netlist            leaf cells (xschem) and the logic (Yosys) into build/
#   make sim CORNER=tt      the sndr bench through signoff sim (tt, ss or ff); BENCH=pm1 for another bench
#   make mc                 the offset bench over its 30 mismatch samples
#   make test               pytest, then the sign-off runs of int1 and of the whole emejit
#   make accuracy           sndr at CORNER with the project's tolerances and ten times tighter (outside CI)
#   make crossings          the blocks' short benches at the crossing corners, the loop at 0 dBFS (outside CI)
#   make layout             int1 drawn by Magic into build/layout/int1.gds
#   make drc lvs pex        int1's checks through signoff/int1.toml
#   make model CORNER=tt    the real-number model's bench at a corner
#   make sjnr JITTER=100p   the model's in-band SJNR against OSR, plain sampler and emejit (doc/sjnr-osr.png)
#   make datasheet          doc/datasheet.md from the result files of the sign-off runs
#   make ctrl_bench         the logic's Icarus testbench and reset test, RTL and netlist (build/tb)
#   make ctrl_flow          the logic's netlist through the stock ORFS flow, placed and routed (build/flow)
CORNER ?= tt
BENCH  ?= sndr
# The kit's xschemrc and ngspice start-up follow PDK; this machine's default names another kit.
export PDK := ihp-sg13g2
SIGNOFF ?= signoff
CONFIG  := signoff/emejit.toml
CELLS   := ota cmfb tgate gboost nswitch phasegen pginv pgnand2 pgnor2 pgdly pgdrv pgtimer bias
XSCHEM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
CTRL_NETLIST    := build/rtl/emejit_ctrl.spice
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
INT1_GDS   := build/layout/int1.gds
INT1_CONFIG := signoff/int1.toml
INT1_PEX   := build/layout/int1.pex.spice

.PHONY: netlist prereq sim mc test accuracy crossings plots layout drc lvs pex ctrl_bench ctrl_flow model sjnr datasheet clean

netlist: $(XSCHEM_NETLISTS) $(CTRL_NETLIST)

# Everything that signoff/emejit.toml names, and the packages that the post scripts import:
# every target that simulates depends on it, so that it runs on a fresh clone.
PYDEPS := build/pydeps.stamp
prereq: netlist $(INT1_GDS) $(INT1_PEX) $(PYDEPS)

$(PYDEPS): requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# xschem needs ~/.xschem to exist in a fresh HOME; undo in memory lets many runs start at once.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(abspath $(@D)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >$@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n "IS MISSING" $@ || { echo "xschem could not find a symbol in $*"; rm -f $@; exit 1; }
	@# signoff supplies every listed cell once: drop the copies xschem writes of the cells a cell uses
	@awk -v keep="$*" -v cells="$(CELLS)" 'BEGIN { n = split(cells, c, " "); for (i = 1; i <= n; i++) listed[c[i]] = 1 } \
	  tolower($$1) == ".subckt" { drop = ($$2 != keep && ($$2 in listed)) } \
	  !drop { print } tolower($$1) == ".ends" { drop = 0 }' $@ > $@.tmp && mv $@.tmp $@

# The logic: Yosys maps rtl/emejit_ctrl.sv to the kit's sg13g2 standard cells (typical
# Liberty), and rtl/json2spice.py writes it as one SPICE file with the kit cells' subcircuits.
$(CTRL_NETLIST): rtl/emejit_ctrl.sv rtl/json2spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/emejit_ctrl.yosys.log \
	  -p 'read_liberty -lib $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib' \
	  -p 'read_slang rtl/emejit_ctrl.sv' -p 'synth -flatten -top emejit_ctrl' \
	  -p 'dfflibmap -liberty $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib' \
	  -p 'abc -liberty $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib' \
	  -p 'opt_clean -purge' -p 'check -assert' -p 'stat' -p 'write_json $(@D)/emejit_ctrl.json'
	python3 rtl/json2spice.py $(@D)/emejit_ctrl.json emejit_ctrl \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

sim: prereq
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

mc: prereq
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30

# The README's test command: the measurement code's tests, then the sign-off runs of int1 and emejit.
# SIGNOFF OPEN exits 0 (all that fails is listed in signoff/pending, printed after it).
test: prereq
	python3 -m pytest -q tests
	$(SIGNOFF) run $(INT1_CONFIG)
	$(SIGNOFF) run $(CONFIG)
	@echo "---- signoff/pending: open rows and unbuilt parts ----"
	@cat signoff/pending

# Design review R4: the two sndr runs side by side, each in its own run folder.
accuracy: prereq
	python3 bench/variants.py accuracy
	$(SIGNOFF) sim $(CONFIG) sndr --corner $(CORNER) > build/accuracy/sndr.$(CORNER).log 2>&1 & \
	$(SIGNOFF) sim build/accuracy/accuracy.toml sndr --corner $(CORNER) > build/accuracy/tight.$(CORNER).log 2>&1; \
	wait $$!; grep -h "^sndr $(CORNER):" build/accuracy/sndr.$(CORNER).log build/accuracy/tight.$(CORNER).log

# Crossings of the corner ranges, and the whole loop at full scale (design review P5).
CROSS_CORNERS := slow_fastpass,fast_slowpass,fast_hot_lowvdd,slow_hot
CROSS_BENCHES := pm1 pm2 switches phasegen dump noise
# One run folder a bench (a run empties its folder); int1_gain is in int1's own configuration.
crossings: prereq
	python3 bench/variants.py crossings
	{ for b in $(CROSS_BENCHES); do echo crossings $$b $(CROSS_CORNERS); done; \
	  echo int1_crossings int1_gain $(CROSS_CORNERS); echo crossings fullscale ss,ff; } | \
	  xargs -P 4 -L 1 sh -c '$(SIGNOFF) sim build/crossings/$$0.toml $$1 --corner $$2 --out build/crossings/$$1 \
	    > build/crossings/$$1.log 2>&1'
	grep -h "^row\|^[a-z0-9]* [a-z_]*:" build/crossings/*.log

# The PNG plots of doc/, from the run folders that signoff sim or signoff run left in build/signoff.
plots:
	PYTHONPATH=bench python3 doc/plots.py build/signoff

# The first integrator's layout: Magic draws it from layout/int1.tcl, then the rppd
# resistors get the EXTBlock layer that Magic leaves out of its GDS.

layout: $(INT1_GDS)

$(INT1_GDS): layout/int1.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl </dev/null >$(@D)/int1.magic.log 2>&1
	@! grep -n "^Error" $(@D)/int1.magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { tail -20 $(@D)/int1.magic.log; echo "magic wrote no $@"; exit 1; }
	python3 layout/extblock.py $@

drc: $(INT1_GDS)
	$(SIGNOFF) run $(INT1_CONFIG) --only drc

lvs: $(INT1_GDS) netlist
	$(SIGNOFF) run $(INT1_CONFIG) --only lvs

# Capacitance-only extraction: int1.wiring_fF, judged on the merged netlist below
pex: $(INT1_GDS) netlist
	$(SIGNOFF) run $(INT1_CONFIG) --only pex -v

# Magic's netlist of int1 with its fingers merged into multi-finger devices (layout/pexmerge.py);
# signoff/int1.toml signs off on this netlist and signoff/emejit.toml simulates it
# (signoff extract reads a copy of int1's configuration without the extracted key, which names
# the file that this rule writes)
$(INT1_PEX): $(INT1_GDS) layout/pexmerge.py spice/int1.spice $(XSCHEM_NETLISTS) $(INT1_CONFIG)
	sed '/^extracted = /d' $(INT1_CONFIG) > build/layout/int1.magic.toml
	$(SIGNOFF) extract build/layout/int1.magic.toml int1
	python3 layout/pexmerge.py build/extracted/int1.spice $@

# The logic's command benches, as signoff/emejit.toml runs them, on the netlist of make netlist
ctrl_bench: $(CTRL_NETLIST)
	SIGNOFF_NETLIST=$(CTRL_NETLIST) sh tb/run.sh

ctrl_flow: $(CTRL_NETLIST)
	SIGNOFF_NETLIST=$(CTRL_NETLIST) sh flow/run.sh

# The real-number model at a corner: its block runs, the model's figures, and at tt the whole loop
# on transistors beside them.
model: prereq
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# In-band SJNR of the plain sampler and of emejit against OSR at JITTER (typical), and its plot.
JITTER ?= 100p
sjnr: prereq
	python3 bench/variants.py sjnr $(JITTER)
	$(SIGNOFF) sim build/sjnr/sjnr.toml sjnr --corner tt --out build/sjnr/run
	PYTHONPATH=bench python3 doc/plots.py sjnr build/sjnr/run doc/sjnr-osr.png

# doc/datasheet.md and its two-tone plot from the result files of a sign-off run (make test's by
# default), int1's sign-off and the SJNR sweep (make sjnr)
RUN   ?= build/signoff/emejit
INT1  ?= build/signoff/int1
SJNR  ?= build/sjnr/run
LABEL ?= the signoff runs in build/
datasheet:
	PYTHONPATH=bench python3 doc/datasheet.py $(RUN) $(INT1) $(SJNR) "$(LABEL)"

clean:
	rm -rf build spec
