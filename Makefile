# Hohna LNA macro

CELLS := lna_core cgm_ref sf_buffer pd_ctrl vdd_decap bypass
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all python netlists layout picture test signoff sweep-bondwire sweep-ground record-noise \
  record-dc-source record-twotone record-model record-blocker record-compression record-crossings record-loops \
  record-extraction record-mismatch record-startup datasheet clean

all: netlists layout

netlists: $(NETLISTS)

# xschem wants a writable HOME with a .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Magic draws each drawn block; stdin is closed so that a failing script cannot wait
# at Magic's prompt
layout: build/layout/lna_core.gds build/layout/lna_core.spice build/layout/bypass.gds build/layout/bypass.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no layout of $*"; exit 1; }

# the merged extraction that the macro's benches simulate
build/layout/%.spice: build/layout/%.gds layout/extract.tcl
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/$*.extract.log 2>&1 \
	  || { tail -20 build/layout/$*.extract.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.extract.log; echo "magic wrote no extraction of $*"; exit 1; }

picture: doc/lna_core_layout.png doc/bypass_layout.png

doc/%_layout.png: build/layout/%.gds layout/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	  -r layout/picture.py
	@echo "wrote $@"

# Python packages for the post scripts and tests
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

test: python
	python3 -m pytest -q tests

signoff: python netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Sweeps and records: signoff sim of each bench at each corner, the corners side by side,
# written in their order to doc/records/FILE whether the figures pass or not. The arguments are the benches,
# the options and the file, then optionally a configuration and its corners, which
# replace signoff/hohna.toml and the RF corners and add the row verdicts.
RF_CORNERS := tt ss_hot ss_cold ff_cold
CROSSINGS := ff_hot_1v62 ff_hot_1v98 ss_cold_1v98 tt_cold_1v98 tt_hot_1v62 \
  ff_cold_rchigh ss_hot_rclow
BONDWIRE := --samples 0 --at lbond=0.5n,1n,1.5n,2n
GROUND := --samples 0 --at lgnd=0.05n,0.1n,0.15n,0.2n,0.3n
RECORD_OUT := build/records

define record
	@rm -rf $(RECORD_OUT)/$@ && mkdir -p doc/records $(RECORD_OUT)/$@
	@for corner in $(or $(5),$(RF_CORNERS)); do \
	  { for bench in $(1); do \
	      signoff sim $(or $(4),signoff/hohna.toml) $$bench --corner $$corner \
	        --out $(RECORD_OUT)/$@/$$corner $(2) -j 2 \
	        | grep -v mismatch | grep -E "^($$bench$(if $(4),|row)) " || exit 1; \
	    done; } > $(RECORD_OUT)/$@/$$corner.txt 2> $(RECORD_OUT)/$@/$$corner.err \
	    && echo ok > $(RECORD_OUT)/$@/$$corner.done & \
	done; wait
	@{ echo "# Written by make $@: signoff sim $(or $(4),signoff/hohna.toml) of $(1) at $(or $(5),$(RF_CORNERS)) $(2)"; \
	  for corner in $(or $(5),$(RF_CORNERS)); do \
	    test -f $(RECORD_OUT)/$@/$$corner.done \
	      || { cat $(RECORD_OUT)/$@/$$corner.err >&2; echo "$@ failed at $$corner" >&2; exit 1; }; \
	    cat $(RECORD_OUT)/$@/$$corner.txt; \
	  done; } > doc/records/$(3)
	@cat doc/records/$(3)
endef

sweep-bondwire: python netlists layout
	$(call record,sparam,$(BONDWIRE),bondwire_sweep.txt)

sweep-ground: python netlists layout
	$(call record,sparam,$(GROUND),ground_sweep.txt)

record-noise: python netlists layout
	$(call record,noise_split gamma,--schematic,noise_record.txt)

# stability of the source loop, the sensing loop, M2's replica loops (gate and source) and the reference's two
# loops, and gm R of its units
record-loops: python netlists layout
	$(call record,source_loop sense_loop bias_loop replica_source_loop ref_loop ref_loop_ng reference,--samples 0,loop_record.txt)

