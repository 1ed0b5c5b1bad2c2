export DESIGN_NAME = darvox_logic
export DESIGN_NICKNAME = darvox_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DARVOX_ROOT)/rtl/darvox_logic.sv
export SDC_FILE = $(DARVOX_ROOT)/flow/darvox_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export USE_FILL = 1

# Fillers only: the platform's decap fill leaks about 3.4 uA at fast and 85 C in power-down.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
