# ---------------------------------------------------------------------------
# Makefile  duclna build, simulation and test targets
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/duclna.toml
CORNER  ?= tt
VDD     ?= 1.2
TEMP    ?= 27

.DEFAULT_GOAL := test

include inductor/Makefile.inc

.PHONY: deps test signoff sim mc crossings safe-input pad-sweep gds rules netlist blocks layout model-check datasheet

# process letter to the configuration's corner of that process
corner_name = $(if $(filter ss,$(CORNER)),slow,$(if $(filter ff,$(CORNER)),fast,$(CORNER)))

deps:
	sh scripts/setup.sh

test:
	$(PYTHON) -m pytest -q tests

# the drawn blocks, then the top level on them, then the benches' trim codes compared at each corner,
# then the open items; last, the trim codes' verdict and each run's verdict with the checks that
# failed (signoff's own lines, repeated so that the end of a log shows them)
CONFIGS = $(BLOCKS:%=signoff/%.toml) signoff/duclna.toml

signoff: blocks
	@status=0; for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    { signoff run $$config; echo $$? > $$log.status; } 2>&1 | tee $$log; \
	    [ "$$(cat $$log.status)" = 0 ] || status=1; done; \
	echo "--- trim codes"; \
	$(PYTHON) scripts/trim_codes.py build/signoff/duclna > build/trim_codes.log 2>&1 || status=1; \
	cat build/trim_codes.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- verdicts"; \
	grep -h '^trim_codes:' build/trim_codes.log || echo "trim_codes: FAIL: it printed no verdict"; \
	for config in $(CONFIGS); do \
	    awk '/^(FAIL|ERROR) /{keep=1; print; next} /^[^ ]/{keep=0} /^SIGNOFF /{print} keep' \
	        build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# .sp, .noise and .op benches at one point of process, supply and temperature
sim: netlist
	signoff sim $(CONFIG) sparam noise power --corner $(corner_name) --samples 0 \
	    --at vdd=$(VDD) --at temp=$(TEMP)

# 40 fixed-seed mismatch samples at the slow process and low supply; the bias currents and
# compression at slow_cold
mc: netlist
	signoff sim $(CONFIG) ac --corner slow,slow_cold --samples 40 --at vdd=$(VDD)
	signoff sim $(CONFIG) power compression --corner slow_cold --samples 40 --at vdd=$(VDD)

# every bench of the amplifier once at the crossings of the ranges, outside CI, both gain modes
# (each bench reads both); the off bench at each crossing's own temperature, in place of its
# rows' -40 and 105 C (doc/crossings.md records the run)
CROSSINGS_HOT  := fast_hot_low,slow_mos_fast_passives,sf_hot_high
CROSSINGS_COLD := fast_mos_slow_passives,fs_cold_low
BENCHES         = $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in \
                      tomllib.load(open('$(CONFIG)', 'rb'))['bench']))")
crossings: netlist
	signoff sim signoff/extra/crossings.toml $(filter-out off,$(BENCHES)) \
	    --corner $(CROSSINGS_HOT),$(CROSSINGS_COLD) --samples 0 --out build/signoff/crossings
	signoff sim signoff/extra/crossings.toml off --corner $(CROSSINGS_HOT) --at temp=105 \
	    --samples 0 --out build/signoff/crossings_off_hot
	signoff sim signoff/extra/crossings.toml off --corner $(CROSSINGS_COLD) --at temp=-40 \
	    --samples 0 --out build/signoff/crossings_off_cold

# the largest input tone within the devices' ratings, in each gain mode and in power-down
# (en low, the chip's reference off) at fast and slow_cold, outside CI (doc/safe_input.md
# records its run)
safe-input: netlist
	signoff sim signoff/extra/safe_input.toml safe_input --corner fast,slow_cold --samples 0

# the largest pad capacitance a side that keeps S11 and the noise figure, at tt and at fast
# (the corner of the worst S11), outside CI (doc/pad.md records its run)
pad-sweep: netlist
	signoff sim signoff/extra/pad.toml pad_sparam pad_noise --corner tt,fast --samples 0

