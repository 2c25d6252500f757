# modmatch

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := TCLLIBPATH=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := pair_n_id pair_n_cc pair_p_id pair_p_cc pair_n_min pair_p_min pair_n_wide
SOURCES := $(wildcard modmatch/*.tcl)

.PHONY: all cells views check test signoff clean

all: cells

cells: $(foreach cell,$(CELLS),build/mag/$(cell).mag)

build/mag/%.mag: cells/%.tcl $(SOURCES)
	@echo "building $*"
	@$(MAGIC) $< </dev/null >build/$*.log 2>&1 || { cat build/$*.log | grep modmatch; exit 1; }
	@test -f $@

$(foreach cell,$(CELLS),build/mag/$(cell).mag): | build

build:
	@mkdir -p build

# copy the reference cells' symbols and netlists into views/ for review and [[rebuilt]]
views: cells
	@mkdir -p views
	@for cell in $(CELLS); do \
		cp build/xschem/$$cell.sym build/netlist/$$cell.spice views/; \
	done

check:
	tclsh tests/all.tcl

signoff: cells
	signoff run signoff/modmatch.toml

test: check signoff

clean:
	rm -rf build
