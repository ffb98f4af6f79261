PYTHON = /usr/bin/python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC) layout/batch.tcl </dev/null
CHAINS = copump_n4 copump_n8 copump_n12
NVT_CHAINS = copump_nvt_n4 copump_nvt_n8 copump_nvt_n12
LAYOUTS = layout/copump_half.mag $(CHAINS:%=build/mag/%.mag)

.PHONY: all packages layouts netlists cells params build-params match build-match leaf check-ring magic test signoff cold-start study clean q-sweep leaf-parasitics

all: packages layouts netlists build-params build-match
	tclsh design/print_match.tcl build/match.tcl

packages:
	@sh bin/packages

layouts: $(CHAINS:%=build/mag/%.mag)

build/mag/copump_n%.mag: layout/tile.tcl layout/chain.tcl layout/copump_half.mag
	rm -f $@ build/gds/copump_n$*.gds build/cells/copump_n$*.spice
	TILE_N=$* MAGIC_SCRIPT=layout/tile.tcl $(MAGIC)
	test -s $@ && test -s build/gds/copump_n$*.gds && test -s build/cells/copump_n$*.spice

# chains with no layout, from the same netlist writer as the tiler's
netlists: $(NVT_CHAINS:%=build/cells/%.spice)

build/cells/copump_nvt_n%.spice: layout/chain.tcl cells/copump_nvt_half.spice
	tclsh layout/chain.tcl copump_nvt_half $* build/cells

# the committed chain netlists, from the built ones
cells: layouts netlists
	cp $(CHAINS:%=build/cells/%.spice) $(NVT_CHAINS:%=build/cells/%.spice) cells/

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

# run outside CI; the lvt chains are the netlists that signoff's pex writes
study: packages layouts netlists
	signoff run signoff/rectifier.toml --only pex
	tclsh study/paper_cases.tcl -dir build/study -extracted build/signoff/rectifier/netlists
	gnuplot -e "data='build/study/plot'; chain='lvt'; title='nfet_01v8_lvt'; out='doc/study_lvt.png'" study/vo.gp
	gnuplot -e "data='build/study/plot'; chain='nvt'; title='nfet_03v3_nvt'; out='doc/study_nvt.png'" study/vo.gp

# run outside CI, about 5 minutes on 8 cores
q-sweep: packages layouts
	signoff run signoff/rectifier.toml --only pex
	tclsh study/q_sweep.tcl -dir build/q_sweep

# the per-leaf parasitic table of undrawn chains, from the extraction of copump_n8
leaf-parasitics: packages layouts
	signoff run signoff/rectifier.toml --only pex
	tclsh design/build_leaf.tcl design/leaf_parasitics.tcl build/signoff/rectifier/netlists/copump_n8.spice 8

signoff: layouts
	signoff run signoff/rectifier.toml

clean:
	rm -rf build
