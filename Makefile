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

clean:
	rm -rf build
