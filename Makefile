# ROOT lets the co-simulation view find build/sequencer/otter_fuse_seq.vvp from any run folder
export ROOT ?= $(CURDIR)
export TMPDIR ?= /tmp
# numpy's OpenBLAS starts a thread a core at import, which costs a second of CPU in every
# Python that the tests start; signoff's own posts run with one thread already
export OPENBLAS_NUM_THREADS ?= 1

# The packages of pyproject.toml live in build/venv, which is first on PATH for every recipe, so
# the python3 of signoff's bench posts and fault builds is the environment's. A make that signoff
# starts, in a copy of the project too, inherits VENV_BIN and so the environment above it.
VENV = build/venv
export VENV_BIN ?= $(CURDIR)/$(VENV)/bin
export PATH := $(VENV_BIN):$(PATH)
PYTHON = $(VENV_BIN)/python3
CONFIG = signoff/otter_fuse.toml
CORE_NETLIST = build/layout/sense_core_merged.spice
SWITCH_NETLIST = build/layout/column_switch_merged.spice
SELECT_NETLIST = build/layout/column_select_merged.spice
COLUMN_NETLIST = build/layout/bit_column_merged.spice
HEADER_NETLIST = build/layout/header_output_merged.spice
PROGRAM_NETLIST = build/layout/column_program_merged.spice
VIEWS = build/views/written
STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

CORNER ?= tt
VDD ?= $(if $(filter tt,$(CORNER)),1.2,$(if $(filter fast,$(CORNER)),1.32,0.9))
T ?= $(if $(filter tt,$(CORNER)),27,$(if $(filter fast,$(CORNER)),105,-40))
N ?= 200
FLOW_NETLIST ?= build/flow/otter_fuse_seq.final.v

.PHONY: all check test logic-bench logic-test reset-test array-logic-test tables size sequencer sim mc access supply signoff
.PHONY: layout layout-plot flow model model-dc datasheet threshold gates program clean

all: tables sequencer $(CORE_NETLIST) $(SWITCH_NETLIST) $(SELECT_NETLIST) $(COLUMN_NETLIST) \
	$(PROGRAM_NETLIST) $(VIEWS)

# The benches simulate the drawn core's extraction with its fingers merged
sim mc access supply: $(CORE_NETLIST)

# PYTHON ENVIRONMENT
# The top-level make includes the stamp as a makefile unless it cleans, so it brings the
# environment up to date before any goal. The environment is made afresh when pyproject.toml changes.
ifeq ($(MAKELEVEL)$(filter clean,$(MAKECMDGOALS)),0)
include $(VENV)/installed.mk
endif

$(VENV)/installed.mk: pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -c "import tomllib; print('\n'.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))" > $(VENV)/requirements.txt
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check --requirement $(VENV)/requirements.txt
	$(VENV)/bin/python3 -m pip freeze --disable-pip-version-check | sed 's/^/# /' > $@

# TABLES AND SIZES
tables:
	$(PYTHON) -m otter_fuse.tables

size:
	$(PYTHON) -m otter_fuse.sizing

# SEQUENCER
# Both sequencers take the reset synchroniser, the program sequence and the strobe from the
# common modules, and the array's its row clock gates too. A module that the top does not
# instantiate stays out of a build, because Icarus takes it for a second top and the
# co-simulation then maps the wrong ports.
SEQUENCER_COMMON = rtl/otter_fuse_strobe.sv rtl/otter_fuse_program.sv
SEQUENCER_SOURCES = $(SEQUENCER_COMMON) rtl/otter_fuse_seq.sv
ARRAY_SEQUENCER_SOURCES = rtl/otter_fuse_clock_gate.sv $(SEQUENCER_COMMON) rtl/otter_fuse_array_seq.sv

sequencer: build/sequencer/otter_fuse_seq.vvp build/sequencer/otter_fuse_seq_short.vvp build/synth/otter_fuse_seq.spice
sequencer: build/synth/otter_fuse_seq_supply.spice
sequencer: build/sequencer/otter_fuse_array_seq.vvp build/sequencer/otter_fuse_array_seq_rows2.vvp
sequencer: build/sequencer/otter_fuse_array_seq_prog.vvp
sequencer: build/synth/otter_fuse_array_seq.v

