PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/badvoltpad.toml
CORNER ?= tt_1v80_25c

.PHONY: all layout picture typical test signoff crossings clean

all: layout
	signoff validate $(CONFIG)

layout:
	mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/bvp_output_stage.tcl > magic.log 2>&1 </dev/null
	test -s build/layout/bvp_output_stage.gds

picture: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/bvp_output_stage.gds doc/bvp_output_stage.png

typical:
	signoff sim $(CONFIG) function --corner $(CORNER) --out build/typical

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
