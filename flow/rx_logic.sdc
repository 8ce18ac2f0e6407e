# ============================================================================
# rx_logic.sdc    clocks, ports and crossings of rx_logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set wclk_period    8.0
set clk250_period  4.0

create_clock -name wclk   -period $wclk_period   [get_ports wclk]
create_clock -name clk250 -period $clk250_period [get_ports clk250]

set_clock_uncertainty -setup 0.25 [get_clocks wclk]
set_clock_uncertainty -hold  0.05 [get_clocks wclk]
set_clock_uncertainty -setup 0.15 [get_clocks clk250]
set_clock_uncertainty -hold  0.05 [get_clocks clk250]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set data_inputs   [get_ports {d[*]}]
set async_inputs  [get_ports {rst_n slip}]
set bus_inputs    [get_ports {reg_write reg_address[*] reg_wdata[*]}]
set word_outputs  [get_ports {word[*] word_valid prbs_gen_symbols[*]}]
set level_outputs [get_ports {reg_rdata[*] ctle_code[*] thresholds[*] analog_en null_en
                              tx_idle dll_en dll_preset rate}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $data_inputs $async_inputs $bus_inputs]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Data from the demux
# ----------------------------------------------------------------------------

# The demux launches d[15:0] on the falling edge of clk250. The bounds come
# from its bench at ss 125 C and ff -40 C, which the flow bench runs first:
# the latest edge at ss sets -max and the earliest at ff sets -min.
set demux_max $::env(DEMUX_DELAY_MAX_NS)
set demux_min $::env(DEMUX_DELAY_MIN_NS)

set_input_delay -clock clk250 -clock_fall -max $demux_max $data_inputs
set_input_delay -clock clk250 -clock_fall -min $demux_min $data_inputs

# ----------------------------------------------------------------------------
# Register bus and outputs
# ----------------------------------------------------------------------------

set_input_delay  -clock wclk   -max 2.0 $bus_inputs
set_input_delay  -clock wclk   -min 0.5 $bus_inputs
set_output_delay -clock wclk   -max 2.0 $level_outputs
set_output_delay -clock wclk   -min 0.0 $level_outputs
set_output_delay -clock clk250 -max 1.0 $word_outputs
set_output_delay -clock clk250 -min 0.0 $word_outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# The reset and the slip flag land on synchronisers. Each keeps a bound of
# one clk250 period without clock latency, and no hold check.
set_input_delay -clock wclk 0.0 $async_inputs
set_max_delay -ignore_clock_latency $clk250_period -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# The count handshake reads its bus two wclk edges after the acknowledge
# passes its synchroniser, and the observe select is static during a count.
# Each crossing is held to one period of its receiving clock without clock
# latency, and has no hold check; a clock group would drop both bounds.
set_max_delay -ignore_clock_latency $wclk_period   -from [get_clocks clk250] -to [get_clocks wclk]
set_max_delay -ignore_clock_latency $clk250_period -from [get_clocks wclk]   -to [get_clocks clk250]
set_false_path -hold -from [get_clocks clk250] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk]   -to [get_clocks clk250]
