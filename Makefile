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

# package sweeps, recorded in doc/records whether they pass or not
RF_CORNERS := tt ss_hot ss_cold ff_cold

sweep-bondwire: python netlists
	@mkdir -p doc/records
	@{ echo "# Written by make sweep-bondwire: signoff sim sparam with the VDD bond wire swept"; \
	  for corner in $(RF_CORNERS); do \
	    signoff sim signoff/hohna.toml sparam --corner $$corner --at lbond=0.5n,1n,1.5n,2n \
	      | grep -v mismatch | grep '^sparam' || exit 1; \
	  done; } > doc/records/bondwire_sweep.txt
	@cat doc/records/bondwire_sweep.txt

sweep-ground: python netlists
	@mkdir -p doc/records
	@{ echo "# Written by make sweep-ground: signoff sim sparam with the VSS inductance swept"; \
	  for corner in $(RF_CORNERS); do \
	    signoff sim signoff/hohna.toml sparam --corner $$corner --at lgnd=0.05n,0.1n,0.15n,0.2n,0.3n \
	      | grep -v mismatch | grep '^sparam' || exit 1; \
	  done; } > doc/records/ground_sweep.txt
	@cat doc/records/ground_sweep.txt

record-noise: python netlists
	@mkdir -p doc/records
	@{ echo "# Written by make record-noise: signoff sim of the noise and gamma benches"; \
	  for corner in $(RF_CORNERS); do \
	    for bench in noise gamma; do \
	      signoff sim signoff/hohna.toml $$bench --corner $$corner \
	        | grep -v mismatch | grep "^$$bench " || exit 1; \
	    done; \
	  done; } > doc/records/noise_record.txt
	@cat doc/records/noise_record.txt

clean:
	rm -rf build
