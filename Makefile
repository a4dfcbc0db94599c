# ----------------------------------------------------------------------------
# Makefile            Netlists, synthesis, tests and runs of trickle-refclock
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CONFIG   := signoff/trickle_refclock.toml

LEAVES   := en_ctrl startup ptat_core vref_stage vco_bias vco_stage vco_squarer ls_down ls_up
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlists sequencer test signoff clean

all: netlists sequencer layout

# ---- set-up ------------------------------------------------------------------
# The Python packages of the scripts, the tests and the main job's plot go in a
# virtual environment, because a distribution's own python3 refuses pip
# (PEP 668). It lies outside build/ so that `make clean` keeps it. Its bin is
# put first on PATH for every recipe, signoff's command benches included, and
# PYTHON_EXE is taken from the PATH before that, as the venv has no klayout.

VENV := $(CURDIR)/.venv

ifndef PYTHON_EXE
PYTHON_EXE := $(or $(shell command -v python3),python3)
endif
export PYTHON_EXE
export PATH := $(VENV)/bin:$(PATH)

setup: $(VENV)/bin/python3
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt

$(VENV)/bin/python3:
	python3 -m venv $(VENV)

# ---- leaf netlists -----------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

# ---- ptat_core with pg split -------------------------------------------------
# benches/loop_gain.sp breaks the mirror loop at pg. In this copy every PMOS
# whose gate is on pg and whose drain is not (MP1, MP3, MPB) takes its gate
# from a new port pgm, while the diodes MP2A/B and the drains of M2 and M4
# stay on pg. The rule fails if it finds no such device.

PG_SPLIT := build/netlist/ptat_core_pgm.spice

netlists: $(PG_SPLIT)

$(PG_SPLIT): build/netlist/ptat_core.spice
	awk '/^\.subckt ptat_core / { $$2 = "ptat_core_pgm"; $$0 = $$0 " pgm"; heads++ } \
	     /^X/ && $$6 == "sg13_hv_pmos" && $$3 == "pg" && $$2 != "pg" { $$3 = "pgm"; moved++ } \
	     { print } \
	     END { if (heads != 1 || moved == 0) exit 1 }' $< > $@ || { rm -f $@; exit 1; }

# ---- sequencer ---------------------------------------------------------------

COUNT    ?= 3
STDCELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCE := build/sequencer

sequencer: $(SEQUENCE)/sequencer.spice

# The stamp changes only with COUNT, so `make sequencer COUNT=7` resynthesises.
$(SEQUENCE)/count: FORCE
	@mkdir -p $(@D)
	@echo $(COUNT) | cmp -s - $@ || echo $(COUNT) > $@

# One synthesis writes the JSON that the decks are built from and the Verilog
# that the flow and the gate-level reset test read.
$(SEQUENCE)/sequencer.json $(SEQUENCE)/sequencer.v &: rtl/sequencer.sv scripts/synth.tcl $(SEQUENCE)/count
	PDK_ROOT=$(PDK_ROOT) yosys -q -l $(SEQUENCE)/synth.log -w 'Latch inferred for signal .*gate_open' \
	  -p 'read_verilog -sv -defer $<; chparam -set COUNT $(COUNT) sequencer; tcl scripts/synth.tcl'

$(SEQUENCE)/sequencer.spice: $(SEQUENCE)/sequencer.json scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $(STDCELLS) $@ --top sequencer --source rtl/sequencer.sv

FORCE:

# ---- OpenROAD flow -------------------------------------------------------------
# Stock ORFS on the netlist above, slow and fast corners, work folder build/flow

.PHONY: flow

flow: $(SEQUENCE)/sequencer.v
	scripts/flow.sh

# ---- reference core layout ---------------------------------------------------

MAGICRC    := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plot

layout: build/layout/refcore.gds build/netlist/refcore.spice

build/layout/refcore.gds: layout/refcore.tcl
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/refcore.log 2>&1 \
	  || { tail -20 $(@D)/refcore.log; exit 1; }
	@test -s $@

