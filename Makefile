# lovage-lna

# Python environment of the post steps and tests, built from the pinned requirements
VENV = build/venv
STAMP = $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON = $(CURDIR)/$(VENV)/bin/python3

# every configuration in signoff/, the included limits files aside
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG = signoff/lovage_lna.toml
BENCHES = noise sparam stability enable power_up tone headroom model bypass_sparam bypass_tone mode lp_mode

.PHONY: venv layout netlists block_netlists plot views datasheet signoff test unit cpu pending sweeps crossings two_tone level_sweep output_sweep bypass_sweep seeds

venv: $(STAMP)

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# every drawn block from its Magic script; always rerun, since a planted fault patches a script in a copy
# The macro reads the blocks' GDS, so its script runs last, and it writes the assembly with the coil as well.
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = $(filter-out lna,$(basename $(notdir $(wildcard layout/*.tcl)))) lna

layout:
	mkdir -p build/layout
	rm -f build/layout/lna_assembly.gds
	@for cell in $(LAYOUTS); do \
		rm -f build/layout/$$cell.gds; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		test -f build/layout/$$cell.gds || { cat build/layout/$$cell.log; echo "make: layout/$$cell.tcl wrote no GDS"; exit 1; }; \
		grep "^$$cell:" build/layout/$$cell.log; \
	done
	@test -f build/layout/lna_assembly.gds || { tail -20 build/layout/lna.log; echo "make: layout/lna.tcl wrote no lna_assembly.gds"; exit 1; }

# every drawn block's netlist from Magic's extraction, each finger given its drawn diffusion lengths; the core
# keeps its wire resistance, with its substrate ring, the replica's inner node and M1's drains as one node each,
# and the macro holds the core's RC netlist in place of its own extraction of the core
netlists: block_netlists
	$(PYTHON) -m lovage.extract lna --blocks xcore=build/netlists/lna_core.spice

# the blocks alone, which a block's own layout faults rebuild
block_netlists: $(STAMP) layout
	$(PYTHON) -m lovage.extract lna_bias
	$(PYTHON) -m lovage.extract lna_bypass
	$(PYTHON) -m lovage.extract lna_core --rc --lump sub xb mid

# pictures of the drawn blocks for the documents
plot: layout
	klayout -zz -r layout/plot.py

# views for an SoC: the assembly's LEF from the layout step, its CDL netlist, and the Touchstone views of every
# mode at every corner from the macro's extraction
views: $(STAMP) layout netlists
	$(PYTHON) -m lovage.views

# datasheet plots from the last sign-off run and the last level sweep, drawn without running either again
datasheet: $(STAMP)
	$(PYTHON) -m lovage.datasheet build/signoff/lovage_lna doc/plots

# whole sign-off of each configuration; the verdicts are collected so one failure does not hide the next
signoff: $(STAMP) layout netlists
	@status=0; for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# measurement-code tests, then the sign-off
test: layout netlists unit signoff

unit: $(STAMP)
	$(PYTHON) -m pytest -v tests

# CPU seconds of each bench at the typical corner without mismatch samples, in all and for each of its runs (one
# a mode or package parameter that its rows set)
cpu: $(STAMP) netlists
	@mkdir -p build/cpu; for bench in $(BENCHES); do \
		/usr/bin/time -o build/cpu/$$bench.time -f "%U %S" \
			signoff sim $(CONFIG) $$bench --corner tt_027C_1v80 --samples 0 --out build/cpu/$$bench > build/cpu/$$bench.log || exit 1; \
		runs=$$(grep -c "^$$bench tt_027C_1v80" build/cpu/$$bench.log); \
		read user system < build/cpu/$$bench.time; \
		echo "$$bench: $$user s user, $$system s system, $$runs runs, $$(echo "$$user $$runs" | awk '{printf "%.1f", $$1 / $$2}') s user a run"; \
	done

pending:
	@cat signoff/pending

# recorded sweeps outside CI: Iref and core current against vdd, the vss and rfgnd bondwires, the substrate
# estimate and the settling against Cblk
CORNERS = tt_027C_1v80 ss_085C_1v62 ss_m20C_1v62 ff_m20C_1v98 ff_m20C_1v62
sweeps: $(STAMP) netlists
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) enable --corner $$corner --samples 0 --at vdd=1.62,1.8,1.98 | grep '^enable' || exit 1; \
	done
	@for bench in sparam stability; do \
		signoff sim $(CONFIG) $$bench --corner ff_m20C_1v98 --samples 0 --at kvss=0,0.2,0.3 --at lvss=1n,1.4n,2n,2.5n,3n | grep "^$$bench" || exit 1; \
	done
	@for corner in $(CORNERS); do \
		for bench in sparam stability; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --at rsub=30,100,200,1000,1g --at lvss=1n,2n | grep "^$$bench" || exit 1; \
		done; \
	done
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) stability --corner $$corner --samples 0 --at lgnd=1n,1.5n,2n,2.5n,3n --at lvss=1n,2n,3n --at lp_pin=0,1 | grep '^stability' || exit 1; \
		signoff sim $(CONFIG) bypass_stability --corner $$corner --samples 0 --at lgnd=1n,2n,3n --at lvss=1n,2n,3n --at bypass_pin=1 | grep '^bypass_stability' || exit 1; \
	done
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) enable --corner $$corner --samples 0 --at cblk=3.3p,4.7p,5.6p,6.8p,8.2p,10p,22p | grep '^enable' || exit 1; \
	done

# every bench once at the corner crossings outside CI, with every parameter that its rows set, lp_pin among them
space := $(empty) $(empty)
comma := ,
CROSSINGS = ff_085C_1v62_low ff_085C_1v62_high ss_085C_1v98_low fs_085C_1v62_low fs_085C_1v62_high sf_085C_1v62_low sf_085C_1v62_high
crossings: $(STAMP) netlists
	@for bench in $(BENCHES); do \
		signoff sim runs/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 -j 2 | grep "^$$bench" || exit 1; \
	done

# two-tone intermodulation outside CI at -30, -25 and -20 dBm a tone, every corner and the highest-overdrive
# crossing, beside the model's IIP3 at the same corners
two_tone: $(STAMP) netlists
	$(PYTHON) runs/two_tone_record.py

# gain against input level up to each mode's 1 dB compression point at every corner, outside CI; the datasheet's
# gain plot reads its runs
level_sweep: $(STAMP) layout netlists
	signoff sim runs/level_sweep.toml level_sweep --samples 0 -j 2 --out build/level_sweep | grep '^level_sweep'

# output match against tap ratio and tank loading outside CI
output_sweep: $(STAMP) netlists
	runs/output_sweep.sh

# bypass path outside CI: series and Rpar switch widths, Ld and Lg against both modes, and high-gain NF before the path
bypass_sweep: $(STAMP) layout netlists
	runs/bypass_sweep.sh

# thirty fixed-seed mismatch samples at the typical corner on the extracted blocks, outside CI
seeds: $(STAMP) layout netlists
	$(PYTHON) runs/seeds_record.py