# a source that grounds RFIN at DC (board resistance 1 mohm beside the DC block) against the DC block alone
DC_SOURCE := --samples 0 --at rboard=1e12,1m

record-dc-source: python netlists layout
	$(call record,sparam noise,$(DC_SOURCE),dc_source_record.txt)

record-twotone: python netlists layout
	$(call record,twotone twotone_bypass,,twotone_record.txt)

# model bench at every corner, and its IIP3 against the transistor two-tone record
record-model: python netlists layout
	$(call record,model,,model_record.txt)
	python3 -m hohna.records doc/records/model_record.txt doc/records/twotone_record.txt \
	  > doc/records/model_iip3_error.txt
	@cat doc/records/model_iip3_error.txt

record-blocker: python netlists layout
	$(call record,blocker blocker_bypass blocker_isolation,,blocker_record.txt)

# gain against input level and against a 1.75 GHz blocker, on transistors
record-compression: python netlists layout
	$(call record,compression blocking compression_bypass blocking_bypass,,compression_record.txt)

# each block's shortest bench at the crossings, judged by the locked rows
record-crossings: python netlists layout
	$(call record,sparam noise model startup wakeup wakeup_pulse pdcurrent function bypass,--samples 0,crossings_record.txt,records/crossings.toml,$(CROSSINGS))

# lna_core from the project's merged extraction against signoff's own extraction at tt: the same
# benches with the cell's extracted key left out of a copy of the configuration, so that signoff
# extracts the layout itself
EXTRACTION_OUT := build/records/record-extraction