# The schematic that LVS compares against
build/netlist/refcore.spice: build/netlist/startup.spice build/netlist/ptat_core.spice \
                             build/netlist/vref_stage.spice spice/refcore.spice
	cat $^ > $@

# The extracted netlist that the review runs and the crossings simulate
build/extracted/refcore.spice: build/layout/refcore.gds build/netlist/refcore.spice signoff/refcore.toml
	signoff extract signoff/refcore.toml refcore

layout-plot: doc/refcore_layout.png

doc/refcore_layout.png: build/layout/refcore.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# ---- layout rules ---------------------------------------------------------------

.PHONY: layout-rules

layout-rules: build/layout/refcore.gds
	@$(PYTHON_EXE) scripts/layout_rules.py $< refcore

# ---- model lint ------------------------------------------------------------------
# COMBDLY is waived because the sequencer's latch assigns with <=, as latches
# usually do.

.PHONY: lint

lint:
	@mkdir -p build/model
	verilator --lint-only -Wall --timing -Wno-COMBDLY --top-module trickle_refclock \
	  model/trickle_refclock.sv rtl/sequencer.sv
	iverilog -g2012 -o build/model/wakeup.vvp model/wakeup_tb.sv model/trickle_refclock.sv rtl/sequencer.sv

# ---- tests -------------------------------------------------------------------

test:
	python3 -m pytest -q tests

# ---- main job ------------------------------------------------------------------

# The plot goes to build/. The datasheet's doc/wakeup_tt.png is drawn by
# datasheet-plots from the whole run that gave the datasheet's tables.
# --at holds the job to one run at tt's own VDDL, because the row at VDDL
# 1.32 V would add a second whole-macro run at tt that nothing reads.

WAKEUP_RUN := build/signoff/trickle_refclock.sim.wakeup/spec/wakeup/tt_vddl_1.2

wakeup: setup all
	signoff sim $(CONFIG) wakeup --corner tt --at vddl=1.2
	python3 scripts/plot_wakeup.py $(WAKEUP_RUN)/wakeup.dat build/wakeup_tt.png \
	  "make wakeup at tt, extracted refcore, other blocks schematic"

# ---- review runs -------------------------------------------------------------

# Crossings outside the lock's corners, run once and recorded in the review table.
REVIEW_TT := tt 2.0 1.2 27

.PHONY: review review-r1 review-r3 review-r5 review-r9 review-r12 review-r28 review-ls-up review-en-pulse wakeup

review: review-r1 review-r3 review-r5 review-r9 review-r12 review-r28 review-ls-up review-slew review-en-pulse

review-r1: all
	scripts/review_run.sh benches/review/r1_vddl_late.sp r1_vddl_late $(REVIEW_TT)
	scripts/review_run.sh benches/review/r1_vddl_off.sp r1_vddl_off $(REVIEW_TT)

review-r3: all
	scripts/review_run.sh benches/review/r3_en_droop.sp r3_en_droop $(REVIEW_TT)

review-r5: all
	scripts/review_run.sh benches/review/r5_en_fall_clk_high.sp r5_en_fall_clk_high $(REVIEW_TT)

review-r9: all
	scripts/review_run.sh benches/vco.sp vco_ff_70c_vddl_1v08 ff 3.3 1.08 70
	scripts/review_run.sh benches/vco.sp vco_ss_0c_vddl_1v32 ss 1.6 1.32 0

# Power-down order on the extracted refcore at the three corners
review-r12: all build/extracted/refcore.spice
	REFCORE=extracted scripts/review_run.sh benches/review/r12_powerdown_order.sp r12_tt tt 2.0 1.2 27
	REFCORE=extracted scripts/review_run.sh benches/review/r12_powerdown_order.sp r12_slow ss 1.6 1.08 0
	REFCORE=extracted scripts/review_run.sh benches/review/r12_powerdown_order.sp r12_fast ff 3.3 1.32 70

