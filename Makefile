PYTHON = /usr/bin/python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC) layout/batch.tcl </dev/null
CHAINS = copump_n8
LAYOUTS = layout/copump_half.mag $(CHAINS:%=build/mag/%.mag)

.PHONY: all packages layouts params build-params match build-match leaf check-ring magic test signoff cold-start clean

all: packages layouts build-params build-match
	tclsh design/print_match.tcl build/match.tcl

packages:
	@sh bin/packages

layouts: $(CHAINS:%=build/mag/%.mag)

build/mag/copump_n%.mag: layout/tile.tcl layout/copump_half.mag
	rm -f $@ build/gds/copump_n$*.gds build/cells/copump_n$*.spice
	TILE_N=$* MAGIC_SCRIPT=layout/tile.tcl $(MAGIC)
	test -s $@ && test -s build/gds/copump_n$*.gds && test -s build/cells/copump_n$*.spice

build-params:
	tclsh device/build_params.tcl build/params signoff/rectifier.limits.toml

params:
	tclsh device/build_params.tcl device/params signoff/rectifier.limits.toml

match:
	tclsh design/build_match.tcl design/match.tcl signoff/rectifier.limits.toml

build-match:
	tclsh design/build_match.tcl build/match.tcl signoff/rectifier.limits.toml

leaf:
	MAGIC_SCRIPT=layout/draw_half.tcl $(MAGIC)

magic:
	test -n "$(SCRIPT)"
	MAGIC_SCRIPT=$(SCRIPT) $(MAGIC)

check-ring: layouts
	RING_LAYOUTS="$(LAYOUTS)" MAGIC_SCRIPT=layout/check_ring.tcl $(MAGIC)

# pytest runs beside the tcltest files, which take one worker a core
test: packages layouts
	mkdir -p build/tests
	$(PYTHON) -m pytest -q tests/python > build/tests/pytest.txt 2>&1 & python=$$!; \
	tclsh tests/all.tcl; tcl=$$?; \
	wait $$python; pytest=$$?; \
	cat build/tests/pytest.txt; \
	test $$tcl -eq 0 && test $$pytest -eq 0

# run once outside CI, 15 to 21 minutes
cold-start:
	tclsh bench/cold_start.tcl

signoff: layouts
	signoff run signoff/rectifier.toml

clean:
	rm -rf build
