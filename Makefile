# the environment may name another kit, so the kit is set here
override PDK := ihp-sg13g2
export PDK
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

# every command runs with the project's own Python environment first on PATH,
# because signoff runs posts and command benches with the first python3 it finds
VENV := $(CURDIR)/build/venv
VENV_STAMP := build/venv/requirements.txt
PYTHON := $(VENV)/bin/python3
ifeq ($(filter $(VENV)/bin,$(subst :, ,$(PATH))),)
export PATH := $(VENV)/bin:$(PATH)
endif
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

# cells whose schematic is not drawn yet stand in signoff/pending
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.DELETE_ON_ERROR:

# the stamp is a copy of the requirements that were installed
$(VENV_STAMP): requirements.txt
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

.PHONY: all netlists stimulus model layout signoff test check crossings plots plot-figures long-prbs clean FORCE

all: netlists stimulus model layout signoff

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

model: build/model/patra.osdi

build/model/patra.osdi: model/patra.va
	mkdir -p build/model
	openvaf-r $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	test -s $@

# the drawn core; its picture in doc/ is committed
layout: build/layout/patra_core.gds doc/patra_core_layout.png

build/layout/patra_core.gds: layout/patra_core.tcl layout/rhigh_layers.py | $(VENV_STAMP)
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/patra_core.tcl > magic.log 2>&1 \
		|| { cat build/layout/magic.log; exit 1; }
	test -s $@
	$(PYTHON) layout/rhigh_layers.py $@

doc/patra_core_layout.png: build/layout/patra_core.gds layout/plot.py | $(VENV_STAMP)
	$(PYTHON) layout/plot.py $< $@

stimulus: build/bench/prbs7.inc build/bench/prbs7_symbols.inc build/bench/prbs7_half.inc

build/bench/prbs7.inc: measure/prbs.py | $(VENV_STAMP)
	mkdir -p build/bench
	$(PYTHON) -m measure.prbs --out $@

build/bench/prbs7_symbols.inc: measure/prbs.py | $(VENV_STAMP)
	mkdir -p build/bench
	$(PYTHON) -m measure.prbs --symbols --out $@

build/bench/prbs7_half.inc: measure/prbs.py | $(VENV_STAMP)
	mkdir -p build/bench
	$(PYTHON) -m measure.prbs --half-rate --out $@

# signoff passes a deck whose model card ngspice only warned about, so its logs are searched here
NGSPICE_WARNINGS := Model issue|unrecognized parameter

signoff: netlists stimulus model layout $(VENV_STAMP)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
		logs=build/signoff/$$(basename $$config .toml); \
		test -d $$logs || { echo "signoff left no logs in $$logs"; exit 1; }; \
		if grep -rEl --include='*.log' "$(NGSPICE_WARNINGS)" $$logs; then \
			echo "ngspice warned of a model card in the runs above"; exit 1; \
		fi; \
	done

test: $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

# crossing runs, outside CI
CROSSING_CORNERS := slow_cold_lowres slow_hot_lowres fast_hot_lowsupply fast_cold_highres fast_hot_highres
CROSSING_BENCHES := ac dc loop startup ocl_dc pd low_ac eye
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=build/crossings/$(corner)/%.log))

crossings: netlists stimulus layout build/crossings/summary.txt

build/crossings/summary.txt: $(CROSSING_LOGS)
	@for corner in $(CROSSING_CORNERS); do \
		echo "$$corner"; \
		for bench in $(CROSSING_BENCHES); do \
			grep -e "^$$bench $$corner: " -e "^row " build/crossings/$$corner/$$bench.log | sed 's/^/  /'; \
		done; \
	done > $@
	cat $@

# signoff sim exits 0 on a deck that prints nothing, so each log must hold a figure
build/crossings/%.log: $(NETLISTS) build/bench/prbs7.inc build/layout/patra_core.gds FORCE | $(VENV_STAMP)
	mkdir -p $(@D)
	signoff sim signoff/crossings.toml $(notdir $*) --corner $(notdir $(@D)) --out build/crossings/$* > $@.part 2>&1 \
		|| { cat $@.part; exit 1; }
	grep -Eq "^$(notdir $*) $(notdir $(@D)): [A-Za-z_][A-Za-z0-9_]*=" $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

# datasheet curves, outside CI
PLOT_CORNERS := tt slow_cold slow_hot fast_cold fast_hot
PLOT_RUNS := $(PLOT_CORNERS:%=ac/%) $(PLOT_CORNERS:%=noise/%) eye/tt eye/fast_cold startup/slow_cold supply_compare/tt \
	ocl_step/tt ocl_step/slow_hot ocl_step/fast_cold low_ac/tt low_ac/slow_hot
PLOT_LOGS := $(PLOT_RUNS:%=build/plots/runs/%.log)
FIGURES := zt_corners eye_tt eye_fast_cold supply_gain noise_density startup ocl_step zt_ranges
FIGURE_FILES := $(FIGURES:%=doc/figures/%.png) doc/figures/runs.txt

RAW_ac := ac.raw
RAW_noise := noise.raw
RAW_eye := eye.raw
RAW_startup := startup_fast.raw startup_slow.raw
RAW_supply_compare := supply_compare.raw
RAW_ocl_step := ocl_step.raw
RAW_low_ac := ac.raw