# The core's own nodes through lows of en, and lows of other widths than the
# en_pulse bench's on the whole macro, at the three corners
review-en-pulse: all build/extracted/refcore.spice
	REFCORE=extracted scripts/review_run.sh benches/review/en_low_core.sp en_low_core_tt tt 2.0 1.2 27
	REFCORE=extracted scripts/review_run.sh benches/review/en_low_core.sp en_low_core_slow ss 1.6 1.08 0
	REFCORE=extracted scripts/review_run.sh benches/review/en_low_core.sp en_low_core_fast ff 3.3 1.32 70
	REFCORE=extracted scripts/review_run.sh benches/review/en_pulse_widths.sp en_pulse_tt tt 2.0 1.2 27
	REFCORE=extracted scripts/review_run.sh benches/review/en_pulse_widths.sp en_pulse_slow ss 1.6 1.08 0
	REFCORE=extracted scripts/review_run.sh benches/review/en_pulse_widths.sp en_pulse_fast ff 3.3 1.32 70

# Logic rail outages and ramps on the extracted core. The trip levels of the
# datasheet come from the r28_flag_trip runs.
review-r28: all build/extracted/refcore.spice
	REFCORE=extracted scripts/review_run.sh benches/review/r28_vddl_dips.sp r28_dips_tt tt 2.0 1.2 27
	REFCORE=extracted scripts/review_run.sh benches/review/r28_vddl_dip.sp r28_dip_slow ss 1.6 1.08 0
	REFCORE=extracted scripts/review_run.sh benches/review/r28_vddl_dip.sp r28_dip_fast ff 3.3 1.32 70
	REFCORE=extracted scripts/review_run.sh benches/review/r28_vddl_ramp.sp r28_ramp_tt tt 2.0 1.2 27
	REFCORE=extracted scripts/review_run.sh benches/review/r28_vddl_ramp.sp r28_ramp_slow ss 1.6 1.08 0
	REFCORE=extracted scripts/review_run.sh benches/review/r28_vddl_ramp.sp r28_ramp_fast ff 3.3 1.32 70
	REFCORE=extracted scripts/review_run.sh benches/review/r28_flag_trip.sp r28_trip_tt tt 2.0 1.2 27
	REFCORE=extracted scripts/review_run.sh benches/review/r28_flag_trip.sp r28_trip_slow ss 1.6 1.08 0
	REFCORE=extracted scripts/review_run.sh benches/review/r28_flag_trip.sp r28_trip_fast ff 3.3 1.32 70
	scripts/review_run.sh benches/review/ls_up_r28.sp ls_up_r28_tt tt 2.0 1.2 27

review-ls-up: all
	scripts/review_run.sh benches/review/ls_up_r4.sp ls_up_r4_ss ss 3.3 1.08 0
	scripts/review_run.sh benches/review/ls_up_r4.sp ls_up_r4_sf sf 3.3 1.08 0

# VDDH sags below its range with ready high, extracted refcore
.PHONY: review-r39 slew-curve slew-plot review-slew

# vref's error against VDDH slew at the three corners, extracted refcore
slew-curve: all build/extracted/refcore.spice
	python3 scripts/slew_curve.py --jobs $(or $(JOBS),4)

# The datasheet's slew curve, drawn from the CSV that slew-curve writes
slew-plot:
	python3 scripts/plot_slew.py build/slew/curve.csv doc/vref_slew.png \
	  "make slew-curve, extracted refcore with en_ctrl; filled: ready held, hollow: tripped"

# The slew sense just under and over its trips, settled and after an opposite ramp
review-slew: all build/extracted/refcore.spice
	python3 scripts/slew_curve.py --review --jobs $(or $(JOBS),4)


R39_TT   := $(foreach level,1v4 1v2 1v0,$(foreach time,2us 20us,$(level)_$(time)))
R39_EDGE := 1v4_2us 1v0_20us

review-r39: all build/extracted/refcore.spice
	for sag in $(R39_TT); do \
	  REFCORE=extracted scripts/review_run.sh benches/review/r39_sag_$$sag.sp r39_tt_$$sag tt 2.0 1.2 27 || exit 1; \
	done
	for sag in $(R39_EDGE); do \
	  REFCORE=extracted scripts/review_run.sh benches/review/r39_sag_$$sag.sp r39_slow_$$sag ss 1.6 1.08 0 || exit 1; \
	  REFCORE=extracted scripts/review_run.sh benches/review/r39_sag_$$sag.sp r39_fast_$$sag ff 3.3 1.32 70 || exit 1; \
	done

