# ----------------------------------------------------------------------
# Makefile  --  Prance build targets
# ----------------------------------------------------------------------

XSCHEM   ?= xschem
PDK_ROOT ?= /opt/pdk

CELLS       = cg_stage cs_stage sf_buffer bias gain_switch power_control
XSCHEM_OUT  = build/xschem
XSCHEM_HOME = $(CURDIR)/build/xschem/home
XSCHEM_TCL  = set undo_type memory; set bespice_listen_port {}; set top_is_subckt 1

export PDK_ROOT

.PHONY: netlist layout layout-png antenna lef bench test crossings \
        crossings-modechange crossings-power off-die wakeup datasheet \
        touchstone model-check clean

BENCHES   = sparams ac noise psrr function headroom step compression
CONFIGS   = signoff/prance_core.toml signoff/prance.toml
CORNERS   = tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS = ff_hot_low_vdd ss_cold_low_rc ss_hot_low_rc ff_cold_high_rc

CORE_NETLIST = build/netlist/prance_lna.spice

netlist: $(CORE_NETLIST)

# ---- Benches at typical ----------------------------------------------
bench: netlist layout
	for bench in $(BENCHES); do \
	    signoff sim signoff/prance.toml $$bench --corner tt || exit 1; \
	done

# ---- Tests and sign-off ----------------------------------------------
test: netlist layout antenna lef
	python3 -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending
	status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# ---- Crossings, outside CI -------------------------------------------
# The mode change runs both directions of each crossing side by side,
# each into a folder of its own so that every record is kept.
CROSSING_OUT  = build/signoff/crossings
CROSSING_JOBS ?= 2

# Every case runs even when one misses a row, because rows that the
# specification sets at typical alone (power) are judged at each
# crossing too. The misses are listed at the end, and the target fails.
crossings: netlist layout
	status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in $(BENCHES); do \
	        signoff sim runs/crossings.toml $$bench --corner $$corner --samples 0 \
	            || { echo "crossings: $$bench at $$corner missed a row or failed"; status=1; }; \
	    done; \
	done; \
	$(MAKE) crossings-modechange || status=1; \
	$(MAKE) crossings-power || status=1; \
	exit $$status

# Power-down and wake-up in both states at each crossing, side by side.
crossings-power: netlist layout
	mkdir -p $(CROSSING_OUT); status=0; pids=""; \
	for corner in $(CROSSINGS); do \
	    for bench in powerdown wakeup wakeup_tone; do \
	        for state in 0 1; do \
	            signoff sim runs/crossings.toml $$bench --corner $$corner \
	                --samples 0 --at gain_low=$$state \
	                --out $(CROSSING_OUT)/$${bench}_$${corner}_$$state \
	                > $(CROSSING_OUT)/$${bench}_$${corner}_$$state.log 2>&1 & \
	            pids="$$pids $$!"; \
	        done; \
	    done; \
	    for pid in $$pids; do wait $$pid || status=1; done; pids=""; \
	done; \
	test $$status = 0 || echo "crossings: a power case missed a row or failed"; \
	exit $$status

crossings-modechange: netlist layout
	for corner in $(CROSSINGS); do \
	    signoff sim runs/crossings.toml modechange --corner $$corner \
	        --samples 0 -j $(CROSSING_JOBS) \
	        --out $(CROSSING_OUT)/modechange_$$corner || exit 1; \
	done

# ---- Off-die transformer, outside CI ----------------------------------
# The match and the balance with 1 nH of bond wire in each tap, at every
# corner.
off-die: netlist layout
	for corner in $(CORNERS); do \
	    for bench in sparams ac; do \
	        signoff sim signoff/prance.toml $$bench --corner $$corner \
	            --at tap_henry=1n || exit 1; \
	    done; \
	done

# ---- Wake-up record, outside CI ---------------------------------------
# Both wake-up benches at every corner in both states, each case into a
# folder of its own, WAKEUP_JOBS side by side. The tone record costs
# about 53 500 steps a case. doc/wakeup.rst is written from the runs,
# and CI's amplitude rows run at tt and at the slowest corner of each
# state that it names. WAKEUP_FLAGS can add --schematic while drawing.
WAKEUP_OUT    = build/signoff/wakeup
WAKEUP_JOBS  ?= 4
WAKEUP_FLAGS ?=
WAKEUP_RUN   ?= $(shell git log -1 --format=%s)
WAKEUP_CASES  = $(foreach bench,wakeup wakeup_tone,$(foreach corner,$(CORNERS),\
                    $(foreach state,0 1,$(bench)+$(corner)+$(state))))

wakeup: netlist layout
	rm -rf $(WAKEUP_OUT)
	mkdir -p $(WAKEUP_OUT)
	$(MAKE) -k -j $(WAKEUP_JOBS) $(WAKEUP_CASES:%=$(WAKEUP_OUT)/%.done) \
	    || echo "wakeup: a case missed a row or failed, see its log"
	python3 -m prance.wakeup $(WAKEUP_OUT) --run "$(WAKEUP_RUN)" \
	    $(if $(WAKEUP_FLAGS),--netlist schematic) > doc/wakeup.rst.new
	mv doc/wakeup.rst.new doc/wakeup.rst

