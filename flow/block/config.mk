# ORFS design: the block that uses every bolide cell (run with `make block` from the repo root).
# BOLIDE_ROOT, WORK_HOME and BOLIDE_LIB_DIR are given by bolide/block/flow.py; all output goes to build/block.
export DESIGN_NAME     = bolide_block
export DESIGN_NICKNAME = bolide_block
export PLATFORM        = ihp-sg13g2

BLOCK_DIR       := $(BOLIDE_ROOT)/flow/block
export VERILOG_FILES = $(BLOCK_DIR)/bolide_block.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# Our cells: GDS from `bolide build`, Liberty per corner.
# The only switch between the placeholder and the real Liberty is BOLIDE_LIB_DIR
# (bolide/block/flow.py: liberty_dir() sets it; the default is the committed lib/liberty).
BOLIDE_CELLS   ?= $(BOLIDE_ROOT)/build/cells
BOLIDE_LIB_DIR ?= $(BOLIDE_ROOT)/lib/liberty
BOLIDE_NAMES   := celem2_1 celem2clk_1 maj3_1 clkspl_1 hpst_latch_1 ferst_latch_1 \
                  dice_latch_1 tmr_latch_1 tspc_dff_1 tspc_div2_1 tspc_div2r_1 dmp23_1
# bolide.lef with each pin's connected Metal1-3 as its PORT (bolide/block/pinlef.py)
BOLIDE_BLOCK_LEF ?= $(BOLIDE_ROOT)/build/block/bolide_block.lef
export ADDITIONAL_LEFS      = $(BOLIDE_BLOCK_LEF)
export ADDITIONAL_GDS       = $(foreach c,$(BOLIDE_NAMES),$(BOLIDE_CELLS)/$(c).gds)
export ADDITIONAL_TYP_LIBS  = $(BOLIDE_LIB_DIR)/bolide_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(BOLIDE_LIB_DIR)/bolide_ss_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(BOLIDE_LIB_DIR)/bolide_ff_1p32V_m40C.lib

# never let synthesis or the resizer pick our cells on their own
export DONT_USE_CELLS += $(BOLIDE_NAMES)
# fill cells only: the kit's decaps break M1.b (kit-notes)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the platform's power ring and TopMetal straps want a core of 100 um, 20 um inside the die
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.30
