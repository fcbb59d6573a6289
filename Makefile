PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEM ?= xschem
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := pfd cp_int cp_prop filt vco div bias wcmp outbuf
SCH := $(CELLS:%=xschem/%.sch)
NETLISTS := $(SCH:xschem/%.sch=build/xschem/%.spice)
CORNER ?= tt

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || (echo "no .subckt $* in $@" && false)

build/xschem/div.spice: xschem/tspc23.sch xschem/tspc23.sym

# drawn oscillator
# the old GDS is removed first, so that a script that stops early cannot leave a stale one
layout: build/layout/vco.gds

build/layout/vco.gds: $(wildcard layout/*)
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vco.tcl < /dev/null > vco.log 2>&1 \
	  || (tail -20 vco.log && false)
	@test -s $@ || (tail -20 $(@D)/vco.log && echo "magic wrote no $@" && false)

layout-png: build/layout/vco.gds
	$(PYTHON_EXE) doc/layout_png.py

loop: netlists layout
	signoff sim signoff/niptac.toml loop --corner $(CORNER) --out build/sim/loop

# the whole transistor core for 300 cycles at tt, ss and ff side by side, outside CI (40 to 70 minutes of CPU each)
loop-full: netlists layout
	@mkdir -p build/sim
	status=0; pids=; for corner in tt ss ff; do \
	  signoff sim signoff/niptac.toml loop_full --corner $$corner --out build/sim/loop_full_$$corner \
	    > build/sim/loop_full_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; tail -n 2 build/sim/loop_full_*.log; exit $$status

jitter: netlists layout
	signoff sim signoff/niptac.toml jitter_est --corner $(CORNER) --out build/sim/jitter_$(CORNER)

logic:
	signoff sim signoff/niptac.toml logic --corner tt --out build/sim/logic

# jitter estimate over the envelope at each corner and temperature, outside CI (about 1,700 to 3,300 CPU seconds a
# run); a run that fails leaves its folder without an estimate, and the table shows it as failed
JITTER_RUNS := $(foreach corner,tt ss ff,$(foreach temp,-40 27 125,build/jitter_envelope/$(corner)_$(temp)/finished))

jitter-envelope: $(JITTER_RUNS)
	$(PYTHON_EXE) doc/jitter_envelope.py build/jitter_envelope doc/jitter_envelope.rst

build/jitter_envelope/%/finished: netlists layout
	@mkdir -p $(@D)
	signoff sim signoff/niptac.toml jitter_envelope --corner $(word 1,$(subst _, ,$*)) --at temp=$(word 2,$(subst _, ,$*)) \
	  --out $(@D) > $(@D).log 2>&1 || true
	touch $@

bench-%: netlists layout
	@mkdir -p build/sim
	signoff sim signoff/niptac.toml $* --corner $(CORNER) --out build/sim/$*

# fits that the logic bench loads, stamped with the sources they came from; make -j2 fits runs two corners at once
fits: fit-tt fit-ss fit-ff
	python3 -m niptac.fits install build/sim/fit_tt build/sim/fit_ss build/sim/fit_ff

fit-%: netlists layout
	rm -rf build/sim/fit_$*
	signoff sim signoff/niptac.toml fit --corner $* --out build/sim/fit_$*

# crossings of the specification's ranges, outside CI; two runs at a time, then the loop alone
CROSSINGS := ss_cold ff_hot ff_passives_high ss_passives_low
CROSSING_BENCHES := wcmp div pfd cp_int cp_prop bias bias_vcm buffer vco
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(bench)_$(crossing)) vco_drawn_$(crossing))
CROSSING_LOOPS := $(CROSSINGS:%=loop_%)

CROSSING_SOURCES := $(NETLISTS) build/layout/vco.gds $(wildcard benches/*.sp signoff/*.toml spice/*.sp) \
  $(filter-out niptac/crossings.py,$(wildcard niptac/*.py))

# run name, configuration, bench, crossing; a failed run still leaves its status, which the table shows
define crossing_run
build/crossings/$(1).status: $(CROSSING_SOURCES) $(2)
	@mkdir -p build/crossings
	@printf 'config %s\nbench %s\ncrossing %s\n' $(2) $(3) $(4) > $$@.part
	-/usr/bin/time -a -o $$@.part -f 'exit %x user %U system %S' \
	  signoff sim -j 1 $(2) $(3) --corner $(4) --out build/crossings/$(1) > build/crossings/$(1).log 2>&1
	mv $$@.part $$@
endef
$(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES) loop,\
  $(eval $(call crossing_run,$(bench)_$(crossing),crossings/niptac.toml,$(bench),$(crossing)))))
$(foreach crossing,$(CROSSINGS),$(eval $(call crossing_run,vco_drawn_$(crossing),crossings/vco.toml,vco,$(crossing))))

crossings: netlists layout
	$(MAKE) -j2 $(CROSSING_RUNS:%=build/crossings/%.status)
	$(MAKE) -j1 $(CROSSING_LOOPS:%=build/crossings/%.status)
	python3 -m niptac.crossings build/crossings doc/crossings.rst $(CROSSING_RUNS) $(CROSSING_LOOPS)

test:
	python3 -m pytest -q tests

# logic through the stock OpenROAD flow, sky130hd, into build/flow/orfs, with the flow bench's figures
flow:
	python3 -m niptac.flow --out build/flow

clean:
	rm -rf build

.PHONY: all netlists layout layout-png loop loop-full jitter jitter-envelope logic fits crossings test clean
.PHONY: flow