$(WAKEUP_OUT)/%.done:
	signoff sim signoff/prance.toml $(word 1,$(subst +, ,$*)) \
	    --corner $(word 2,$(subst +, ,$*)) --samples 0 \
	    --at gain_low=$(word 3,$(subst +, ,$*)) $(WAKEUP_FLAGS) \
	    --out $(WAKEUP_OUT)/$* > $(WAKEUP_OUT)/$*.log 2>&1
	touch $@

# ---- Model check, outside CI, after signoff run signoff/prance.toml ----
# The model's band sweeps in both states against the transistors' from
# that run, and two-tone transients at tt and ss_hot in both states for
# the transistors' IIP3. HG runs at -30 dBm per tone and LG at -20 dBm,
# where IM3 still rises 3 dB per dB and stands over 20 dB clear of the
# numerical floor. The four transients run side by side.
MODEL_CHECK = build/signoff/model_check
TONE_HG     = 20.0m
TONE_LG     = 63.25m

model-check: netlist layout
	mkdir -p build/signoff; status=0; pids=""; \
	for corner in tt ss_hot; do \
	    signoff sim runs/model_check.toml twotone --corner $$corner \
	        --samples 0 --at tone_emf=$(TONE_HG) \
	        --out $(MODEL_CHECK)/hg_$$corner > $(MODEL_CHECK)_hg_$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	    signoff sim runs/model_check.toml twotone --corner $$corner \
	        --samples 0 --at gain_low=1 --at tone_emf=$(TONE_LG) \
	        --out $(MODEL_CHECK)/lg_$$corner > $(MODEL_CHECK)_lg_$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	test $$status = 0 || { tail -n 3 $(MODEL_CHECK)_*.log; exit 1; }
	python3 -m prance.model_check --run $(SIGNOFF_RUN) \
	    --twotone hg tt $(MODEL_CHECK)/hg_tt/spec/twotone/tt_tone_emf_$(TONE_HG) \
	    --twotone hg ss_hot $(MODEL_CHECK)/hg_ss_hot/spec/twotone/ss_hot_tone_emf_$(TONE_HG) \
	    --twotone lg tt $(MODEL_CHECK)/lg_tt/spec/twotone/tt_gain_low_1.0_tone_emf_$(TONE_LG) \
	    --twotone lg ss_hot $(MODEL_CHECK)/lg_ss_hot/spec/twotone/ss_hot_gain_low_1.0_tone_emf_$(TONE_LG)

# ---- Datasheet, after signoff run signoff/prance.toml -----------------
# The committed plots doc/img/*.png come from here, all from one run.
# SIGNOFF_RUN can point at the run of another checkout.
SIGNOFF_RUN ?= build/signoff/prance

datasheet: layout-png
	python3 -m prance.datasheet --run $(SIGNOFF_RUN) --out doc/img

touchstone:
	for state in hg lg; do \
	    python3 -m prance.touchstone --run $(SIGNOFF_RUN) --corner tt \
	        --state $$state --out build/touchstone/prance_lna_tt_$$state.s3p \
	        || exit 1; \
	done

# ---- Schematic netlists ----------------------------------------------
# Runs started together (make -j) fail unless ~/.xschem exists and undo
# is kept in memory. HOME points under build/ so that the user's own
# xschem setup is never read, and the kit's waveform-viewer port is
# left closed because parallel runs would compete for it. With
# top_is_subckt the file holds the bare .subckt, without .end or models.
$(XSCHEM_OUT)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p $(XSCHEM_OUT) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl '$(XSCHEM_TCL)' -o $(XSCHEM_OUT) -N $*.spice $<

# ---- Layout ----------------------------------------------------------
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/prance_lna.gds

# The old GDS is removed first, so that a script which stops before its
# gds write cannot leave an earlier drawing in place.
build/gds/prance_lna.gds: layout/prance_lna.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/prance_lna.tcl \
	    > build/gds/magic.log 2>&1 || { tail -20 build/gds/magic.log; exit 1; }
	test -s $@

# Magic's antenna check, which signoff's DRC does not run. Magic writes
# its .ext files into the working folder, so it runs in build/antenna.
antenna: build/gds/prance_lna.gds
	python3 layout/antenna.py $< prance_lna build/antenna

# Abstract of the core for the level above. Magic runs in build/lef so
# that its side files stay there, and -hide puts all but the pins in
# obstructions.
lef: build/lef/prance_lna.lef

build/lef/prance_lna.lef: build/gds/prance_lna.gds
	mkdir -p build/lef
	rm -f $@
	cd build/lef && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/lef.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s $@

# The committed picture doc/img/prance_lna_layout.png comes from here.
PYTHON_EXE ?= python3

layout-png: build/gds/prance_lna.gds
	mkdir -p doc/img
	$(PYTHON_EXE) layout/plot_layout.py $< doc/img/prance_lna_layout.png

# ---- Core netlist ----------------------------------------------------
# The leaves and the top cell in one file, for LVS and for the schematic
# runs of the benches.
$(CORE_NETLIST): $(CELLS:%=$(XSCHEM_OUT)/%.spice) netlist/prance_lna.spice
	mkdir -p $(dir $@)
	cat $^ > $@

clean:
	rm -rf build
