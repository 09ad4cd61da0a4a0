CONFIG := signoff/luaxo.toml
CORNER ?= tt

.PHONY: test unit signoff run bench clean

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

clean:
	rm -rf build
