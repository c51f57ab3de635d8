# the venv is made with the machine's python; everything else runs in it
HOST_PYTHON ?= python3
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set lvs_netlist 1; set undo_type memory'
# benches keep the kit's diffusion areas on every device, which the LVS format drops
XSCHEM_BENCH := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

CELLS := gc3t_cell gc3t_tile gc3t_sa gc3t_ref gc3t_ref_tile gc3t_rowdrv gc3t_wdrv gc3t_refdrv gc3t_rowdrv_tile gc3t_wdrv_tile gc3t_timing
SIZE_ARGUMENTS := --spec specs/gc3t.yaml --corners tt,ss,ff,sf,fs --temps -40,85
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.gds)
BENCHES := retention retention_short sa_offset
# the short form reads to 12 us, past the 10 us retention limit, for the
# cold mismatch row, where no cell decays
SHORT_READ_US := 12
DECKS := $(BENCHES:%=build/benches/%.spice)

.PHONY: all kit netlists layout benches signoff test lock venv clean tables size pss guard_ring offset timing drivers
.DELETE_ON_ERROR:

all: netlists layout benches

# a wrong or missing PDK_ROOT stops here with a plain message
kit: | $(PYTHON)
	@mkdir -p build
	@$(PYTHON) -m rajcellsizer kit > build/kit.txt

netlists: $(NETLISTS)

# xschem exits 0 with a symbol it cannot find, and leaves IS MISSING lines
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym) | kit
	@mkdir -p $(XSCHEM_HOME) build/netlist
	rm -f $@
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing"; exit 1; fi

# the tile's netlist holds the cell's subcircuit
build/netlist/gc3t_tile.spice: xschem/gc3t_cell.sch

# the reference row's and its tile's netlists hold the subcircuits below them
build/netlist/gc3t_ref.spice: xschem/gc3t_cell.sch
build/netlist/gc3t_ref_tile.spice: xschem/gc3t_cell.sch xschem/gc3t_ref.sch

# typed out by its generator from the unit counts of the sizes file and the
# rows of the sizing file, and committed
xschem/gc3t_ref.sch: xschem/gc3t_ref.py xschem/sheet.py specs/gc3t_sizes.yaml specs/gc3t.yaml | $(PYTHON)
	$(PYTHON) xschem/gc3t_ref.py $@

build/layout/gc3t_ref.gds: layout/gc3t_ref.tcl layout/rules.tcl specs/gc3t_sizes.yaml specs/gc3t.yaml build/layout/gc3t_cell.gds
	$(MAGIC) layout/gc3t_ref.tcl > build/layout/gc3t_ref.log

build/layout/gc3t_ref_tile.gds: layout/gc3t_ref_tile.tcl layout/rules.tcl layout/tile.tcl build/layout/gc3t_ref.gds
	$(MAGIC) layout/gc3t_ref_tile.tcl > build/layout/gc3t_ref_tile.log

# timing detector, latch clock and maximum delay of the block, typed out by
# its generator from the sizes file and committed; its sequence bench drives
# eight schematic gc3t_sa at every corner of the lock and the crossings
xschem/gc3t_timing.sch: xschem/gc3t_timing.py xschem/sheet.py specs/gc3t_sizes.yaml | $(PYTHON)
	$(PYTHON) xschem/gc3t_timing.py $@

build/layout/gc3t_timing.gds: layout/gc3t_timing.tcl layout/gates.tcl layout/rules.tcl specs/gc3t_sizes.yaml | kit
	@mkdir -p build/layout
	$(MAGIC) layout/gc3t_timing.tcl > build/layout/gc3t_timing.log

timing: build/netlist/gc3t_timing.spice build/netlist/gc3t_sa.spice build/netlist/gc3t_cell.spice | $(PYTHON)
	$(PYTHON) -m rajcellsizer.timing bench

layout: $(LAYOUTS)

benches: $(DECKS)

# typed out by the package from the sizes file and committed
benches/retention.sch: rajcellsizer/retention.py specs/gc3t_sizes.yaml specs/gc3t.yaml | $(PYTHON)
	$(PYTHON) -m rajcellsizer.retention schematic $@

benches/retention_short.sch: rajcellsizer/retention.py specs/gc3t_sizes.yaml specs/gc3t.yaml | $(PYTHON)
	$(PYTHON) -m rajcellsizer.retention schematic $@ --last-read-us $(SHORT_READ_US)

benches/retention_refresh.sch: rajcellsizer/refresh.py rajcellsizer/retention.py specs/gc3t_sizes.yaml specs/gc3t.yaml | $(PYTHON)
	$(PYTHON) -m rajcellsizer.refresh schematic $@

benches/sa_offset.sch: rajcellsizer/sa_offset.py rajcellsizer/retention.py specs/gc3t_sizes.yaml specs/gc3t.yaml | $(PYTHON)
	$(PYTHON) -m rajcellsizer.sa_offset schematic $@

# typed out by the package from the sizes file and the sizing's line
# capacitances at tt, and committed
benches/sa_decision.sch: rajcellsizer/offset.py rajcellsizer/size.py specs/gc3t_sizes.yaml specs/gc3t.yaml | $(PYTHON)
	$(PYTHON) -m rajcellsizer.offset schematic $@

