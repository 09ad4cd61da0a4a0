CONFIG := signoff/luaxo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
KICKS ?= 12p,18p
CODE ?= 42
JOBS ?= 3
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes each preprocessed module to the same name in the temporary
# folder and deletes it after loading, so KLayouts that start together in one folder race
# (the planted faults build their copies at once). Each tree gives KLayout a folder of its own.
KLAYOUT_TMP := $(CURDIR)/build/klayout_tmp
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: test unit layout extract layout-png plots signoff run bench flow trim trim-reset amplitude model-fit crossings clean

# README test command: unit tests, the drawn core, then the sign-off of every configuration
test: unit layout extract signoff

unit:
	python3 tests/run_unit.py

# every drawn cell into build/gds/CELL.gds, with each cell's area and the supply chain's
DRAWN := xo_core ref_filter ldo bandgap
SUPPLY_CHAIN := bandgap ref_filter ldo
SUPPLY_CHAIN_MAX := 60000
layout:
	@mkdir -p build/gds
	@for cell in $(DRAWN); do echo "layout/$$cell.py"; \
	  $(KLAYOUT) -r layout/$$cell.py > build/gds/$$cell.txt || { cat build/gds/$$cell.txt; exit 1; }; \
	  cat build/gds/$$cell.txt; done
	@for cell in $(SUPPLY_CHAIN); do grep -h "^$$cell: .* um2$$" build/gds/$$cell.txt 2>/dev/null \
	  || echo "$$cell: not drawn"; done | awk -v most=$(SUPPLY_CHAIN_MAX) \
	  '/ um2$$/ {sum += $$(NF - 1); drawn++} / not drawn$$/ {sub(":", "", $$1); missing = missing " " $$1} \
	   END {printf "supply chain: %d um2 in %d of 3 cells (at most %d)%s\n", sum, drawn, most, missing ? ", not drawn:" missing : ""; \
	        exit (sum > most)}'

# Magic's extraction of the drawn core, LDO and bandgap, with each transistor's fingers as one instance
# of ng fingers, as the schematic has them; every capacitor is kept. Magic writes no selft
# on the npn13G2, so the bandgap's gets the schematic's selft=0 back.
extract: layout
	signoff extract signoff/xo_core.toml xo_core -D extracted=
	python3 layout/merge_fingers.py build/extracted/xo_core.spice build/extracted/xo_core.merged.spice
	signoff extract signoff/ldo.toml ldo -D extracted=
	python3 layout/merge_fingers.py build/extracted/ldo.spice build/extracted/ldo.merged.spice
	signoff extract signoff/bandgap.toml bandgap -D extracted=
	python3 layout/merge_fingers.py build/extracted/bandgap.spice build/extracted/bandgap.merged.spice
	sed -i 's/ npn13g2 nx=\([0-9]*\)$$/ npn13g2 nx=\1 selft=0/' build/extracted/bandgap.merged.spice
	@if grep -i " npn13g2 " build/extracted/bandgap.merged.spice | grep -vq "selft=0"; then \
	  echo "extract: an npn13G2 in the bandgap's extraction is left without selft=0"; exit 1; fi

# picture of every drawn cell for the documents
layout-png: layout
	$(KLAYOUT) -r layout/render.py

# datasheet curves from a finished signoff run (needs matplotlib): make plots RUN=build/signoff/luaxo
RUN ?= build/signoff/luaxo
plots:
	python3 doc/plots.py $(RUN) doc

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

# whole circuit at one corner
run: extract
	signoff sim $(CONFIG) xo_run --corner $(CORNER)

# one bench at one corner: make bench BENCH=ldo_loop CORNER=fast_hot
bench: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# trim engine through the kit's stock OpenROAD flow into build/flow, with KLayout's DRC
flow:
	flow/run.sh finish drc

# each block's shortest bench at the crossing corners, outside CI
# (make crossings CROSSING_BENCHES="core_ac array_dnl" reruns the core alone)
CROSSINGS := tests/crossings/crossings.toml
CROSSING_CORNERS := ss_cold_high,ss_hot_low,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs,ff_wcs
CROSSING_BENCHES := bg_start ldo_loop ldo_ramp vreg_op hv_stress core_ac array_dnl buffer_check

crossings: extract
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 || status=1; \
	  grep -E '^(row|SIGNOFF)' build/crossings/$$bench.txt; \
	done; exit $$status

# settled amplitude at every corner, outside CI: make amplitude KICKS=12p,18p CODE=42 JOBS=3
# The decaying kick misses main_corners by design, so signoff's status is printed and the
# script, which fails on any run without figures, decides.
amplitude: extract
	rm -rf build/amplitude
	@status=0; signoff sim $(CONFIG) xo_run --corner tt,slow_cold,fast_hot --at kick=$(KICKS) \
		--at code=$(CODE) -j $(JOBS) --out build/amplitude || status=$$?; echo "== signoff sim exit status $$status"
	python3 benches/xo_amplitude.py build/amplitude build/amplitude/settled.md

# trim engine bench around the model at its default parameters, and the reset test
TRIM_JOBS ?= 2

trim:
	python3 benches/trim_run.py --params tests/cases/trim_defaults.json --out build/trim --cases all --jobs $(TRIM_JOBS)

trim-reset:
	python3 benches/trim_reset.py --out build/trim_reset

# amplitude terms of the model at tt, outside CI: make model-fit SETTLED=15.7p JOBS=2
# The kicks above the settled charge decay and miss the main rows by design, so the
# script, which fails on any run without figures, decides.
SETTLED ?= 15.7p
FIT_KICKS ?= 12p,15.7p,18p
FIT_REFERENCES ?= 1.2,1.1
model-fit: extract
	rm -rf build/model_fit
	signoff sim $(CONFIG) model --corner tt --out build/model_fit/model || true
	signoff sim $(CONFIG) xo_run --corner tt --at kick=$(FIT_KICKS) --at max_step=25p -j $(JOBS) --out build/model_fit/kicks || true
	signoff sim tests/model_fit/model_fit.toml xo_run_vref --corner tt --at reference=$(FIT_REFERENCES) \
		-j $(JOBS) --out build/model_fit/vref || true
	python3 benches/model_fit.py --model build/model_fit/model/spec/model/tt --kicks build/model_fit/kicks \
		--settled $(SETTLED) --vref build/model_fit/vref

clean:
	rm -rf build
