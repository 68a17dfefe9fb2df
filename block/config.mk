# ZORA block design

export DESIGN_NAME = zora_block
export PLATFORM = zora
export PLATFORM_DIR = $(ZORA_ROOT)/build/platform

export SYNTH_NETLIST_FILES = $(ZORA_ROOT)/build/block/zora_block.v
export SDC_FILE = $(ZORA_ROOT)/build/block/zora_block.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# fixed seed for the detailed router
export OR_SEED = 7

# Timing-driven placement first removes every buffer, which would take the
# library's own buffers out of the block, so place for wire length alone
export GPL_TIMING_DRIVEN = 0