# the supply comparison is no sign-off row, so it runs from a configuration of its own
CONFIG_supply_compare := build/plots/patra_plots.toml
CONFIG_ocl_step := signoff/modes.toml
CONFIG_low_ac := signoff/modes.toml
plot_config = $(or $(CONFIG_$(1)),signoff/patra.toml)

# the sub-make holds the runs to three cores whatever -j the caller gives
plots:
	$(MAKE) -j3 plot-figures

plot-figures: $(FIGURE_FILES)

$(FIGURE_FILES) &: $(PLOT_LOGS) doc/figures/figures.py | $(VENV_STAMP)
	$(PYTHON) doc/figures/figures.py --runs build/plots/runs --out doc/figures

build/plots/patra_plots.toml: signoff/patra.toml Makefile
	mkdir -p $(@D)
	printf '%s\n' 'include = "signoff/patra.toml"' '' '[[bench]]' 'name = "supply_compare"' \
		'deck = "benches/supply_compare.sp"' 'post = "python3 doc/figures/figures.py supply"' > $@
	signoff validate $@

# each log starts with its command, which runs.txt quotes
plot_bench = $(notdir $(@D))
plot_corner = $(notdir $*)
plot_command = signoff sim $(call plot_config,$(plot_bench)) $(plot_bench) --corner $(plot_corner) -j 1 --out build/plots/runs/$*
plot_folder = build/plots/runs/$*/spec/$(plot_bench)/$(plot_corner)

build/plots/runs/%.log: $(NETLISTS) build/bench/prbs7.inc build/layout/patra_core.gds build/plots/patra_plots.toml FORCE | $(VENV_STAMP)
	rm -f $@
	mkdir -p $(@D)
	echo "$(plot_command)" > $@.part
	$(plot_command) >> $@.part 2>&1 || { cat $@.part; exit 1; }
	grep -Eq "^$(plot_bench) $(plot_corner): [A-Za-z_][A-Za-z0-9_]*=" $@.part || { cat $@.part; exit 1; }
	test -n "$(RAW_$(plot_bench))" || { echo "no raw file is named for bench $(plot_bench)"; exit 1; }
	for raw in $(RAW_$(plot_bench)); do \
		test -s $(plot_folder)/$$raw || { echo "$(plot_bench) at $(plot_corner) wrote no $$raw"; exit 1; }; \
	done
	mv $@.part $@

# long PRBS7 records on the behavioural model, outside CI: the full range quiet and with ripple,
# the low range and the offset loop each with ripple
LONG_PRBS_CORNERS := tt slow_cold slow_hot fast_cold fast_hot
LONG_PRBS_PERIODS := 2000
LONG_PRBS_FITS := $(LONG_PRBS_CORNERS:%=build/long_prbs/%/fit.log)
LONG_PRBS_FULL := $(LONG_PRBS_CORNERS:%=build/long_prbs/%/report.txt)
LONG_PRBS_LOW := $(LONG_PRBS_CORNERS:%=build/long_prbs/%/low/report.txt)
LONG_PRBS_OCL := $(LONG_PRBS_CORNERS:%=build/long_prbs/%/ocl/report.txt)
LONG_PRBS_REPORTS := $(LONG_PRBS_FULL) $(LONG_PRBS_LOW) $(LONG_PRBS_OCL)

# the fits run one at a time and the records three at a time, so no more than three cores are busy
long-prbs: netlists model layout $(VENV_STAMP)
	rm -f $(LONG_PRBS_REPORTS) build/long_prbs/summary.txt
	status=0; \
		$(MAKE) -k -j1 $(LONG_PRBS_FITS) || status=1; \
		$(MAKE) -k -j3 $(LONG_PRBS_REPORTS) || status=1; \
		$(PYTHON) -m model.long_prbs summary --root build/long_prbs --out build/long_prbs/summary.txt || status=1; \
		exit $$status

build/long_prbs/%/fit.log: $(NETLISTS) build/layout/patra_core.gds build/model/patra.osdi FORCE | $(VENV_STAMP)
	rm -rf build/long_prbs/$*/fit $@
	mkdir -p $(@D)
	signoff sim signoff/patra.toml model --corner $* --out build/long_prbs/$*/fit > $@.part 2>&1 \
		|| { cat $@.part; exit 1; }
	mv $@.part $@

# each record reads the card that the fit left, and fails without one
long_prbs_run = $(PYTHON) -m model.long_prbs run --corner $* --fit build/long_prbs/$*/fit/spec/model/$* \
	--folder $(@D) --periods $(LONG_PRBS_PERIODS)

$(LONG_PRBS_FULL): build/long_prbs/%/report.txt: FORCE | $(VENV_STAMP)
	mkdir -p $(@D)
	$(long_prbs_run) > $@.log 2>&1 || { cat $@.log; exit 1; }
	test -s $@

$(LONG_PRBS_LOW): build/long_prbs/%/low/report.txt: FORCE | $(VENV_STAMP)
	mkdir -p $(@D)
	$(long_prbs_run) --record low > $@.log 2>&1 || { cat $@.log; exit 1; }
	test -s $@

$(LONG_PRBS_OCL): build/long_prbs/%/ocl/report.txt: FORCE | $(VENV_STAMP)
	mkdir -p $(@D)
	$(long_prbs_run) --record ocl > $@.log 2>&1 || { cat $@.log; exit 1; }
	test -s $@

FORCE:

check: netlists stimulus model test signoff

clean:
	rm -rf build
