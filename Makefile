CELLS := ncl_inv_1 ncl_th12_1 ncl_th22_1 ncl_th22_2 ncl_th22n_1 ncl_th22d_1 ncl_th23_1 ncl_th33_1 ncl_th44_1 ncl_buf_2 ncl_tie_1 ncl_tap_1 ncl_fill_1
SYNTH := target/release/artworksynth
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= $(PYTHON_EXE)
SOURCES := Cargo.toml Cargo.lock synth/Cargo.toml $(wildcard synth/src/*.rs synth/src/*/*.rs)
TEMPLATE := template/template.toml template/rules.toml
BENCH_RUNS ?= 20
CHARACTERISE := target/release/characterise
CHARACTERISER_SOURCES := characteriser/Cargo.toml $(wildcard characteriser/src/*.rs)
LIBS := lib/ncl_tt_025C_1v80.lib lib/ncl_ss_100C_1v60.lib
MODELS := $(filter-out cells/ncl_tap_1.v cells/ncl_fill_1.v,$(CELLS:%=cells/%.v))
WORKERS ?= $(shell nproc)

.PHONY: all cells narrow lef check test taps relaxed deck contacts ordering pins signoff bench clean extract characterise fine-step liberty models hand datasheets kit block block-synth adder4-netlist slice icarus routing networks block-second block-devices hold udp slice-bench slice-hand tie-fill cell-count

all: cells

$(SYNTH): $(SOURCES)
	cargo build --release --locked
	touch $@

$(CHARACTERISE): $(SOURCES) $(CHARACTERISER_SOURCES)
	cargo build --release --locked
	touch $@

build/cells.stamp: $(SYNTH) $(TEMPLATE) $(CELLS:%=cells/%.spice) scripts/gds.tcl
	$(SYNTH) --template template --out build $(CELLS:%=cells/%.spice)
	$(SYNTH) site --template template --out build/lef
	CELLS="$(CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) scripts/gds.tcl > build/magic_gds.log 2>&1 || (cat build/magic_gds.log; exit 1)
	touch $@

cells: build/cells.stamp

# one cell only, for a planted fault's copy: make narrow CELL=name
narrow: $(SYNTH)
	$(SYNTH) --template template --out build cells/$(CELL).spice
	CELLS="$(CELL)" magic -dnull -noconsole -rcfile $(MAGICRC) scripts/gds.tcl > build/magic_gds.log 2>&1 || (cat build/magic_gds.log; exit 1)

# renews the committed LEF files from a fresh build
lef: cells
	cp $(CELLS:%=build/lef/%.lef) build/lef/ncl_site.lef lef/

test: $(SYNTH) $(CHARACTERISE)
	cargo test --release --locked
	$(PYTHON) tests/test_datasheet.py
	bash tests/test_open_figure.sh

# the tap's implants, and its two well ties as Magic extracts them, which signoff's netlist of the tap does not show
taps: cells
	$(PYTHON) tests/test_tap_implants.py
	$(PYTHON) scripts/tap_implants.py build/gds/ncl_tap_1.gds
	$(PYTHON) tests/test_tap_ties.py
	$(PYTHON) scripts/tap_ties.py --gds build/gds/ncl_tap_1.gds --cell ncl_tap_1 --require

# the relaxed-rule deck: every spot under a value of template/rules.toml must be in the cell's yield report
relaxed: cells
	$(PYTHON) tests/test_relaxed_deck.py
	$(MAKE) --no-print-directory deck

# the deck alone, on what is built (CELLS=name for one cell)
deck:
	$(PYTHON) scripts/relaxed_deck.py --rules template/rules.toml --template template/template.toml --gds build/gds --reports build/reports $(CELLS)

signoff: cells
	signoff run signoff/ncl.toml

# the contact study over every cell's yield report, beside the kit's cells counted from the kit's GDS in place;
# its share and each cell short of its kit cell are open figures while signoff/pending lists them; the hand count of
# one cell must agree with the study
contacts: KIT_GDS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
contacts: KIT_CELLS = sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__buf_2
contacts: HAND ?= doc/studies/contacts_hand.toml
contacts: cells
	$(PYTHON) tests/test_contact_groups.py
	$(PYTHON) scripts/contact_groups.py --out build/reports/contact_groups.toml --gds $(KIT_GDS) $(KIT_CELLS) $(foreach cell,$(CELLS),--gds build/gds/$(cell).gds $(cell))
	scripts/open_figure.sh study:contacts $(SYNTH) study contacts --groups build/reports/contact_groups.toml $(if $(HAND),--hand $(HAND)) --pair ncl_th22_2=sky130_fd_sc_hd__maj3_2 --pair ncl_buf_2=sky130_fd_sc_hd__buf_2 --out doc/studies/contacts.rst $(CELLS:%=build/reports/%.yield.toml)

# the ordering study over the generated networks and the cells
ordering: $(SYNTH)
	scripts/open_figure.sh study:ordering $(SYNTH) study ordering --template template --out doc/studies/ordering.rst $(wildcard tests/cases/networks/net_*.spice) $(CELLS:%=cells/%.spice)

# the routing study: the three families of tests/cases/networks/families.toml synthesised under build/routing, one
# run folder a worker, and every cell written through signoff's drc, lvs and lef; these cells are not library cells.
# The committed families must be what the generator writes.
routing: WORKERS ?= $(shell nproc)
routing: $(SYNTH)
	rm -rf build/routing/families
	$(PYTHON) scripts/gen_networks.py build/routing/families
	@diff -rq build/routing/families tests/cases/networks || { echo "tests/cases/networks is not what scripts/gen_networks.py writes"; exit 1; }
	scripts/open_figure.sh study:routing $(SYNTH) study routing --template template --workers $(WORKERS) --build build/routing --out doc/studies/routing.rst \
		--families tests/cases/networks/families.toml --checks signoff/ncl.limits.toml --tap cells/ncl_tap_1.spice --magicrc $(MAGICRC)

# the fixed sample of signoff/networks.toml and the tap, built apart from the library and through signoff's layout checks
NETWORKS = $(shell $(PYTHON) -c 'import tomllib; print(*tomllib.load(open("signoff/networks.toml", "rb"))["library"]["cells"])')
networks: $(SYNTH)
	@test -n "$(strip $(NETWORKS))" || { echo "no networks read from signoff/networks.toml"; exit 1; }
	rm -rf build/networks
	$(SYNTH) --template template --out build/networks $(NETWORKS:%=tests/cases/networks/%.spice) cells/ncl_tap_1.spice
	$(SYNTH) site --template template --out build/networks/lef
	cd build/networks && printf 'addpath mag\nfile mkdir gds\nforeach cell {%s} {load $$cell -dereference; select top cell; gds write gds/$$cell.gds}\nquit -noprompt\n' "$(NETWORKS) ncl_tap_1" \
		| magic -dnull -noconsole -rcfile $(MAGICRC) > magic_gds.log 2>&1 || (cat magic_gds.log; exit 1)
	@for cell in $(NETWORKS) ncl_tap_1; do test -s build/networks/gds/$$cell.gds || { echo "Magic wrote no build/networks/gds/$$cell.gds"; exit 1; }; done
	signoff run signoff/networks.toml --only drc,abutment,lvs,lef

# OpenROAD pin access of every cell in every orientation, with two access points apart on each signal pin
pins: cells
	$(PYTHON) tests/test_pin_access.py
	$(PYTHON) scripts/pin_access.py --site build/lef/ncl_site.lef --page doc/studies/pins.rst $(CELLS:%=build/lef/%.lef)

# the netlists that the characteriser and signoff's arcs both simulate
extract: cells
	signoff extract signoff/ncl.toml $(CELLS)

# Liberty of every corner of signoff/ncl.limits.toml, one ngspice process for each cell and corner, swept at the index
# grids of the committed lib/ncl_*.lib; a cell that they lack fails until make liberty gives it a grid
CHARACTERISE_RUN = $(CHARACTERISE) --corners signoff/ncl.limits.toml --cells cells/library.toml $(CELLS:%=--cell %) --netlists build/extracted --lef build/lef --run build/characterise --out build/lib --workers $(WORKERS)
characterise: $(CHARACTERISE) extract
	$(CHARACTERISE_RUN) --grids lib

# entries of the committed Liberty files simulated again at a fixed fine step (tests/cases/fine_step/library.toml)
fine-step: $(CHARACTERISE) extract
	rm -rf build/fine_step
	$(CHARACTERISE) fine-step --entries tests/cases/fine_step/library.toml --corners signoff/ncl.limits.toml --cells cells/library.toml --netlists build/extracted --lib lib --run build/fine_step

# searches every cell's index grid afresh, then renews the committed Liberty files and the specify blocks taken from
# the typical one
liberty: $(CHARACTERISE) extract
	$(CHARACTERISE_RUN)
	cp $(LIBS:lib/%=build/lib/%) lib/
	$(CHARACTERISE) specify --lib lib/ncl_tt_025C_1v80.lib $(MODELS)

# the committed models' specify blocks must be those that the committed typical Liberty gives
models: $(CHARACTERISE)
	rm -rf build/models && mkdir -p build/models
	cp $(MODELS) build/models/
	$(CHARACTERISE) specify --lib lib/ncl_tt_025C_1v80.lib $(MODELS:cells/%=build/models/%)
	@for model in $(MODELS:cells/%=%); do cmp -s cells/$$model build/models/$$model || { echo "cells/$$model: its specify block is not the one that lib/ncl_tt_025C_1v80.lib gives; run make liberty"; exit 1; }; done

# the TH22 A to Q delay of the typical Liberty beside a two-stage 0.69 R C estimate
hand: extract
	$(PYTHON) tests/test_th22_hand.py
	$(PYTHON) scripts/th22_hand.py --lib lib/ncl_tt_025C_1v80.lib --netlist build/extracted/ncl_th22_1.spice

# a page for each cell from the committed Liberty files, the synthesiser's reports and the kit study's summary; RUN
# names the run that made them
datasheets: cells doc/studies/kit.toml
	$(PYTHON) tests/test_datasheet.py
	$(PYTHON) scripts/datasheet.py $(LIBS:%=--lib %) --study doc/studies/kit.toml $(if $(RUN),--run "$(RUN)") $(CELLS)

# ncl_th22_1 and ncl_th12_1 beside the kit's maj3_1 fed back and or2_1, on one bench of extracted netlists at both
# corners; bounds not met are open figures while signoff/pending lists them
kit: KIT_NETLISTS = sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__buf_2
kit: extract
	signoff extract signoff/ncl.toml $(KIT_NETLISTS)
	$(PYTHON) tests/test_kit_compare.py
	scripts/open_figure.sh study:kit $(PYTHON) scripts/kit_compare.py --workers 2 --pairs all --page doc/studies/kit.rst

# the block: Yosys on the structural Verilog, then OpenROAD step by step, then the GDS from the DEF and the cells' GDS;
# the slice is the same flow on a width of one (make slice)
DESIGN ?= adder_block
BLOCK ?= build/block
CORE_SITES ?= 140
CORE_ROWS ?= 20
BLOCK_ENV = DESIGN=$(DESIGN) RESULTS_DIR=$(BLOCK) LIBERTY=lib/ncl_tt_025C_1v80.lib SITE_LEF=lef/ncl_site.lef CELL_LEFS="$(CELLS:%=lef/%.lef)" CORE_SITES=$(CORE_SITES) CORE_ROWS=$(CORE_ROWS)
OPENROAD = $(BLOCK_ENV) openroad -exit -no_init -threads 1
SLICE = DESIGN=slice BLOCK=build/slice CORE_SITES=62 CORE_ROWS=9

# the committed structural Verilog must be what its generator writes; a planted fault patches the committed file
adder4-netlist:
	mkdir -p build/netlists
	$(PYTHON) block/gen_adder4.py --out build/netlists/adder4.v
	$(PYTHON) block/gen_adder4.py --bits 1 --top slice --out build/netlists/slice.v --spice build/netlists/slice.spice
	$(PYTHON) block/gen_adder4.py --block --top adder_block --out build/netlists/adder_block.v
	@for file in adder4.v slice.v slice.spice adder_block.v; do \
		cmp -s block/$$file build/netlists/$$file || { echo "block/$$file is not what block/gen_adder4.py writes; run $(PYTHON) block/gen_adder4.py as make adder4-netlist does, with --out block/"; exit 1; }; \
	done

block-synth:
	mkdir -p $(BLOCK)
	$(BLOCK_ENV) NETLIST=block/$(DESIGN).v yosys -q -l $(BLOCK)/1_synth.log -c block/flow/synth.tcl

block: block-synth cells
	@test -f "$(FLOW_HOME)/platforms/sky130hd/setRC.tcl" || { echo "FLOW_HOME='$(FLOW_HOME)' holds no platforms/sky130hd/setRC.tcl; set FLOW_HOME to the OpenROAD-flow-scripts flow folder"; exit 1; }
	for step in floorplan tapcell pdn place route finish timing; do \
		$(OPENROAD) -log $(BLOCK)/$$step.log block/flow/$$step.tcl > /dev/null || { tail -20 $(BLOCK)/$$step.log; exit 1; }; \
	done
	$(PYTHON) block/flow/def2gds.py --def $(BLOCK)/6_final.def --lefs $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef lef/ncl_site.lef $(CELLS:%=lef/%.lef) --gds $(CELLS:%=build/gds/%.gds) --top $(DESIGN) --out $(BLOCK)/6_final.gds
	@grep -E '^[a-z_]+ = ' $(BLOCK)/timing.log

# the 1-bit slice through the same flow (doc/block.rst)
slice:
	$(MAKE) --no-print-directory block $(SLICE)

# the Icarus bench of adder4 on the routed netlist, after its own tests
NETLIST ?= $(BLOCK)/6_final.v
icarus:
	$(PYTHON) tests/test_icarus.py
	$(PYTHON) block/icarus.py --netlist $(NETLIST) --work build/icarus

# second checks of the block's figures: the Liberty arcs along its DATA and NULL paths and its area from the DEF and
# LEF after make block, and the routed lvs device count from the cells' schematics after signoff
block-second:
	$(PYTHON) tests/test_block_second.py
	$(PYTHON) scripts/block_second.py paths --lib lib/ncl_tt_025C_1v80.lib --timing $(BLOCK)/timing.log --data $(BLOCK)/data_path.rpt --null $(BLOCK)/null_path.rpt
	$(PYTHON) scripts/block_second.py area --timing $(BLOCK)/timing.log --def $(BLOCK)/6_final.def --lef lef/ncl_site.lef $(CELLS:%=lef/%.lef)

block-devices:
	$(PYTHON) scripts/block_second.py devices --def $(BLOCK)/6_final.def --schematics cells --report build/signoff/ncl/report.json --odb $(BLOCK)/6_final.odb

# the state-holding bench's figures of the last signoff run beside each hold state's static trip, and its drift on
# ncl_th22_1 without the hold network beside leakage over capacitance
hold: extract
	$(PYTHON) tests/test_hold_second.py
	$(PYTHON) scripts/hold_second.py --workers 2

# every model in cells/ against its cell's logic in cells/library.toml, in Icarus, for every input vector and held value
udp:
	$(PYTHON) tests/test_udp.py

# the slice's wavefront bench: the tests of its judge and of its hand sum, and after signoff the hand sum of the
# Liberty arcs beside the DATA cycle that the bench printed at tt_025C_1v80
SLICE_FIGURES ?= build/signoff/ncl/spec/slice/tt_025C_1v80/post.log
slice-bench:
	$(PYTHON) tests/test_slice_judge.py
	$(PYTHON) tests/test_slice_hand.py

slice-hand:
	$(PYTHON) scripts/slice_hand.py --lib lib/ncl_tt_025C_1v80.lib --figures $(SLICE_FIGURES)

# the tie bench's judge, and the fill's wells and implants beside a logic cell's
tie-fill: cells
	$(PYTHON) tests/test_tie_judge.py
	$(PYTHON) tests/test_fill_cover.py
	$(PYTHON) scripts/fill_cover.py --gds build/gds/ncl_fill_1.gds --lef lef/ncl_fill_1.lef --beside-gds build/gds/ncl_inv_1.gds --beside-lef lef/ncl_inv_1.lef

# every library cell in the block's synthesised netlist and in its final DEF, taps and fills in the DEF alone
cell-count:
	$(PYTHON) tests/test_cell_count.py
	$(PYTHON) scripts/cell_count.py --netlist $(BLOCK)/1_synth.v --def $(BLOCK)/6_final.def $(foreach cell,$(filter ncl_tap_1 ncl_fill_1,$(CELLS)),--physical $(cell)) $(CELLS)

check:
	@for step in cells test udp taps tie-fill relaxed pins contacts ordering networks characterise fine-step models hand kit adder4-netlist block cell-count block-second slice slice-bench icarus signoff slice-hand hold block-devices; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "step $$step took $$(( $$(date +%s) - start )) s"; \
	done

bench: $(SYNTH)
	scripts/bench.sh $(BENCH_RUNS) $(CELLS:%=cells/%.spice)
	scripts/bench.sh 1 --each $(wildcard tests/cases/networks/net_*.spice)

clean:
	rm -rf build target
