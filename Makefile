PYTHON ?= python3
CONFIG := signoff/badvoltpad.toml
CORNER ?= tt_1v80_25c

.PHONY: all typical test signoff crossings clean

all:
	signoff validate $(CONFIG)

typical:
	signoff sim $(CONFIG) function --corner $(CORNER) --out build/typical

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# slow and hot, fast and hot at low supply, slow and cold at high supply
CROSSINGS := ss_1v62_85c:ss_1v62_m40c:1.62:85 ff_1v62_85c:ff_1v98_85c:1.62:85 ss_1v98_m40c:ss_1v62_m40c:1.98:-40
BLOCK_BENCHES := output_stage_block predriver_block receiver_block

crossings:
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	  set -- $$(echo $$crossing | tr ':' ' '); \
	  signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner $$2 --at vdd=$$3 --at temp=$$4 --samples 0 \
	    --out build/crossings/$$1 > build/crossings/$$1.txt 2>&1 || exit 1; \
	  echo "crossing $$1: build/crossings/$$1.txt"; \
	done

clean:
	rm -rf build
