PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = build/gds/vga_stage1.gds build/gds/vga_post.gds
EXTRACTED = build/rc/vga_stage1.spice build/rc/vga_post.spice
SUPPLIES = VDD VSS

# The post amplifier keeps its supplies' resistance. Stage 1's made ngspice six times
# slower on the short bench, so its supplies are lumped and their drop is given apart.
REDUCTION_vga_post = --keep-supplies --most-neighbours 16

.PHONY: all setup netlists layouts extracted full-extraction main test signoff clean

all: netlists layouts extracted

setup:
	$(PYTHON) -m pip install --quiet --editable ".[test]"

netlists:
	$(PYTHON) -m tanvo.cli netlist

layouts: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/lib.tcl cells/%.spice
	@mkdir -p build/gds build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.out 2>&1 || (tail -n 30 build/layout/$*.out; exit 1)
	@grep -h "um$$" build/layout/$*.out

extracted: $(EXTRACTED)

.PRECIOUS: build/rc/%/magic.spice

build/rc/%/magic.spice: build/gds/%.gds layout/extract.tcl
	@rm -rf build/rc/$* && mkdir -p build/rc/$*
	cd build/rc/$* && CELL=$* ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl \
		> extract.out 2>&1 || (tail -n 30 extract.out; exit 1)
	mv build/rc/$*/$*.magic.spice $@

build/rc/%.spice: build/rc/%/magic.spice tanvo/parasitics.py
	$(PYTHON) -m tanvo.parasitics $< build/rc/$*/$*.lumped.spice $* $@ --supplies $(SUPPLIES) $(REDUCTION_$*) --wells build/gds/$*.wells

# Every resistor as extracted, and every node with the supplies lumped, for the
# comparison in doc/extraction.rst. ngspice takes minutes on the first.
full-extraction: $(EXTRACTED:.spice=.full.spice) $(EXTRACTED:.spice=.kept.spice)

build/rc/%.full.spice: build/rc/%/magic.spice tanvo/parasitics.py
	$(PYTHON) -m tanvo.parasitics $< build/rc/$*/$*.lumped.spice $* $@ --supplies $(SUPPLIES) --keep-supplies --keep-nodes --wells build/gds/$*.wells

build/rc/%.kept.spice: build/rc/%/magic.spice tanvo/parasitics.py
	$(PYTHON) -m tanvo.parasitics $< build/rc/$*/$*.lumped.spice $* $@ --supplies $(SUPPLIES) --keep-nodes --wells build/gds/$*.wells

main: all
	$(PYTHON) -m tanvo.cli sim stage1 --corner tt
	$(PYTHON) -m tanvo.cli sim post --corner tt

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/vga.toml

clean:
	rm -rf build