record-extraction: python netlists layout
	@rm -rf $(EXTRACTION_OUT) && mkdir -p $(EXTRACTION_OUT) doc/records
	sed '/^extracted = /d' signoff/hohna.toml > $(EXTRACTION_OUT)/own_extraction.toml
	! grep -q '^extracted' $(EXTRACTION_OUT)/own_extraction.toml
	@{ echo "# Written by make record-extraction: signoff sim of sparam (--samples 10) and noise at tt, series form,"; \
	  echo "# with signoff/hohna.toml (merged) and with a copy that leaves lna_core to signoff's own extraction (own)"; \
	  for config in signoff/hohna.toml $(EXTRACTION_OUT)/own_extraction.toml; do \
	    name=$$(case $$config in signoff/*) echo merged;; *) echo own;; esac); \
	    for bench in sparam noise; do \
	      signoff sim $$config $$bench --corner tt --at rdc_l2=0 --samples 10 -j 4 \
	        --out $(EXTRACTION_OUT)/$$name | grep -E "^$$bench tt" | sed "s/^/$$name: /" || exit 1; \
	    done; \
	  done; } > doc/records/extraction_record.txt
	@cat doc/records/extraction_record.txt

# Fixed-seed mismatch samples at ff_cold (least input resistance) and ss_hot (most noise), in the
# series form and with L2 at 0.5 ohm: worst, mean and sigma of S11, M1's current and NF, and the
# share of samples within the specification's limits and the project's budgets
MISMATCH_OUT := build/records/record-mismatch
MISMATCH_SAMPLES := 100
MISMATCH_FIGURES := --figure sparam:s11_db:max:-9 --figure sparam:s11_db:max:-10.5 \
  --figure sparam:m1_id_ma:max --figure noise:nf_db:max:5 --figure noise:nf_db:max:4.2

record-mismatch: python netlists layout
	@rm -rf $(MISMATCH_OUT) && mkdir -p $(MISMATCH_OUT) doc/records
	@# signoff sim exits 1 on a missed row as well as on a failed run, so its status is not read:
	@# hohna.mismatch fails on any sample without its figures
	@for corner in ff_cold ss_hot; do \
	  for bench in sparam noise; do \
	    signoff sim signoff/hohna.toml $$bench --corner $$corner --samples $(MISMATCH_SAMPLES) \
	      --at rdc_l2=0,0.5 -j 8 --out $(MISMATCH_OUT)/$$corner/$$bench \
	      > $(MISMATCH_OUT)/$$corner.$$bench.log 2>&1 || true; \
	  done; \
	done
	@{ echo "# Written by make record-mismatch: signoff sim signoff/hohna.toml of sparam and noise at ff_cold and ss_hot"; \
	  echo "# --samples $(MISMATCH_SAMPLES) --at rdc_l2=0,0.5 (seeds 1 to $(MISMATCH_SAMPLES)), read by python3 -m hohna.mismatch;"; \
	  echo "# within: the share of samples within the bound of each line (S11 -9 dB and NF 5 dB are the"; \
	  echo "# specification's limits, -10.5 dB and 4.2 dB the project's budgets; M1's current has none)"; \
	  for corner in ff_cold ss_hot; do \
	    echo "## $$corner"; \
	    python3 -m hohna.mismatch $(MISMATCH_OUT)/$$corner $(MISMATCH_FIGURES) \
	      --expect $(MISMATCH_SAMPLES) || exit 1; \
	  done; } > doc/records/mismatch_record.txt
	@cat doc/records/mismatch_record.txt

# Start-up from a slow supply ramp with PD low, 30 fixed-seed samples a case: the 20 us ramp at
# every crossing of the supply and temperature ends with typical, slow and fast transistors, then
# other ramps and the coil forms at 1.62 V and -20 C. signoff sim exits 1 on a missed row as well as
# on a failed run, so a case fails here only when it prints no figures.
STARTUP_OUT := build/records/record-startup

record-startup: python netlists layout
	@rm -rf $(STARTUP_OUT) && mkdir -p $(STARTUP_OUT) doc/records
	@run() { name=$$1; shift; \
	    signoff sim signoff/hohna.toml startup_ramp --samples 30 -j 8 --out $(STARTUP_OUT)/$$name "$$@" \
	      > $(STARTUP_OUT)/$$name.log 2>&1; \
	    grep -E '^startup_ramp ' $(STARTUP_OUT)/$$name.log \
	      || { tail -5 $(STARTUP_OUT)/$$name.log >&2; echo "record-startup: $$name printed no figures" >&2; exit 1; }; }; \
	  { echo "# Written by make record-startup: signoff sim signoff/hohna.toml startup_ramp --samples 30 (seeds 1 to 30),"; \
	    echo "# series coil form and a 20 us ramp unless stated; each line gives the least and greatest figure over the samples"; \
	    run crossings --corner tt,ss_hot,ff_cold --at vdd=1.62,1.98 --at temp=-20,85; \
	    run ramps --corner tt,ff_cold --at vdd=1.62 --at temp=-20 --at tramp=10u,100u,1m; \
	    run l2 --corner tt,ff_cold --at vdd=1.62 --at temp=-20 --at rdc_l2=0.5; \
	    run coils --corner tt,ff_cold --at vdd=1.62 --at temp=-20 \
	      --at rdc_l1=0.5 --at rdc_l2=0.5 --at rdc_l3=0.5 --at rdc_l4=0.5; \
	  } > doc/records/startup_record.txt
	@cat doc/records/startup_record.txt

# Datasheet plots in doc/plots (the bypass too) and Touchstone files in build/touchstone, from runs at every
# RF corner with one signoff sim folder a bench.
DATASHEET_OUT := build/datasheet
DATASHEET_BENCHES := sparam noise_sweep wakeup wakeup_pulse bypass
comma := ,
space := $(subst x, ,x)

define datasheet_runs
	@for bench in $(1); do \
	  signoff sim signoff/hohna.toml $$bench --corner $(subst $(space),$(comma),$(RF_CORNERS)) \
	    --samples 0 -j 2 --out $(DATASHEET_OUT)/$$bench || exit 1; \
	done
endef

datasheet: python netlists layout picture
	$(call datasheet_runs,model $(DATASHEET_BENCHES))
	python3 -m hohna.datasheet $(DATASHEET_OUT) doc/plots

clean:
	rm -rf build