# typed out by its generator from the sizes file and committed
xschem/gc3t_sa.sch: xschem/gc3t_sa.py xschem/sheet.py specs/gc3t_sizes.yaml | $(PYTHON)
	$(PYTHON) xschem/gc3t_sa.py $@

build/benches/%.spice: benches/%.sch xschem/xschemrc xschem/gc3t_cell.sch xschem/gc3t_sa.sch $(wildcard xschem/*.sym) | kit
	@mkdir -p $(XSCHEM_HOME) build/benches
	rm -f $@
	$(XSCHEM_BENCH) -o build/benches -N $*.spice $<
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing"; exit 1; fi

# magic's own chatter goes to a log; the generator's errors reach stderr
build/layout/gc3t_cell.gds: layout/gc3t_cell.tcl layout/rules.tcl specs/gc3t_sizes.yaml | kit
	@mkdir -p build/layout
	$(MAGIC) layout/gc3t_cell.tcl > build/layout/gc3t_cell.log

build/layout/gc3t_tile.gds: layout/gc3t_tile.tcl layout/rules.tcl layout/tile.tcl build/layout/gc3t_cell.gds
	$(MAGIC) layout/gc3t_tile.tcl > build/layout/gc3t_tile.log

build/layout/gc3t_sa.gds: layout/gc3t_sa.tcl layout/rules.tcl specs/gc3t_sizes.yaml | kit
	@mkdir -p build/layout
	$(MAGIC) layout/gc3t_sa.tcl > build/layout/gc3t_sa.log

# row, write and reference drivers: schematics and symbols typed out by
# their generator from the sizes file and committed, layouts from the drawn
# gc3t_cell's pitch and tracks
DRIVERS := gc3t_rowdrv gc3t_wdrv gc3t_refdrv

# the drivers bench at every corner of the lock and the crossings, report under build/drivers
drivers: $(DRIVERS:%=xschem/%.sch) xschem/gc3t_cell.sch | $(PYTHON)
	$(PYTHON) -m rajcellsizer.drivers bench

$(DRIVERS:%=xschem/%.sch) xschem/gc3t_rowdrv_tile.sch xschem/gc3t_wdrv_tile.sch: xschem/gc3t_drivers.py xschem/sheet.py rajcellsizer/drivers.py specs/gc3t_sizes.yaml | $(PYTHON)
	$(PYTHON) xschem/gc3t_drivers.py $@

$(DRIVERS:%=xschem/%.sym): xschem/gc3t_drivers.py | $(PYTHON)
	$(PYTHON) xschem/gc3t_drivers.py $@

build/netlist/gc3t_rowdrv_tile.spice: xschem/gc3t_cell.sch xschem/gc3t_rowdrv.sch
build/netlist/gc3t_wdrv_tile.spice: xschem/gc3t_cell.sch xschem/gc3t_wdrv.sch

$(DRIVERS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/gates.tcl layout/rules.tcl specs/gc3t_sizes.yaml build/layout/gc3t_cell.gds
	$(MAGIC) layout/$*.tcl > build/layout/$*.log

build/layout/gc3t_rowdrv_tile.gds: layout/gc3t_rowdrv_tile.tcl layout/rules.tcl layout/tile.tcl build/layout/gc3t_rowdrv.gds build/layout/gc3t_cell.gds
	$(MAGIC) layout/gc3t_rowdrv_tile.tcl > build/layout/gc3t_rowdrv_tile.log

build/layout/gc3t_wdrv_tile.gds: layout/gc3t_wdrv_tile.tcl layout/rules.tcl layout/tile.tcl build/layout/gc3t_wdrv.gds build/layout/gc3t_cell.gds
	$(MAGIC) layout/gc3t_wdrv_tile.tcl > build/layout/gc3t_wdrv_tile.log

signoff: all
	signoff run signoff/gc3t_array.toml

# the project's own check of the input pair of gc3t_sa (signoff does not judge
# guard rings): closed contacted p-tap ring on VSS, finger order, drain balance
guard_ring: venv build/layout/gc3t_sa.gds
	$(VENV)/bin/python -m rajcellsizer.guard_ring build/layout/gc3t_sa.gds

# offset and noise of gc3t_sa over 40 mismatch samples, report under
# build/offset, which the decision bench and the offset proof read
offset: build/offset/offset.json

build/offset/offset.json: benches/sa_decision.sch xschem/gc3t_sa.sch build/layout/gc3t_cell.gds rajcellsizer/offset.py | $(PYTHON)
	$(PYTHON) -m rajcellsizer offset benches/sa_decision.sch --mc 40 --seed 7

# device tables under build/tables, swept again only where the kit, ngspice or the grid changed
tables: venv
	$(VENV)/bin/rajcellsizer tables

# writes build/size/gc3t_sizing.md and specs/gc3t_sizes.yaml, which the cell is drawn from
size: venv
	$(VENV)/bin/rajcellsizer size $(SIZE_ARGUMENTS)

# periodic steady state of the refresh bench at sf_hot, report under build/pss
pss: venv
	$(VENV)/bin/rajcellsizer pss benches/retention_refresh.sch --period 10u

venv: $(VENV)/bin/rajcellsizer

# a PYTHON given on the command line is used as it is
$(VENV)/bin/python: | $(VENV)/bin/rajcellsizer

$(VENV)/bin/rajcellsizer: pyproject.toml
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'

test: venv all offset
	$(VENV)/bin/pytest -q tests

# copies the locked limits once; signoff's lock check compares them on every run
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
