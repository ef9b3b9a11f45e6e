# fmx12t: cells, views, block and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/fmx12t.toml
TIMED = scripts/timed
export PYTHONPATH := $(CURDIR)

# group 1: the central cells built so far and the cells that the block needs
CORE = muxtg2 muxi2t xnx2 muxs2 cmp42 inv buf and2 ebufn fa ha tie tap fill

# kit partners of the comparison, hd by signoff extract and hs by our own Magic run
KIT = mux2_1 mux2i_1 xor2_1 xnor2_1 fa_1 fa_2 ha_1 ha_2 ebufn_1 ebufn_2 inv_1 inv_4 buf_1 buf_4 and2_1 and2_2 conb_1

.PHONY: all core tree netlists products platform block sequential more cell site extract kit lib verilog sheets datasheets compare budget views test check signoff pending clean

all: core
	@echo "built:"
	@ls build/gds build/lef build/lib build/verilog | sed 's/^/  /'
	@$(MAKE) -s pending

core: site
	@for one in $(CORE); do $(MAKE) -s cell CELL=$$one || exit 1; done
	@$(MAKE) -s extract
	@$(MAKE) -s kit
	@$(PYTHON) -m fulcrum.ties build/gds/fmx12t__tap_1.gds fmx12t__tap_1
	@$(MAKE) -s lib
	@$(MAKE) -s verilog
	@$(MAKE) -s sheets

# one cell's layout and LEF, as a planted fault's build needs
cell:
	$(PYTHON) cells/$(CELL)/layout.py

site:
	$(PYTHON) -m fulcrum.site

extract:
	$(SIGNOFF) extract $(CONFIG) > build/extract.log 2>&1 || { tail -20 build/extract.log; exit 1; }

kit:
	$(SIGNOFF) extract $(CONFIG) $(KIT:%=sky130_fd_sc_hd__%) --out build/signoff/kit > build/extract_kit.log 2>&1 || { tail -20 build/extract_kit.log; exit 1; }
	$(PYTHON) -m fulcrum.kitextract $(KIT:%=sky130_fd_sc_hs__%) > build/kitextract.log 2>&1 || { tail -20 build/kitextract.log; exit 1; }

# each central cell beside its kit partner at every corner, printed and written to build/comparison.md
compare:
	$(PYTHON) -m fulcrum.compare

# Liberty at every corner of the specification, from the extracted netlists
lib:
	$(PYTHON) -m fulcrum.characterise

# cell models with specify blocks from the typical Liberty
verilog:
	$(PYTHON) -m fulcrum.specify build/lib/fmx12t__tt_025C_1v80.lib

# datasheets of the built cells, under build/datasheets only
sheets:
	$(PYTHON) -m fulcrum.datasheet

# copy the built datasheets over the committed ones, for a commit
datasheets: sheets
	mkdir -p doc/cells
	rm -f doc/cells/*.md doc/cells/*.svg
	cp build/datasheets/*.md build/datasheets/*.svg doc/cells/

# 25-point batches at ss for the CI budget: the MUX2 and the compressor
budget:
	$(PYTHON) -m fulcrum.budget

# the 8x8 and 12x12 trees beside the thesis's Tables 2 and 4
tree:
	$(PYTHON) -m fulcrum.block.tree

# the four mult8 maps, and the fmx12t map with a muxs2 at every sum bit
netlists:
	$(PYTHON) -m fulcrum.block.netlist
	$(PYTHON) -m fulcrum.block.netlist fmx12t --sums muxs2

# all 65,536 operand pairs through each netlist
products: netlists
	$(PYTHON) -m fulcrum.block.products build/block/netlist/*.v

# the fmx12t platform of the flow, from the stock sky130hd platform and the build's views
platform: netlists
	$(PYTHON) -m fulcrum.block.platform --netlist build/block/netlist/mult8_fmx12t.v

# group 2: the netlists and their exhaustive runs, the platform, and the four proof blocks routed, run and timed
block: products platform
	$(PYTHON) -m fulcrum.block

sequential:
	@echo "group 3 (sequential): not built yet, see signoff/pending"

more:
	@echo "group 4 (more): not built yet, see signoff/pending"

# copy the built views and datasheets over the committed ones, for a commit
views: core
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	$(MAKE) -s datasheets

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "pending (signoff/pending):"
	@sed 's/^/  /' signoff/pending

check:
	$(TIMED) tests $(MAKE) -s test
	$(TIMED) tree $(MAKE) -s tree
	$(TIMED) core $(MAKE) -s core
	$(TIMED) block $(MAKE) -s block
	$(TIMED) sequential $(MAKE) -s sequential
	$(TIMED) more $(MAKE) -s more
	$(TIMED) signoff $(MAKE) -s signoff
	$(TIMED) compare $(MAKE) -s compare
	@$(MAKE) -s pending

clean:
	rm -rf build
