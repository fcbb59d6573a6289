PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEM ?= xschem
CELLS := pfd cp_int cp_prop filt vco div bias wcmp outbuf
SCH := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCH:xschem/%.sch=build/xschem/%.spice)
CORNER ?= tt

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || (echo "no .subckt $* in $@" && false)

loop: netlists
	python3 -m niptac.loop --corner $(CORNER) --transistors

bench-%: netlists
	signoff sim signoff/niptac.toml $* --corner $(CORNER) --out build/sim/$*

test:
	python3 -m pytest -q tests

clean:
	rm -rf build

.PHONY: all netlists loop test clean
