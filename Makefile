# the environment may name another kit, so the kit is set here
override PDK := ihp-sg13g2
export PDK
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

# cells whose schematic is not drawn yet stand in signoff/pending
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.DELETE_ON_ERROR:

.PHONY: all netlists stimulus signoff test check clean

all: netlists stimulus signoff

netlists: $(NETLISTS)

# xschem refuses to start without its user folder, and an empty HOME has none
$(HOME)/.xschem:
	mkdir -p $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym | $(HOME)/.xschem
	mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/xschem -N $*.spice $<
	test -s $@
	! grep -n "IS MISSING" $@

stimulus: build/bench/prbs7.inc

build/bench/prbs7.inc: measure/prbs.py
	mkdir -p build/bench
	$(PYTHON) -m measure.prbs --out $@

signoff: netlists stimulus
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

check: netlists stimulus test signoff

clean:
	rm -rf build
