# rumgrid: layouts, tests and sign-off of dac10_msb

PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
CONFIG := signoff/dac10_msb.toml
GDS_DIR := build/gds
CELLS := bias bias_mirror current_cell switch_pair unary_cell unary_tile binary_bank bank_tile decoupling \
  unary_array routed_tile routed_array dac10_msb
PLACEMENT := designs/dac10_msb/placement.csv
ARRAY_GDS := $(GDS_DIR)/unary_array.gds

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK := ihp-sg13g2

TEST_STEPS := layout sequence schematic check-layout pytest check-repeat lvs-klayout signoff \
  avss-spread

.PHONY: all layout sequence schematic check-layout array-plot check-repeat pytest test signoff \
  clean lvs-klayout sequence-plots scaling settle-study avss-spread linearity linearity-netlist \
  linearity-plot mc carry carry-check strap-check

all: layout sequence schematic signoff

layout:
	$(KLAYOUT) -zz -rd out=$(GDS_DIR) -r scripts/make_layout.py

# Balanced order of the 63 slots; signoff compares it with the committed copy
sequence:
	$(PYTHON) -m rumgrid.sequence.placement --case dac10_msb --out build/sequence/placement.csv

# Array schematic from the placement; signoff compares it with the committed copy
schematic:
	$(PYTHON) -m rumgrid.schematic --placement $(PLACEMENT) --out build/schematic/unary_array.spice
	$(PYTHON) -m rumgrid.schematic --placement $(PLACEMENT) --out build/schematic/routed_array.spice \
	  --name routed_array --dummies
	$(PYTHON) -m rumgrid.schematic --placement $(PLACEMENT) --out build/schematic/dac10_msb.spice \
	  --name dac10_msb

# Own checks on the array's GDS (needs make layout first) and on the block's schematic
check-layout:
	$(PYTHON) -m rumgrid.checks.dummy_row $(ARRAY_GDS)
	$(PYTHON) -m rumgrid.checks.guard_ring $(ARRAY_GDS)
	$(PYTHON) -m rumgrid.checks.labels $(ARRAY_GDS) --placement $(PLACEMENT)
	$(PYTHON) -m rumgrid.checks.tree_resistance $(GDS_DIR)/routed_array.gds --report build/route/trunks.csv
	$(PYTHON) -m rumgrid.checks.order $(GDS_DIR)/routed_array.gds --placement $(PLACEMENT)
	$(PYTHON) -m rumgrid.checks.emitters $(GDS_DIR)/dac10_msb.gds
	$(PYTHON) -m rumgrid.checks.base_emitter cells/dac10_msb.spice --top dac10_msb

# Pictures of the drawn array and of the routed one, read back from their GDS
array-plot:
	$(PYTHON) -m rumgrid.array_plot $(ARRAY_GDS) --out build/plots/unary_array.png
	$(PYTHON) -m rumgrid.array_plot $(GDS_DIR)/routed_array.gds --out build/plots/routed_array.png
	$(PYTHON) -m rumgrid.array_plot $(GDS_DIR)/dac10_msb.gds --out build/plots/dac10_msb.png

# Build twice into scratch folders and compare byte for byte
check-repeat:
	rm -rf build/repeat
	$(KLAYOUT) -zz -rd out=build/repeat/a -r scripts/make_layout.py
	$(KLAYOUT) -zz -rd out=build/repeat/b -r scripts/make_layout.py
	@for cell in $(CELLS); do \
	  cmp build/repeat/a/$$cell.gds build/repeat/b/$$cell.gds || exit 1; \
	  cmp build/repeat/a/$$cell.gds $(GDS_DIR)/$$cell.gds || exit 1; \
	  echo "same GDS twice: $$cell"; \
	done

pytest:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run $(CONFIG)

# AVSS potential of every unary cell of the routed array, from the netlist and
# the piece locations that signoff's rc extraction left (needs make signoff).
# Every TopMetal1 band is held at 0 V at its tie stacks; the bank and its
# diode leg draw their own currents and are not counted.
SIGNOFF_WORK := build/signoff/dac10_msb
avss-spread:
	$(PYTHON) -m rumgrid.measure.avss $(SIGNOFF_WORK)/netlists/routed_array.spice \
	  --nodes $(SIGNOFF_WORK)/cells/routed_array/rc/flat.res.ext \
	  --held-near $(GDS_DIR)/routed_array.gds --spread-of 'x[0-9]+_tail' \
	  --current-of 'xbank_t0+xbank_t1+xbank_t2+xbank_t3=29.325e-6' --current-of vb0=5.213e-6 \
	  --max 0.5

# Run the steps in order and print the time of each
test:
	@for step in $(TEST_STEPS); do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "step $$step took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build

# Kit's KLayout LVS deck on each cell (needs make layout first)
LVS_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
LVS_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
LVS_TIMEOUT ?= 600
LVS_DIR := build/lvs-klayout
# The placed array's outputs are pieces that the router joins, which the kit's
# deck takes as separate nets; the routed array stands for it there.
KIT_LVS_CELLS := $(filter-out unary_array,$(CELLS))

lvs-klayout:
	$(PYTHON) scripts/lvs_klayout.py --deck "$(LVS_DECK)" --deck-python "$(LVS_PYTHON)" \
	  --timeout $(LVS_TIMEOUT) --gds $(GDS_DIR) --schematics cells --out $(LVS_DIR) $(KIT_LVS_CELLS)