# drawn blocks: each one's script writes its GDS; the own wide-line spacing check reads it;
# Magic extracts it and layout/join_fingers.py writes the netlist that signs off
# (build/extracted/BLOCK_signed.spice); Magic writes its LEF view from the GDS.
BLOCKS := lna_core bias sf_buffer decap
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# how each block's fingers are joined: the schematic that names its RF devices' size, then
# --plain where its plain fingers sharing all four nets join, --copies for devices on nets whose
# fingers keep Magic's one-finger form, written once with m (doc/extraction.md gives the choices
# and their tank shifts)
JOIN_lna_core  := cells/lna_pair.spice
JOIN_bias      := cells/bias.spice --plain
JOIN_sf_buffer := cells/sf_buffer.spice --plain --copies gate_p gate_n
JOIN_decap     := cells/decap.spice

.PHONY: $(BLOCKS:%=gds-%) $(BLOCKS:%=netlist-%) $(BLOCKS:%=lef-%) $(BLOCKS:%=rules-%) lef

# The kit's PCell library writes each preprocessed PCell to one fixed name in the temporary
# folder, so KLayout runs at once (signoff builds its faults side by side) get their own.
gds: $(BLOCKS:%=gds-%)
$(BLOCKS:%=gds-%): gds-%:
	mkdir -p build/klayout-tmp
	TMPDIR=$(CURDIR)/build/klayout-tmp klayout -zz -r layout/$*.py

rules: $(BLOCKS:%=rules-%)
$(BLOCKS:%=rules-%): rules-%: gds-%
	$(PYTHON) layout/rules.py build/layout/$*.gds

netlist: $(BLOCKS:%=netlist-%)
$(BLOCKS:%=netlist-%): netlist-%: gds-%
	signoff extract -D signed= signoff/$*.toml $*
	$(PYTHON) layout/join_fingers.py build/extracted/$*.spice build/extracted/$*_signed.spice \
	    $(JOIN_$*)

# each of the schematic's ports is made a pin (`lef write` alone writes none); labels of
# inner nets stay labels
lef: $(BLOCKS:%=lef-%)
$(BLOCKS:%=lef-%): lef-%: gds-%
	mkdir -p build/lef
	cd build/lef && LEF_CELL=$* LEF_GDS=$(CURDIR)/build/layout/$*.gds \
	    LEF_PORTS="$$(sed -n 's/^\.subckt $* //p' $(CURDIR)/cells/$*.spice)" \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lef.tcl > $*.magic.log 2>&1 \
	    || { cat $*.magic.log; exit 1; }
	! grep "find label" build/lef/$*.magic.log
	test -s build/lef/$*.lef

blocks: rules netlist lef

# then DRC, LVS, extraction, LEF and each block's own row
layout: blocks
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

# the model's bench at one point of process, supply and temperature: its figures beside the transistors'
model-check: netlist
	signoff sim $(CONFIG) model --corner $(corner_name) --samples 0 \
	    --at vdd=$(VDD) --at temp=$(TEMP)

# the transistors' two-tone intercept beside the model's in both gain modes at one corner
# (tt unless CORNER names another of the configuration's), outside CI
# ngspice takes the kit's device models from the .spiceinit that signoff wrote for the run.
MODEL_RUN := build/signoff/duclna.sim.model
.PHONY: iip3-check
iip3-check: netlist
	signoff sim $(CONFIG) model --corner $(corner_name) --samples 0
	SPICE_USERINIT_DIR=$(CURDIR)/$(MODEL_RUN)/spice $(PYTHON) model/iip3_check.py \
	    $(MODEL_RUN)/spec/model/$(corner_name)

# datasheet, its plots and the README's results table from the last `make signoff`
RUN ?= the sign-off run of $(shell git rev-parse --short HEAD 2>/dev/null || echo "this tree")
datasheet:
	$(PYTHON) scripts/datasheet.py "$(RUN)"