# ---- signoff -----------------------------------------------------------------

signoff: all
	signoff run $(CONFIG) -j 8

clean:
	rm -rf build

# ---- crossings ---------------------------------------------------------------
# Outside CI: every block run at the crossings of the specification's ranges,
# on the extracted refcore, recorded in doc/design_review.rst.

.PHONY: crossings

crossings: all build/extracted/refcore.spice
	scripts/crossings.sh $(or $(JOBS),8) $(or $(RUNS),.)

# ---- wake-up time under mismatch ---------------------------------------------------
# Outside CI: the whole macro at ss, 0 C, VDDH 1.6 V and VDDL 1.32 V, refcore
# extracted, over 30 fixed-seed mismatch samples on three cores. signoff draws
# mismatch only for a row with samples, so the rows go in a configuration of
# their own under build/ that includes the macro's.

MISMATCH_RUN := build/ready_mismatch
SAMPLES      ?= 30

define MISMATCH_ROWS
include = "$(CONFIG)"

[[spec]]
name      = "ready_time_mean"
figure    = "wakeup.t_ready_us"
samples   = $(SAMPLES)
statistic = "mean"
unit      = "us"
stretch   = true
about     = "Enable to ready, mean of the samples"

[[spec]]
name      = "ready_time_sigma"
figure    = "wakeup.t_ready_us"
samples   = $(SAMPLES)
statistic = "sigma"
unit      = "us"
stretch   = true
about     = "Enable to ready, sigma of the samples"

[[spec]]
name      = "ready_time_3sigma"
figure    = "wakeup.t_ready_us"
samples   = $(SAMPLES)
statistic = "3sigma"
max       = 250
unit      = "us"
about     = "Enable to ready, mean less and plus three sigma"
endef
export MISMATCH_ROWS

.PHONY: ready-mismatch

ready-mismatch: all
	@mkdir -p $(MISMATCH_RUN)
	@printf '%s\n' "$$MISMATCH_ROWS" > $(MISMATCH_RUN)/ready_mismatch.toml
	signoff sim $(MISMATCH_RUN)/ready_mismatch.toml wakeup --corner slow --at vddl=1.32 \
	  --samples $(SAMPLES) -j $(or $(JOBS),3) --out $(MISMATCH_RUN)/run
	@grep -E '^ready_time_(mean|sigma|3sigma),' $(MISMATCH_RUN)/run/spec/values.csv

# ---- ring mismatch by device group ---------------------------------------------------
# Outside CI: the vco bench over fixed-seed mismatch samples at tt, once for
# each device group of scripts/vco_contrib.py with every other device's
# mismatch switched off (mm_ok=0), once with the deck's own devices alone and
# once with every device. An including configuration cannot replace [library],
# so each group's configuration stands alone on the locked limits, with its own
# copies of the netlists and refcore's extraction taken in as a netlist.
# Switched-off devices draw nothing, so each group's samples are fresh draws.
# A group with a failed sample gets no figure, and the target fails after the
# other groups have run.

CONTRIB_RUN     := build/vco_contrib
CONTRIB_GROUPS  := core mpb mnb mnm starving rest bench full
CONTRIB_CORNER  ?= tt
CONTRIB_SAMPLES ?= 30
CONTRIB_LEAVES  := en_ctrl vco_bias vco_stage vco_squarer ls_down
SPICE_OPTIONS   := $(shell sed -n 's/^options *= *//p' $(CONFIG))
comma           := ,
space           := $(subst ,, )

define CONTRIB_CONFIG
include = "signoff/trickle_refclock.limits.toml"

[spice]
options = $(SPICE_OPTIONS)
include = ["$(CONTRIB_RUN)/@GROUP@/sg13g2_stdcell.spice"]

