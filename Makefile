CONFIG := signoff/luaxo.toml
CORNER ?= tt

.PHONY: test unit signoff run bench crossings clean

# README test command: unit tests, then the whole sign-off
test: unit signoff

unit:
	python3 tests/run_unit.py

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

# whole circuit at one corner
run:
	signoff sim $(CONFIG) xo_run --corner $(CORNER)

# one bench at one corner: make bench BENCH=ldo_loop CORNER=fast_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossing corners, outside CI
# (make crossings CROSSING_BENCHES="core_ac array_dnl" reruns the core alone)
CROSSINGS := tests/crossings/crossings.toml
CROSSING_CORNERS := ss_cold_high,ss_hot_low,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs,ff_wcs
CROSSING_BENCHES := bg_start ldo_loop vreg_op core_ac array_dnl buffer_check
JOBS ?= 2

crossings:
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 || status=1; \
	  grep -E '^(row|SIGNOFF)' build/crossings/$$bench.txt; \
	done; exit $$status

clean:
	rm -rf build
