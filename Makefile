# Hohna LNA macro

CELLS := lna_core cgm_ref sf_buffer pd_ctrl vdd_decap
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all python netlists test signoff sweep-bondwire sweep-ground record-noise clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a writable HOME with a .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Python packages for the post scripts and tests
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

test: python
	python3 -m pytest -q tests

signoff: python netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Sweeps and records: signoff sim of BENCHES at every RF corner, written to
# doc/records/FILE whether the figures pass or not
RF_CORNERS := tt ss_hot ss_cold ff_cold
BONDWIRE := --at lbond=0.5n,1n,1.5n,2n
GROUND := --at lgnd=0.05n,0.1n,0.15n,0.2n,0.3n

define record
	@mkdir -p doc/records
	@{ echo "# Written by make $@: signoff sim of $(1) at every corner $(2)"; \
	  for corner in $(RF_CORNERS); do \
	    for bench in $(1); do \
	      signoff sim signoff/hohna.toml $$bench --corner $$corner $(2) \
	        | grep -v mismatch | grep "^$$bench " || exit 1; \
	    done; \
	  done; } > doc/records/$(3)
	@cat doc/records/$(3)
endef

sweep-bondwire: python netlists
	$(call record,sparam,$(BONDWIRE),bondwire_sweep.txt)

sweep-ground: python netlists
	$(call record,sparam,$(GROUND),ground_sweep.txt)

record-noise: python netlists
	$(call record,noise gamma,,noise_record.txt)

clean:
	rm -rf build
