export DESIGN_NAME = crucal_sar
export DESIGN_NICKNAME = crucal_sar
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/crucal_sar.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 31250

# CORNERS
# Repair runs at both corners together. ss is the project's own ss corner (1.62 V, -40 C);
# for hold the fastest kit view is taken, which is colder than the project's ff (85 C).
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Latency balancing and dummy loads are left out. The balancer delayed the ungated
# branch to the clock gates' depth with a chain of buffers that toggled on every edge,
# and rst_top, launched on the falling edge, then reached the DAC 0.63 ns late at ss.
# The tree is built of clkbuf_2, since no branch has more than 23 sinks, and the resizer
# sizes it afterwards. Only clk and the engine and result clocks get a tree. Each pair
# gate drives its six or seven flip-flops itself, where the tree builder would add three
# buffers to every pair clock.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
    -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_4 \
    -clk_nets "clk engine_clk result_clk"

# FLOORPLAN AND PLACEMENT
# A denser block has shorter wires, and most of the logic's power charges wire. At 25 %
# the right-hand pins also met the VSS stripe's vias on met3 and the router never cleared them.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
