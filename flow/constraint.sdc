# CLOCKS
# 32 MHz: 16 cycles a conversion at 2 MS/s.
set period 31.25
create_clock -name clk -period $period [get_ports clk]

# CMP_CLK is ~clk & cmp_enable, so it rises at the falling edge of clk. It is created on the
# port, which holds whatever gate synthesis chooses, and leaves the logic as a forwarded clock.
create_generated_clock -name cmp_clk -source [get_ports clk] -divide_by 1 -invert -combinational \
    [get_ports cmp_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The chip's clock reaches clk through a kit clock buffer with 200 ps edges, as in the benches.
set_input_transition 0.2 [get_ports clk]
set_input_transition 0.5 [get_ports {rst_n cal_req nmc_load nmc_in[*]}]

# The comparator's SR latch drives cmp_p and cmp_n with kit nand2_1 gates.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports {cmp_p cmp_n}]

# Each UP or DN bit drives an inv_1 and a nor3_1 on either side of the DAC; 20 fF includes the
# route into the core. The same load is taken for every output.
set_load 0.02 [all_outputs]

# COMPARATOR DECISION
# Decision time of crucal_comp at ss, 1.62 V and -40 C: 4.22 ns from CMP_CLK rising (50 %) to
# OUTP or OUTN crossing 50 %, with 1 mV across 0.7 pF top plates and the clock through a kit
# clkbuf_2, and 4.59 ns with 0.1 mV (scratch transient on the comparator schematic). 6.5 ns
# adds 1.9 ns for smaller inputs and for CMP_CLK's own path through its gate and output
# buffer, which the registers' clock tree does not share. The SR latch moves no earlier
# than the CMP_CLK edge.
set_input_delay -clock clk -clock_fall -max 6.5 [get_ports {cmp_p cmp_n}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {cmp_p cmp_n}]

# DAC AND PUMP CONTROLS
# The DAC settles in the first half of a cycle, ahead of CMP_CLK at mid-cycle. Each bit needs
# 12 ns at ss to settle to 0.25 LSB11, so these outputs are checked against the falling edge
# with 12 ns outside, which leaves the logic T/2 - 12 = 3.6 ns from the rising edge.
set dac_settle 12.0
set dac_controls [get_ports {up[*] dn[*] smp cal_en pump}]
set_output_delay -clock clk -clock_fall -max $dac_settle $dac_controls
set_output_delay -clock clk -clock_fall -min 0.0 $dac_controls

# rst_top leaves on the falling edge and its release is the sampling instant. The top-plate
# switches get the same 12 ns before SMP moves at the next rising edge.
set_output_delay -clock clk -max $dac_settle [get_ports rst_top]
set_output_delay -clock clk -min 0.0 [get_ports rst_top]

# DIGITAL OUTPUTS
# Results and calibration state go to the receiver's logic on clk, which gets half a period.
set results [get_ports {dout[*] draw[*] valid cal_busy cal_done cal_fail nmc_sum[*] \
    last_count[*] count_total[*] last_span[*]}]
set_output_delay -clock clk -max [expr {$period / 2}] $results
set_output_delay -clock clk -min 0.0 $results

# CONTROL INPUTS
# nmc_load and nmc_in come from the receiver's registers on clk and are held for many cycles.
# They are timed as synchronous inputs all the same, with half a period outside.
set static_inputs [get_ports {nmc_load nmc_in[*]}]
set_input_delay -clock clk -max [expr {$period / 2}] $static_inputs
set_input_delay -clock clk -min 0.0 $static_inputs

# cal_req is asynchronous and lands on a two-flop synchroniser, and rst_n is an asynchronous
# reset with no synchroniser in this block. Neither has a hold or removal check, but both keep
# a bound of one period so that the reset tree releases every register within one cycle.
set async_inputs [get_ports {rst_n cal_req}]
set_max_delay -ignore_clock_latency $period -from $async_inputs
set_false_path -hold -from $async_inputs
