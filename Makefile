# emejit: the commands of the specification.
#   make netlist            leaf cells (xschem) and the logic (Yosys) into build/
#   make sim CORNER=tt      the sndr bench through signoff sim (tt, ss or ff)
#   make mc                 the offset bench over its 30 mismatch samples
#   make test               pytest, then the whole sign-off run
CORNER ?= tt
# The kit's xschemrc and ngspice start-up follow PDK; this machine's default names another kit.
export PDK := ihp-sg13g2
SIGNOFF ?= signoff
CONFIG  := signoff/emejit.toml
CELLS   := ota cmfb tgate phasegen bias
XSCHEM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
CTRL_NETLIST    := build/rtl/emejit_ctrl.spice

.PHONY: netlist sim mc test plots layout drc lvs pex model sjnr datasheet clean

netlist: $(XSCHEM_NETLISTS) $(CTRL_NETLIST)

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

sim: netlist
	$(SIGNOFF) sim $(CONFIG) sndr --corner $(CORNER)

mc: netlist
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30

# The README's test command: the measurement code's tests, then the whole sign-off run.
# SIGNOFF OPEN exits 0 (all that fails is listed in signoff/pending, printed after it).
test: netlist
	python3 -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	@echo "---- signoff/pending: open rows and unbuilt parts ----"
	@cat signoff/pending

# The PNG plots of docs/, from the run folders that signoff sim or signoff run left in build/signoff.
plots:
	python3 docs/plots.py build/signoff

# Not built yet: each exits non-zero naming its row in signoff/pending.
layout drc lvs pex:
	@echo "make $@: not built yet, see signoff/pending row int1-layout (the drawn first integrator, step 2)"; exit 1
model:
	@echo "make model: not built yet, see signoff/pending row model (the real-number model, step 3)"; exit 1
sjnr:
	@echo "make sjnr: not built yet, see signoff/pending row model (the SJNR sweep runs on the model, step 3)"; exit 1
datasheet:
	@echo "make datasheet: not built yet, see signoff/pending row datasheet (step 3)"; exit 1

clean:
	rm -rf build spec
