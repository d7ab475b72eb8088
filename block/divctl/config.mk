# Divider-control logic on the amplegate platform
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = divctl_logic
export DESIGN_NICKNAME = divctl_logic
export PLATFORM = amplegate

export VERILOG_FILES = $(BLOCK_DIR)/divctl_logic.v
export SDC_FILE = $(BLOCK_DIR)/divctl_logic.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# The ports stand for the block's register pins, which drive and take the
# logic directly, so the flow adds no port buffers
export DONT_BUFFER_PORTS = 1
