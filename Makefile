PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = build/gds/vga_stage1.gds build/gds/vga_post.gds

.PHONY: all setup netlists layouts main test signoff clean

all: netlists layouts

setup:
	$(PYTHON) -m pip install --quiet --editable ".[test]"

netlists:
	$(PYTHON) -m tanvo.cli netlist

layouts: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/lib.tcl cells/%.spice
	@mkdir -p build/gds build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.out 2>&1 || (tail -n 30 build/layout/$*.out; exit 1)
	@grep -h "um$$" build/layout/$*.out

main: all
	$(PYTHON) -m tanvo.cli sim stage1 --corner tt
	$(PYTHON) -m tanvo.cli sim post --corner tt

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/vga.toml

clean:
	rm -rf build