build/sequencer/otter_fuse_seq.vvp: $(SEQUENCER_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The program bench links this build, with a 10-cycle pulse, in place of the one above
build/sequencer/otter_fuse_seq_short.vvp: $(SEQUENCER_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -P otter_fuse_seq.PROG_CYCLES=10 -o $@ $^

build/sequencer/tb_otter_fuse_seq.vvp: $(SEQUENCER_SOURCES) model/otter_fuse_model.sv rtl/tb_otter_fuse_seq.sv \
	rtl/tb_program_checks.svh model/sense_laws.svh
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(filter %.sv,$^)

build/synth/otter_fuse_seq.v: $(SEQUENCER_SOURCES) synth/otter_fuse_seq.tcl
	mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -c synth/otter_fuse_seq.tcl

# One script writes both sequencers' views, with the top as SYNTH_TOP and the kind of view as
# VIEW_KIND, behind the kit buffers that synth/seq_view.py puts on every pin.
SPICE_WRITER = synth/otter_fuse_seq_spice.tcl synth/seq_view.py synth/kit_cells.py $(CONFIG)

build/synth/otter_fuse_seq.spice: build/synth/otter_fuse_seq.v $(SPICE_WRITER)
	NETLIST=$< VIEW=$@ PYTHON=$(PYTHON) yosys -q -l build/synth/spice.log -c synth/otter_fuse_seq_spice.tcl

# The supply bench's view keeps on the kit's transistors only the cells that its window of four
# reads switches, as the array's does (ARRAY SUPPLY below); supply_whole runs every cell.
build/synth/otter_fuse_seq_supply.spice: build/synth/otter_fuse_seq.v $(SPICE_WRITER)
	VIEW_KIND=window NETLIST=$< VIEW=$@ PYTHON=$(PYTHON) yosys -q -l build/synth/supply_spice.log \
		-c synth/otter_fuse_seq_spice.tcl

build/synth/tb_otter_fuse_seq.vvp: build/synth/otter_fuse_seq.v model/otter_fuse_model.sv rtl/tb_otter_fuse_seq.sv \
	rtl/tb_program_checks.svh model/sense_laws.svh
	iverilog -g2012 -gno-specify -o $@ $(STDCELL_VERILOG)/sg13g2_udp.v $(STDCELL_VERILOG)/sg13g2_stdcell.v \
	    $(filter %.v %.sv,$^)

# Every reset of the RTL bench is followed by a check for unknown outputs; a failed check
# elsewhere in the bench fails the command too.
reset-test: build/sequencer/tb_otter_fuse_seq.vvp
	vvp -n $< > build/sequencer/reset.log
	grep -E '^unknown_outputs = [0-9]+$$' build/sequencer/reset.log

# The logic bench's figure is its failure count. The bench stops with an error when a check
# fails, so the count is taken from its last lines, and a log without them is a failed run.
logic-bench: build/sequencer/tb_otter_fuse_seq.vvp
	vvp -n $< > build/sequencer/logic.log; status=$$?; \
	grep -E '^failures = [0-9]+$$' build/sequencer/logic.log || \
	{ echo "logic bench ended with status $$status and printed no failure count" >&2; exit 1; }

logic-test: build/sequencer/tb_otter_fuse_seq.vvp build/synth/tb_otter_fuse_seq.vvp
	vvp -n build/sequencer/tb_otter_fuse_seq.vvp
	vvp -n build/synth/tb_otter_fuse_seq.vvp
	$(MAKE) --no-print-directory array-logic-test

# ARRAY SEQUENCER
# The co-simulation builds have otter_fuse_array_seq_cosim on top, whose ports are at most 32
# bits wide. An array bench that reads rows 0 and 1 only links the two-row build in place of
# the whole one ahead of its tran.
build/sequencer/otter_fuse_array_seq.vvp: $(ARRAY_SEQUENCER_SOURCES) rtl/otter_fuse_array_seq_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/sequencer/otter_fuse_array_seq_rows2.vvp: $(ARRAY_SEQUENCER_SOURCES) rtl/otter_fuse_array_seq_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -P otter_fuse_array_seq_cosim.WALK_ROWS=2 -o $@ $^

# The program benches link a two-row walk with a 10-cycle pulse
build/sequencer/otter_fuse_array_seq_prog.vvp: $(ARRAY_SEQUENCER_SOURCES) rtl/otter_fuse_array_seq_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -P otter_fuse_array_seq_cosim.WALK_ROWS=2 -P otter_fuse_array_seq_cosim.PROG_CYCLES=10 -o $@ $^

# The logic bench runs around the array's model. Its include is named from the project's root,
# where every recipe runs, and is left out of the sources that iverilog is given. The two-row
# build takes the 10-cycle pulse as well, as the program benches link it.
ARRAY_BENCH_SOURCES = $(ARRAY_SEQUENCER_SOURCES) model/otter_fuse_array_model.sv rtl/tb_otter_fuse_array_seq.sv \
	rtl/tb_program_checks.svh model/sense_laws.svh

build/sequencer/tb_otter_fuse_array_seq.vvp: $(ARRAY_BENCH_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(filter %.sv,$^)

build/sequencer/tb_otter_fuse_array_seq_rows2.vvp: $(ARRAY_BENCH_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -P tb_otter_fuse_array_seq.WALK_ROWS=2 -P tb_otter_fuse_array_seq.PROG_CYCLES=10 -o $@ \
	    $(filter %.sv,$^)

build/synth/otter_fuse_array_seq.v: $(ARRAY_SEQUENCER_SOURCES) synth/otter_fuse_seq.tcl
	mkdir -p $(@D)
	SYNTH_TOP=otter_fuse_array_seq yosys -q -l build/synth/array_yosys.log -c synth/otter_fuse_seq.tcl

# The bench at 16 rows is signoff's array_logic (make array-logic-bench), so the logic tests
# run the two-row build alone.
array-logic-test: build/sequencer/tb_otter_fuse_array_seq_rows2.vvp
	vvp -n $<

# As reset-test and logic-bench, on the array's bench at 16 rows and the sequencer's defaults.
# The reset test runs every reset case of the bench but not its sweep of the 256 addresses.
.PHONY: array-logic-bench array-reset-test
array-reset-test: build/sequencer/tb_otter_fuse_array_seq.vvp
	vvp -n $< +resets_only > build/sequencer/array_reset.log
	grep -E '^unknown_outputs = [0-9]+$$' build/sequencer/array_reset.log

array-logic-bench: build/sequencer/tb_otter_fuse_array_seq.vvp
	vvp -n $< > build/sequencer/array_logic.log; status=$$?; \
	grep -E '^failures = [0-9]+$$' build/sequencer/array_logic.log || \
	{ echo "array logic bench ended with status $$status and printed no failure count" >&2; exit 1; }

# The synthesised view on the kit's transistors through the first rows of a read and the start
# of a program sequence, about 16 minutes of one ngspice thread, so it is kept out of pytest.
.PHONY: sequencer-spice
sequencer-spice: build/synth/otter_fuse_seq.spice
	$(PYTHON) synth/kit_cells.py simulate $< --folder build/sequencer/spice_read
	$(PYTHON) synth/kit_cells.py simulate $< --program 9 --folder build/sequencer/spice_program

# BENCHES WHILE DESIGNING
sim: sequencer
	signoff sim $(CONFIG) read --corner $(CORNER) --at vdd=$(VDD) --at temp=$(T)
	@cat build/signoff/otter_fuse.sim.read/spec/read/*/post.log

mc: sequencer
	signoff sim $(CONFIG) mc --corner slow --samples $(N)

access: sequencer
	signoff sim $(CONFIG) access --corner $(CORNER)

supply: sequencer
	signoff sim $(CONFIG) supply --corner tt

# Not run in CI: the supply bench on the sequencer's whole view, the record that the window view
# of the supply row is checked against
.PHONY: supply-whole
supply-whole: sequencer $(CORE_NETLIST)
	signoff sim $(CONFIG) supply_whole --corner tt

# the array's walk of rows 0 and 1 in every column, as array_read runs it
.PHONY: array-sim
array-sim: sequencer $(CORE_NETLIST)
	signoff sim signoff/otter_fuse_array.toml array_read --corner $(CORNER) --at vdd=$(VDD) --at temp=$(T)
	@cat build/signoff/otter_fuse_array.sim.array_read/spec/array_read/*/post.log

# LAYOUT
# The GDS is drawn from the cells' sizes; the drawn checks and the extraction are signoff's.
# the drawn cells are sense_core and the children that its instance lines name
CORE_CELLS := cells/sense_core.spice $(patsubst %,cells/%.spice,$(shell awk '/^x/ {print $$NF}' cells/sense_core.spice))

build/layout/sense_core.gds: layout/sense_core.py $(CORE_CELLS)
	$(PYTHON) layout/sense_core.py

# Magic's extraction gives every finger its own MOSFET, and the benches take it with parallel
# fingers merged. signoff extract refuses a configuration whose extracted file is not there yet,
# so it runs with core_netlist empty, which leaves Magic's netlist in place of the merged one.
$(CORE_NETLIST): build/layout/sense_core.gds otter_fuse/fingers.py
	signoff extract -D core_netlist= signoff/sense_core.toml sense_core --to build/layout/magic --out build/layout/extract
	$(PYTHON) -m otter_fuse.fingers build/layout/magic/sense_core.spice $@

layout: $(CORE_NETLIST)
	signoff run signoff/sense_core.toml --only drc,lvs,pex

COLUMN_CELLS_GDS = build/layout/column_switch.gds build/layout/column_select.gds build/layout/header_output.gds \
	build/layout/column_program.gds build/layout/bit_column.gds

layout-plot: build/layout/sense_core.gds $(COLUMN_CELLS_GDS)
	$(PYTHON) layout/plot.py $< doc/plots/layout.png
	$(PYTHON) layout/plot.py $(COLUMN_CELLS_GDS) doc/plots/column_cells.png

# BENCH VIEWS
# The benches' reduced views of the drawn cells (live rows as extracted, idle rows and idle column
# outputs merged with their capacitance summed), written from the merged extractions and the bit
# column's drawn resistance by otter_fuse/views.py.
$(VIEWS): otter_fuse/views.py otter_fuse/fingers.py $(COLUMN_NETLIST) $(PROGRAM_NETLIST)
	$(PYTHON) -m otter_fuse.views build/views
	touch $@

# BIT COLUMN
# The layout script writes the drawn resistance beside the GDS as a ladder that the column's
# bench reads. The merge takes the schematic's order and names, so that the extracted bit
# devices draw their mismatch as the schematic's do.
build/layout/bit_column.gds: layout/bit_column.py layout/sense_core.py cells/bit_column.spice
	$(PYTHON) layout/bit_column.py

$(COLUMN_NETLIST): build/layout/bit_column.gds otter_fuse/fingers.py
	signoff extract -D column_netlist= signoff/bit_column.toml bit_column --to build/layout/magic \
	    --out build/layout/extract_bit_column
	$(PYTHON) -m otter_fuse.fingers build/layout/magic/bit_column.spice $@ --schematic cells/bit_column.spice

.PHONY: bit-column bit-column-signoff
bit-column: $(COLUMN_NETLIST)

bit-column-signoff: $(COLUMN_NETLIST) $(CORE_NETLIST)
	signoff run signoff/bit_column.toml

# COLUMN SWITCH
# Drawn and extracted as the core is, its 20 fingers merged into the schematic's one device

build/layout/column_switch.gds: layout/column_switch.py layout/sense_core.py cells/column_switch.spice
	$(PYTHON) layout/column_switch.py

$(SWITCH_NETLIST): build/layout/column_switch.gds otter_fuse/fingers.py
	signoff extract -D switch_netlist= signoff/column_switch.toml column_switch --to build/layout/magic \
	    --out build/layout/extract_switch
	$(PYTHON) -m otter_fuse.fingers build/layout/magic/column_switch.spice $@

.PHONY: column-switch
column-switch: $(SWITCH_NETLIST) $(CORE_NETLIST)

# COLUMN SELECT
# The switch's drawing goes in as a subcell, and the lv driver is drawn from the cell's schematic.

build/layout/column_select.gds: layout/column_select.py layout/column_switch.py layout/sense_core.py \
	cells/column_select.spice build/layout/column_switch.gds
	$(PYTHON) layout/column_select.py

$(SELECT_NETLIST): build/layout/column_select.gds otter_fuse/fingers.py
	signoff extract -D select_netlist= signoff/column_select.toml column_select --to build/layout/magic \
	    --out build/layout/extract_select
	$(PYTHON) -m otter_fuse.fingers build/layout/magic/column_select.spice $@

.PHONY: column-select
column-select: $(SELECT_NETLIST)

# COLUMN CELLS
# Each drawn cell's extraction goes into the benches with its fingers merged. The header output's
# nine devices merge by their place in the row, from the map of finger x ranges that its layout
# script writes beside the GDS and the device places in Magic's .ext file.
.PHONY: header-output
header-output: $(HEADER_NETLIST)

build/layout/header_output.gds: layout/header_output.py layout/sense_core.py cells/header_output.spice
	$(PYTHON) layout/header_output.py

$(HEADER_NETLIST): build/layout/header_output.gds otter_fuse/fingers.py
	signoff extract -D header_netlist= signoff/header_output.toml header_output --to build/layout/magic \
	    --out build/layout/extract_header
	$(PYTHON) -m otter_fuse.fingers build/layout/magic/header_output.spice $@ \
	    --map build/layout/header_output.fingers.json --magic build/layout/extract_header/cells/header_output

# The column program cell places the header output's GDS whole, and its map is the output's.
.PHONY: column-program
column-program: $(PROGRAM_NETLIST)

build/layout/column_program.gds: layout/column_program.py layout/sense_core.py cells/column_program.spice \
	build/layout/header_output.gds
	$(PYTHON) layout/column_program.py

$(PROGRAM_NETLIST): build/layout/column_program.gds otter_fuse/fingers.py
	signoff extract -D column_netlist= signoff/column_program.toml column_program --to build/layout/magic \
	    --out build/layout/extract_program
	$(PYTHON) -m otter_fuse.fingers build/layout/magic/column_program.spice $@ \
	    --map build/layout/column_program.fingers.json --magic build/layout/extract_program/cells/column_program

# MODEL
# Inside signoff the block runs take its corner; outside, make model asks signoff for one.
# model-dc is the DC block run alone, which gives the model's trip.
model: build/sequencer/otter_fuse_seq.vvp
ifdef SIGNOFF_DIR
	$(PYTHON) -m otter_fuse.model
else
	signoff sim $(CONFIG) model --corner $(CORNER)
endif

model-dc:
ifdef SIGNOFF_DIR
	$(PYTHON) -m otter_fuse.model --trip
else
	signoff sim $(CONFIG) model_dc --corner $(CORNER)
endif

# ARRAY MODEL
# As make model, for the array: block runs of the array's cells, the walk of all 256 bits and
# the access bench's reads beside its transistors
.PHONY: array-model
array-model:
ifdef SIGNOFF_DIR
	$(PYTHON) -m otter_fuse.array_model
else
	signoff sim signoff/otter_fuse_array.toml array_model --corner $(CORNER)
endif

# STOCK OPENROAD FLOW
# The array's sequencer runs in build/flow_array
.PHONY: array-flow
flow:
	$(PYTHON) flow/run_flow.py

array-flow:
	$(PYTHON) flow/run_flow.py array

# DATASHEET
# Every bench of both IPs at every corner of its rows, both models, the 16-fuse IP's access
# bench at tt, 27 C, and both access benches over temperature at slow and fast and over VDD from
# 0.8 V, the specification's stretch supply, at slow, -40 C, then the tables and curves of
# doc/datasheet.rst. About 190 CPU minutes.
ARRAY_CONFIG = signoff/otter_fuse_array.toml
DATASHEET_JOBS ?= 8
DATASHEET_SIM = signoff sim -j $(DATASHEET_JOBS)
SWEEP_TEMPERATURES = --at temp=-40,-10,20,50,80,105
SWEEP_SUPPLIES = --at temp=-40 --at vdd=0.9,1.0,1.1,1.2,1.32
# 0.8 V, the specification's stretch supply, where otter_fuse's read rows miss (signoff/pending)
SWEEP_STRETCH = --at temp=-40 --at vdd=0.8
DATASHEET_CIRCUIT = $(DATASHEET_SIM) $(CONFIG) read access mc supply program program_mc program_reset vprog_first \
	--out build/datasheet/circuit
DATASHEET_MODEL = $(DATASHEET_SIM) $(CONFIG) model --out build/datasheet/model
DATASHEET_TYPICAL = $(DATASHEET_SIM) $(CONFIG) access --corner tt --at temp=27 --out build/datasheet/typical
DATASHEET_JUNCTION = $(DATASHEET_SIM) $(CONFIG) access $(SWEEP_TEMPERATURES)
DATASHEET_SUPPLY = $(DATASHEET_SIM) $(CONFIG) access --corner slow --at ibias=10u $(SWEEP_SUPPLIES) \
	--out build/datasheet/supply
DATASHEET_ARRAY = $(DATASHEET_SIM) $(ARRAY_CONFIG) array_read array_access array_mc array_program array_model \
	array_program_mc array_program_reset array_vprog_first --out build/datasheet/array
DATASHEET_ARRAY_TEMPERATURE = $(DATASHEET_SIM) $(ARRAY_CONFIG) array_access $(SWEEP_TEMPERATURES)
DATASHEET_ARRAY_SUPPLY = $(DATASHEET_SIM) $(ARRAY_CONFIG) array_access --corner slow $(SWEEP_SUPPLIES) \
	--out build/datasheet/array_supply
DATASHEET_STRETCH = $(DATASHEET_SIM) $(CONFIG) access --corner slow --at ibias=10u $(SWEEP_STRETCH) \
	--out build/datasheet/supply_stretch
DATASHEET_ARRAY_STRETCH = $(DATASHEET_SIM) $(ARRAY_CONFIG) array_access --corner slow $(SWEEP_STRETCH) \
	--out build/datasheet/array_supply_stretch
DATASHEET_RUNS = "$(DATASHEET_CIRCUIT)" "$(DATASHEET_MODEL)" "$(DATASHEET_TYPICAL)" \
	"$(DATASHEET_JUNCTION) --corner slow --out build/datasheet/junction_slow" \
	"$(DATASHEET_JUNCTION) --corner fast --out build/datasheet/junction_fast" "$(DATASHEET_SUPPLY)" \
	"$(DATASHEET_ARRAY)" "$(DATASHEET_ARRAY_TEMPERATURE) --corner slow --out build/datasheet/array_slow" \
	"$(DATASHEET_ARRAY_TEMPERATURE) --corner fast --out build/datasheet/array_fast" "$(DATASHEET_ARRAY_SUPPLY)"
# The runs at the stretch supply may miss rows, which signoff sim reports with a non-zero exit, so
# their exit is not taken; the datasheet program then fails unless both hold their figures at 0.8 V.
DATASHEET_STRETCH_RUNS = "$(DATASHEET_STRETCH)" "$(DATASHEET_ARRAY_STRETCH)"

.PHONY: datasheet-runs
datasheet-runs: all
	mkdir -p build/datasheet
	for command in $(DATASHEET_RUNS) $(DATASHEET_STRETCH_RUNS); do echo "$$command"; done > build/datasheet/commands.txt
	for command in $(DATASHEET_RUNS); do $$command || exit 1; done
	for command in $(DATASHEET_STRETCH_RUNS); do $$command || echo "missed rows at the stretch supply: $$command"; done

datasheet: datasheet-runs
	$(PYTHON) -m otter_fuse.datasheet build/datasheet/circuit/spec build/datasheet/model/spec \
	    build/datasheet/typical/spec --junction build/datasheet/junction_slow/spec build/datasheet/junction_fast/spec \
	    --supply build/datasheet/supply/spec build/datasheet/supply_stretch/spec --array build/datasheet/array/spec \
	    --array-temperature build/datasheet/array_slow/spec build/datasheet/array_fast/spec \
	    --array-supply build/datasheet/array_supply/spec build/datasheet/array_supply_stretch/spec \
	    --commands build/datasheet/commands.txt

# RECORDED SWEEPS
# Not run in CI: 60 runs of the threshold bench, two at a time, which rewrite doc/threshold.rst
# and doc/plots/threshold.png. THRESHOLD_FLAGS=--report-only rewrites both from the last runs.
threshold: $(CORE_NETLIST)
	$(PYTHON) -m otter_fuse.threshold $(THRESHOLD_FLAGS)

# SETTLED READ
# Not run in CI. make read-lift runs the mc deck on nominal devices at slow, 0.9 V, -40 C and
# 105 C, plain and with row 0 held until row 1 conducts, and writes doc/read_lift.rst; make
# read-flip raises the 300 ohm read's fuse by bisection until it flips on the deck's 45% timing,
# at 0.9 V, -40 C and 105 C and at 0.8 V, 105 C, and writes doc/read_flip.rst.
.PHONY: read-lift read-flip
read-lift: $(CORE_NETLIST)
	rm -rf build/settling/lift
	$(PYTHON) -m otter_fuse.settling lift --page doc/read_lift.rst

read-flip: $(CORE_NETLIST)
	rm -rf build/settling/flip
	$(PYTHON) -m otter_fuse.settling flip --page doc/read_flip.rst

# FULL PROGRAM
# Not run in CI: the sequencer as built, with its 250-cycle pulse, programs row 1 at slow, at
# fast and at fast, -40 C, three runs at once, and the walk runs to done. doc/program.rst
# records every run with its worst stressed devices, failures too, and the target fails when a
# run does.
PROGRAM_FULL = signoff sim $(CONFIG) program_full
PROGRAM_SLOW = $(PROGRAM_FULL) --corner slow --out build/program/slow
PROGRAM_FAST = $(PROGRAM_FULL) --corner fast --out build/program/fast
PROGRAM_FAST_COLD = $(PROGRAM_FULL) --corner fast --at temp=-40 --out build/program/fast_cold

program: sequencer $(CORE_NETLIST)
	$(PROGRAM_SLOW) & $(PROGRAM_FAST) & $(PROGRAM_FAST_COLD) & wait; \
	$(PYTHON) -m otter_fuse.program_record build/program/slow build/program/fast build/program/fast_cold \
	    --command "$(PROGRAM_SLOW)" --command "$(PROGRAM_FAST)" --command "$(PROGRAM_FAST_COLD)" --record doc/program.rst

# ARRAY PROGRAM
# Not run in CI: the array's sequencer as built, with its 250-cycle pulse, programs fuse (1, 15)
# of the whole array, every row and column on transistors, at slow and at fast, two runs at once,
# and the whole walk runs to done. doc/array_program.rst records both runs with their worst
# stressed devices, failures too, and the target fails when a run does.
ARRAY_PROGRAM_FULL = signoff sim signoff/otter_fuse_array.toml array_program_full
ARRAY_PROGRAM_SLOW = $(ARRAY_PROGRAM_FULL) --corner slow --out build/array_program/slow
ARRAY_PROGRAM_FAST = $(ARRAY_PROGRAM_FULL) --corner fast --out build/array_program/fast

.PHONY: array-program
array-program: build/sequencer/otter_fuse_array_seq.vvp $(CORE_NETLIST)
	$(ARRAY_PROGRAM_SLOW) & $(ARRAY_PROGRAM_FAST) & wait; \
	$(PYTHON) -m otter_fuse.program_record build/array_program/slow build/array_program/fast \
	    --bench array_program_full --command "$(ARRAY_PROGRAM_SLOW)" --command "$(ARRAY_PROGRAM_FAST)" \
	    --record doc/array_program.rst

# ARRAY MISMATCH
# Not run in CI: 200 samples of array_mc at slow, -40 C and 105 C, the same at 0.8 V, and 40 at
# fast, 105 C, where the column gap is least, the five runs side by side on one core each.
# doc/array_mc.rst records them, failures too, and the target fails when a sample does; a
# misread at 0.8 V is a miss of the stretch supply, written down apart.
ARRAY_MC = signoff sim signoff/otter_fuse_array.toml array_mc -j 1
ARRAY_MC_COLD = $(ARRAY_MC) --corner slow --samples 200 --at temp=-40 --out build/array_mc/cold
ARRAY_MC_HOT = $(ARRAY_MC) --corner slow --samples 200 --at temp=105 --out build/array_mc/hot
ARRAY_MC_COLD_LOW = $(ARRAY_MC) --corner slow --samples 200 --at temp=-40 --at vdd=0.8 --out build/array_mc/cold_low
ARRAY_MC_HOT_LOW = $(ARRAY_MC) --corner slow --samples 200 --at temp=105 --at vdd=0.8 --out build/array_mc/hot_low
ARRAY_MC_FAST = $(ARRAY_MC) --corner fast --samples 40 --at temp=105 --out build/array_mc/fast

.PHONY: array-mc
array-mc: $(CORE_NETLIST)
	$(ARRAY_MC_COLD) & $(ARRAY_MC_HOT) & $(ARRAY_MC_COLD_LOW) & $(ARRAY_MC_HOT_LOW) & $(ARRAY_MC_FAST) & wait; \
	$(PYTHON) -m otter_fuse.array_mc_record --run "slow, -40 C" build/array_mc/cold 200 \
	    --run "slow, 105 C" build/array_mc/hot 200 --run "fast, 105 C" build/array_mc/fast 40 \
	    --stretch-run "slow, -40 C, 0.8 V" build/array_mc/cold_low 200 \
	    --stretch-run "slow, 105 C, 0.8 V" build/array_mc/hot_low 200 \
	    --command "$(ARRAY_MC_COLD)" --command "$(ARRAY_MC_HOT)" --command "$(ARRAY_MC_FAST)" \
	    --command "$(ARRAY_MC_COLD_LOW)" --command "$(ARRAY_MC_HOT_LOW)" \
	    --record doc/array_mc.rst

# MISMATCH ON UNUSED SEEDS
# Not run in CI: mc and array_mc at slow, -40 C and 105 C, 200 samples each, on three seeds that
# no configuration uses, one run after another on MC_SEEDS_JOBS cores. mc runs every sample at
# 0.9 V and at 0.8 V. doc/mc_seeds.rst records every run with its CPU time, and the target fails
# when a sample stops or misreads at 0.9 V.
MC_SEEDS = 31 47 59
MC_SEEDS_TEMPERATURES = -40 105
MC_SEEDS_JOBS ?= 8
MC_SEEDS_SIM = signoff sim -j $(MC_SEEDS_JOBS) --corner slow --samples 200
MC_SEEDS_RUN = $(MC_SEEDS_SIM) $(if $(filter mc,$(1)),$(CONFIG),$(ARRAY_CONFIG)) $(1) --seed $(2) --at temp=$(3) \
	--out build/mc_seeds/$(1)_$(2)_$(3)
MC_SEEDS_CASES = $(foreach bench,mc array_mc,$(foreach seed,$(MC_SEEDS),$(foreach temp,$(MC_SEEDS_TEMPERATURES),$(bench):$(seed):$(temp))))
mc_seeds_field = $(word $(2),$(subst :, ,$(1)))
mc_seeds_command = $(call MC_SEEDS_RUN,$(call mc_seeds_field,$(1),1),$(call mc_seeds_field,$(1),2),$(call mc_seeds_field,$(1),3))

.PHONY: mc-seeds
mc-seeds: $(CORE_NETLIST)
	mkdir -p build/mc_seeds
	$(foreach case,$(MC_SEEDS_CASES),$(PYTHON) -m otter_fuse.mc_seeds_record time \
	    build/mc_seeds/$(subst :,_,$(case)) -- $(call mc_seeds_command,$(case)) > build/mc_seeds_$(subst :,_,$(case)).log 2>&1;)
	$(PYTHON) -m otter_fuse.mc_seeds_record \
	    $(foreach case,$(MC_SEEDS_CASES),--run $(subst :, ,$(case)) build/mc_seeds/$(subst :,_,$(case)) 200) \
	    $(foreach case,$(MC_SEEDS_CASES),--command "$(call mc_seeds_command,$(case))") --record doc/mc_seeds.rst

# WHOLE WALK OF THE ARRAY
# Not run in CI: the whole 274-cycle walk of the whole array, every row on transistors and the
# sequencer at 16 rows, at tt and at slow on word set 0, and at slow on two sets of random words
# (benches/array_walk_words.py), four runs at once. doc/array_walk.rst records the misreads,
# done and run time of each, failures too, and the target fails when a run does.
ARRAY_WALK = signoff sim signoff/otter_fuse_array.toml array_walk
ARRAY_WALK_SETS = 1 2
ARRAY_WALK_TT = $(ARRAY_WALK) --corner tt --out build/array_walk/tt
ARRAY_WALK_SLOW = $(ARRAY_WALK) --corner slow --out build/array_walk/slow
ARRAY_WALK_SET = $(ARRAY_WALK) --corner slow --at word_set=$(1) --out build/array_walk/slow_set$(1)

benches/array_walk_words.spice: benches/array_walk_words.py otter_fuse/array_walks.py
	$(PYTHON) -m benches.array_walk_words --output $@

.PHONY: array-walk
array-walk: build/sequencer/otter_fuse_array_seq.vvp $(CORE_NETLIST) benches/array_walk_words.spice
	for command in "$(ARRAY_WALK_TT)" "$(ARRAY_WALK_SLOW)" $(foreach set,$(ARRAY_WALK_SETS),"$(call ARRAY_WALK_SET,$(set))"); \
	    do $$command & done; wait; \
	$(PYTHON) -m otter_fuse.array_walk_record build/array_walk/tt build/array_walk/slow \
	    $(foreach set,$(ARRAY_WALK_SETS),build/array_walk/slow_set$(set)) \
	    --command "$(ARRAY_WALK_TT)" --command "$(ARRAY_WALK_SLOW)" \
	    $(foreach set,$(ARRAY_WALK_SETS),--command "$(call ARRAY_WALK_SET,$(set))") --record doc/array_walk.rst

# REDUCED AND WHOLE ARRAY
# Not run in CI: array_read's two-row walk at slow on its reduced array and on the whole one,
# side by side. doc/array_reduced.rst records the sense signal before each strobe, the gates'
# rise and vwl at each row's first strobe of both, with the difference.
ARRAY_COMPARE = signoff sim signoff/otter_fuse_array.toml
ARRAY_COMPARE_REDUCED = $(ARRAY_COMPARE) array_compare --corner slow --out build/array_compare/reduced
ARRAY_COMPARE_WHOLE = $(ARRAY_COMPARE) array_compare_whole --corner slow --out build/array_compare/whole

.PHONY: array-compare
array-compare: build/sequencer/otter_fuse_array_seq_rows2.vvp $(CORE_NETLIST)
	$(ARRAY_COMPARE_REDUCED) & $(ARRAY_COMPARE_WHOLE) & wait; \
	$(PYTHON) -m otter_fuse.array_compare_record --reduced build/array_compare/reduced \
	    --whole build/array_compare/whole --command "$(ARRAY_COMPARE_REDUCED)" \
	    --command "$(ARRAY_COMPARE_WHOLE)" --record doc/array_reduced.rst

# OFFSET ON BOTH CORE NETLISTS
# Not run in CI: the mc bench at slow, -40 C, 200 samples of seed 777 on the merged core
# netlist and on Magic's own, the two runs side by side on one core each. doc/offset_netlists.rst
# records both, failures too.
OFFSET_MC = signoff sim signoff/otter_fuse.toml mc -j 1 --corner slow --at temp=-40 --samples 200 --seed 777
OFFSET_MERGED = $(OFFSET_MC) --out build/offset_netlists/merged
OFFSET_MAGIC = $(OFFSET_MC) -D core_netlist=build/layout/magic/sense_core.spice --out build/offset_netlists/magic

# PROGRAM CELLS
# Not run in CI, whose CPU time has no room for them: the header output's and the column program
# cell's own configurations, each signoff's whole run (doc/program_cells.rst), about 1.2 CPU minutes.
PROGRAM_CELL_CONFIGS = signoff/header_output.toml signoff/column_program.toml

.PHONY: program-cells
program-cells: all $(HEADER_NETLIST) $(PROGRAM_NETLIST)
	for config in $(PROGRAM_CELL_CONFIGS); do signoff run $$config || true; done
	$(PYTHON) -m otter_fuse.held_cells $(foreach config,$(PROGRAM_CELL_CONFIGS),\
	    --report $(basename $(notdir $(config))) build/signoff/$(basename $(notdir $(config)))/report.json \
	    --command "signoff run $(config)") --record doc/program_cells.rst

# CELL NETLISTS
# Not run in CI. Each signed-off column cell's bench at the five corners on its merged netlist and
# on Magic's own (doc/cell_netlists.rst).
CELL_BENCHES = bit_column:column:column_netlist column_switch:switch:switch_netlist \
	column_select:select:select_netlist header_output:header:header_netlist \
	column_program:column_program:column_netlist
cell_sim = signoff sim -j 2 signoff/$(word 1,$(subst :, ,$(1))).toml $(word 2,$(subst :, ,$(1)))
cell_cell = $(word 1,$(subst :, ,$(1)))
cell_var = $(word 3,$(subst :, ,$(1)))

.PHONY: cell-netlists
cell-netlists: all
	$(foreach case,$(CELL_BENCHES),$(call cell_sim,$(case)) --out build/cell_netlists/$(call cell_cell,$(case))_merged > /dev/null || true;)
	$(foreach case,$(CELL_BENCHES),$(call cell_sim,$(case)) -D $(call cell_var,$(case))=build/layout/magic/$(call cell_cell,$(case)).spice \
	    --out build/cell_netlists/$(call cell_cell,$(case))_magic > /dev/null || true;)
	$(PYTHON) -m otter_fuse.cell_netlists \
	    $(foreach case,$(CELL_BENCHES),--run $(call cell_cell,$(case)) merged build/cell_netlists/$(call cell_cell,$(case))_merged \
	    --run $(call cell_cell,$(case)) magic build/cell_netlists/$(call cell_cell,$(case))_magic \
	    --command "$(call cell_sim,$(case)) --out build/cell_netlists/$(call cell_cell,$(case))_merged" \
	    --command "$(call cell_sim,$(case)) -D $(call cell_var,$(case))=build/layout/magic/$(call cell_cell,$(case)).spice --out build/cell_netlists/$(call cell_cell,$(case))_magic") \
	    --record doc/cell_netlists.rst

.PHONY: offset-netlists
offset-netlists: $(CORE_NETLIST)
	$(OFFSET_MERGED) & $(OFFSET_MAGIC) & wait; \
	$(PYTHON) -m otter_fuse.offset_netlists --samples 200 --merged build/offset_netlists/merged \
	    --magic build/offset_netlists/magic --command "$(OFFSET_MERGED)" --command "$(OFFSET_MAGIC)" \
	    --record doc/offset_netlists.rst

# ARRAY SUPPLY
# The array sequencer's view on the kit's transistors, flat, with rows 1 to 15 of its shadow
# register as one copy of row 15 at m = 15. Their clocks are gated, so in the supply bench's
# window, row 0's columns, they see no edge. The supply view keeps on transistors only the cells
# that the window switches, from a gate-level run on array_supply_lean's stimulus: the cells it
# clocks without moving their outputs as one copy each at m = their count, and the rest held at
# their levels with their leakage.
ARRAY_SPICE_WRITER = $(filter-out $(CONFIG),$(SPICE_WRITER)) signoff/otter_fuse_array.toml
ARRAY_VIEW = SYNTH_TOP=otter_fuse_array_seq NETLIST=$< VIEW=$@ PYTHON=$(PYTHON) yosys -q

sequencer: build/synth/otter_fuse_array_seq.spice build/synth/otter_fuse_array_seq_supply.spice

build/synth/otter_fuse_array_seq.spice: build/synth/otter_fuse_array_seq.v $(ARRAY_SPICE_WRITER)
	VIEW_KIND=rows $(ARRAY_VIEW) -l build/synth/array_spice.log -c synth/otter_fuse_seq_spice.tcl

build/synth/otter_fuse_array_seq_supply.spice: build/synth/otter_fuse_array_seq.v $(ARRAY_SPICE_WRITER)
	VIEW_KIND=window $(ARRAY_VIEW) -l build/synth/array_supply_spice.log -c synth/otter_fuse_seq_spice.tcl

.PHONY: array-supply supply-breakdown
array-supply: sequencer $(CORE_NETLIST)
	signoff sim signoff/otter_fuse_array.toml array_supply --corner tt

# Not run in CI: both IPs' supply benches with each block's vdd behind a sense resistor of its
# own, the two runs side by side. doc/supply_breakdown.rst records them, failures too, and the
# target fails when a run does or when the blocks miss the total by more than 1%.
BREAKDOWN = signoff sim benches/breakdown/otter_fuse_breakdown.toml supply_breakdown -j 1 --corner tt --out build/supply_breakdown/otter_fuse
BREAKDOWN_ARRAY = signoff sim benches/breakdown/otter_fuse_array_breakdown.toml supply_breakdown -j 1 --corner tt \
	--out build/supply_breakdown/otter_fuse_array

supply-breakdown: sequencer $(CORE_NETLIST)
	$(BREAKDOWN) & $(BREAKDOWN_ARRAY) & wait; \
	$(PYTHON) -m otter_fuse.supply_breakdown record --ip otter_fuse --folder build/supply_breakdown/otter_fuse \
	    --command "$(BREAKDOWN)" --ip otter_fuse_array --folder build/supply_breakdown/otter_fuse_array \
	    --command "$(BREAKDOWN_ARRAY)" --record doc/supply_breakdown.rst


# GATES
# The view is rebuilt on every run, because FLOW_NETLIST may name another netlist than the last run's.
gates: $(FLOW_NETLIST) $(CORE_NETLIST) $(SPICE_WRITER)
	mkdir -p build/gates
	NETLIST=$(FLOW_NETLIST) VIEW=build/gates/otter_fuse_seq.spice PYTHON=$(PYTHON) \
		yosys -q -l build/gates/spice.log -c synth/otter_fuse_seq_spice.tcl
	$(PYTHON) -m otter_fuse.gates --netlist $(FLOW_NETLIST) --view build/gates/otter_fuse_seq.spice \
		--record doc/gates.rst --made-by "make gates FLOW_NETLIST=$(FLOW_NETLIST)"

build/flow/otter_fuse_seq.final.v: $(SEQUENCER_SOURCES) $(wildcard flow/*)
	$(PYTHON) flow/run_flow.py

# CHECK
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# The array's configuration runs first, so that its longest single runs (the supply, read and
# program benches and the flow) start early rather than leave cores idle at the end of CI. Two
# configurations at once on every core cost about 12% more CPU a run in a test on the mc bench,
# so they run one after another. Every configuration runs, and any that did not pass fails the
# check at the end.
SIGNOFF_CONFIGS = signoff/otter_fuse_array.toml signoff/sense_core.toml signoff/bit_column.toml \
	signoff/column_switch.toml signoff/column_select.toml $(CONFIG)

check: all
	$(PYTHON) -m pytest -q -n auto tests
	$(MAKE) --no-print-directory logic-test
	@failed=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || failed="$$failed $$config"; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "signoff run failed:$$failed"; exit 1; fi

clean:
	rm -rf build