[library]
cells     = [$(subst $(space),$(comma) ,$(patsubst %,"%",refcore $(CONTRIB_LEAVES)))]
schematic = "$(CONTRIB_RUN)/@GROUP@/{cell}.spice"

[[cell]]
name    = "refcore"
netlist = "$(CONTRIB_RUN)/@GROUP@/refcore.spice"

[[bench]]
name = "vco"
deck = "benches/vco.sp"
endef
export CONTRIB_CONFIG

.PHONY: vco-contrib

vco-contrib: netlists build/extracted/refcore.spice
	@test -n '$(SPICE_OPTIONS)' || { echo "no [spice] options in $(CONFIG)" >&2; exit 1; }
	for group in $(CONTRIB_GROUPS); do \
	  python3 scripts/vco_contrib.py netlists $$group $(CONTRIB_RUN)/$$group build/extracted/refcore.spice \
	    $(CONTRIB_LEAVES:%=build/netlist/%.spice) $(STDCELLS) || exit 1; \
	  printf '%s\n' "$$CONTRIB_CONFIG" | sed "s|@GROUP@|$$group|g" > $(CONTRIB_RUN)/$$group/vco_contrib.toml; \
	  signoff sim $(CONTRIB_RUN)/$$group/vco_contrib.toml vco --corner $(CONTRIB_CORNER) \
	    --samples $(CONTRIB_SAMPLES) -j $(or $(JOBS),3) --out $(CONTRIB_RUN)/$$group/run; \
	done
	python3 scripts/vco_contrib.py table $(CONTRIB_RUN) $(CONTRIB_CORNER) $(CONTRIB_GROUPS)

# ---- model against transistors --------------------------------------------------
# Outside CI: the model and wakeup benches at tt, slow and fast on three cores,
# and the model's own wake-up from each corner's parameters, in one table.

.PHONY: model-check

model-check: all
	python3 scripts/model_check.py $(CONFIG) build/model_check
	@test -s build/model_check/summary.txt

# ---- datasheet curves -------------------------------------------------------------
# Outside CI: ring sweeps at tt over temperature and VDDL, then the curves from
# these and from the last whole `signoff run` of the macro (CI's or `make signoff`).

DATASHEET := build/datasheet
RUN_SPEC  := build/signoff/trickle_refclock/spec

.PHONY: datasheet-runs datasheet-plots core-minutes

datasheet-runs: all
	signoff sim $(CONFIG) vco --corner tt --samples 0 --at temp=0,35,70 --out $(DATASHEET)/vco_temp -j 3
	signoff sim $(CONFIG) vco --corner tt --samples 0 --at vddl=1.08,1.2,1.32 --out $(DATASHEET)/vco_vddl -j 3

datasheet-plots:
	python3 scripts/plot_datasheet.py $(RUN_SPEC) $(DATASHEET) doc \
	  "extracted refcore, other blocks schematic"
	python3 scripts/plot_wakeup.py $(RUN_SPEC)/wakeup/tt/wakeup.dat doc/wakeup_tt.png \
	  "signoff run at tt, extracted refcore, other blocks schematic"

# Core-minutes of each bench in the same run. The flow runs OpenROAD on two
# threads (NUM_CORES in scripts/flow.sh), so its minutes count twice, an upper bound.
core-minutes:
	@python3 scripts/core_minutes.py $(RUN_SPEC) --threads flow=2

# ---- schematic plots ----------------------------------------------------------------
# Outside CI: each leaf as a PNG for the datasheet. xschem writes SVG without an
# X server, and rsvg-convert (librsvg2-bin) renders it with its wires. The plain
# --svg export crops the sheet to its devices and cuts the title block, so the
# view is zoomed out one step before printing.

.PHONY: schematic-plots

schematic-plots: $(LEAVES:%=doc/schematics/%.png)

doc/schematics/%.png: xschem/%.sch
	@mkdir -p $(@D) build/schematics $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem zoom_out; xschem print svg build/schematics/$*.svg; exit' \
	  $< > /dev/null
	@test -s build/schematics/$*.svg
	rsvg-convert -w 1000 -b white build/schematics/$*.svg -o $@
