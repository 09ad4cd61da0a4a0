CONFIG := signoff/luaxo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: test unit layout layout-png signoff run bench clean

# README test command: unit tests, the drawn core, then the sign-off of every configuration
test: unit layout signoff

unit:
	python3 tests/run_unit.py

# drawn core into build/gds/xo_core.gds
layout:
	$(KLAYOUT) -r layout/xo_core.py

# picture of the drawn core for the documents
layout-png: layout
	$(KLAYOUT) -r layout/render.py

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

# whole circuit at one corner
run:
	signoff sim $(CONFIG) xo_run --corner $(CORNER)

# one bench at one corner: make bench BENCH=ldo_loop CORNER=fast_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