# Array and INL pictures of every sequence case, dac10_msb from its placement
sequence-plots:
	$(PYTHON) -m rumgrid.sequence.plots --out build/plots --placement designs/dac10_msb/placement.csv

# Cost of one op and one full-scale transient of N extracted unary cells on
# the bias block, one run at a time on one thread; outside CI
SCALING_CELLS ?= 8,16,32,64
SCALING_CORNERS ?= tt,ss_hot

scaling: layout
	$(SIGNOFF) extract $(CONFIG) unary_cell bias
	$(PYTHON) scripts/scaling.py --cells $(SCALING_CELLS) --corners $(SCALING_CORNERS) --out build/scaling

# The linearity bench of signoff at each corner, outside signoff: each
# switch's current summed in switching order into INL and DNL, and the
# VB0 - AVSS spread. The corners are independent, so make -j2 runs two at a time.
LINEARITY_CORNERS ?= tt ss_hot ss_cold ff_cold ff_hot
LINEARITY_DIR := build/linearity

linearity: linearity-netlist
	$(MAKE) --no-print-directory $(LINEARITY_CORNERS:%=linearity-%)

linearity-netlist: layout
	$(SIGNOFF) extract $(CONFIG) dac10_msb

linearity-%:
	$(PYTHON) -m rumgrid.benches.linearity --netlist build/extracted/dac10_msb.spice --corner $* \
	  --out $(LINEARITY_DIR)/$*

# The linearity bench with the 63 major carries swept at transistor level at
# every corner, each sweep minutes long; outside CI. make -j2 runs two
# corners at once.
CARRY_DIR := build/carry

carry: linearity-netlist
	$(MAKE) --no-print-directory $(LINEARITY_CORNERS:%=carry-%)

carry-%:
	$(PYTHON) -m rumgrid.benches.linearity --netlist build/extracted/dac10_msb.spice --corner $* \
	  --carry --out $(CARRY_DIR)/$*

# The step at one major carry from two separate operating points against the
# carry sweep's step there (needs make carry-tt)
CARRY_PAIR ?= 32

carry-check:
	$(PYTHON) -m rumgrid.benches.carry --netlist build/extracted/dac10_msb.spice --corner tt \
	  --sweep $(CARRY_DIR)/tt/carry.csv --pair $(CARRY_PAIR) --out build/carry_check

# Mismatch samples of the linearity bench at tt beyond CI's 40: shards of
# MC_SHARD samples, each an independent signoff sim with its own draw
# (seeds 10000 s + 1 on), so make -j runs them side by side; then INL and DNL
# over all samples and their histogram
SAMPLES ?= 200
MC_SHARD ?= 50
MC_DIR := build/mc
MC_SHARDS = $(shell seq 1 $$(( ($(SAMPLES) + $(MC_SHARD) - 1) / $(MC_SHARD) )))

mc: $(MC_SHARDS:%=mc-shard-%)
	$(PYTHON) -m rumgrid.mc $(MC_SHARDS:%=$(MC_DIR)/shard_%) --samples $(SAMPLES) --out $(MC_DIR)

mc-shard-%: layout
	@left=$$(( $(SAMPLES) - ($* - 1) * $(MC_SHARD) )); \
	count=$$(( left < $(MC_SHARD) ? left : $(MC_SHARD) )); \
	echo "shard $*: $$count samples"; mkdir -p $(MC_DIR); \
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples $$count --seed $* -j 1 \
	  --out $(MC_DIR)/shard_$* > $(MC_DIR)/shard_$*.log 2>&1 || { tail -20 $(MC_DIR)/shard_$*.log; exit 1; }

# Rise along each ground strap at tt in the extracted block against the hand
# calculation; reads the node places of signoff's extraction
STRAP_NODES := build/signoff/dac10_msb.extract.dac10_msb/cells/dac10_msb/rc/flat.res.ext

strap-check: linearity-netlist
	$(PYTHON) -m rumgrid.benches.linearity --netlist build/extracted/dac10_msb.spice --corner tt \
	  --save-voltages --out build/strap
	$(PYTHON) -m rumgrid.measure.strap build/strap/op/op.raw --nodes $(STRAP_NODES) \
	  --gds $(GDS_DIR)/dac10_msb.gds

# INL and DNL against code at every corner that make linearity has run
linearity-plot:
	$(PYTHON) -m rumgrid.linearity_plot $(foreach corner,$(LINEARITY_CORNERS),\
	  $(corner)=$(LINEARITY_DIR)/$(corner)/curve.csv) --out build/plots/linearity.png

# Full-scale settling of the array bench at every corner and load, with and
# without the drawn decoupling, and the COM and VBCAS cross-check at tt;
# outside CI
SETTLE_DECOUPLING ?= none,cell
SETTLE_JOBS ?= 2

settle-study: layout
	$(SIGNOFF) extract $(CONFIG) bias unary_cell binary_bank decoupling
	$(PYTHON) -m scripts.settle_study --decoupling $(SETTLE_DECOUPLING) --jobs $(SETTLE_JOBS) \
	  --out build/settle_study
	$(PYTHON) -m scripts.settle_study --corners tt --loads 12.5 --decoupling cell --probe \
	  --jobs 1 --out build/settle_study/probe
