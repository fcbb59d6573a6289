PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEM ?= xschem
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

loop: netlists
	signoff sim signoff/niptac.toml loop --corner $(CORNER) --out build/sim/loop

loop-full: netlists
	signoff sim signoff/niptac.toml loop_full --corner $(CORNER) --out build/sim/loop_full

jitter: netlists
	signoff sim signoff/niptac.toml jitter_est --corner $(CORNER) --out build/sim/jitter_$(CORNER)

logic:
	signoff sim signoff/niptac.toml logic --corner tt --out build/sim/logic

bench-%: netlists
	@mkdir -p build/sim
	signoff sim signoff/niptac.toml $* --corner $(CORNER) --out build/sim/$*

# fits that the logic bench loads, stamped with the sources they came from; make -j2 fits runs two corners at once
fits: fit-tt fit-ss fit-ff
	python3 -m niptac.fits install build/sim/fit_tt build/sim/fit_ss build/sim/fit_ff

fit-%: netlists
	rm -rf build/sim/fit_$*
	signoff sim signoff/niptac.toml fit --corner $* --out build/sim/fit_$*

test:
	python3 -m pytest -q tests

clean:
	rm -rf build

.PHONY: all netlists loop loop-full jitter logic fits test clean
