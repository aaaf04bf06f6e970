# Loop logic constraints

current_design bosun_logic

# Define REF, 50 MHz
# The logic runs on REF's falling edge. The detectors decide after REF's rising edge, and
# the DCO and dividers take new codes before the next rising edge.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
set ref_period 20.0

# Define divider A's feedback as a clock
# fb_a clocks the band search's edge counter, so it is a clock of its own and not data. Its
# fastest rate is the DCO's top band at ff over the smallest modulus (1.79 GHz / 10), taken
# as 200 MHz. The count crosses to REF through the counter's synchronisers and is read only
# once the window has closed, so the two clocks are asynchronous.
create_clock -name fb_clk -period 5.0 [get_ports fb_a]
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb_clk]
set_clock_uncertainty 0.1 [all_clocks]

# Apply a 5 % derate to every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Give every input a driver and every output a load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# Time the decisions and divider B's feedback from REF's rising edge
set_input_delay 1.0 -clock ref_clk [get_ports {slow fast disagree mismatch fb_b}]

# Time the register bus from REF's rising edge
# The host drives reg_we, reg_addr and reg_wdata from its own flops on REF's rising edge and
# reads reg_rdata at the next rising edge. A tenth of the cycle (2 ns) is left to the host at
# each end, which the host's integration must meet.
set host_delay [expr {0.1 * $ref_period}]
set_input_delay $host_delay -clock ref_clk [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_output_delay $host_delay -clock ref_clk [get_ports {reg_rdata[*]}]

# Require the codes half a cycle after REF's falling edge
set codes {}
foreach port [all_outputs] {
    if {![string match reg_rdata* [get_full_name $port]]} {
        lappend codes $port
    }
}
set_output_delay [expr {$ref_period / 2}] -clock ref_clk -clock_fall $codes

# Leave the reset's assertion untimed
# rst_n clears the reset synchroniser at once and is released through its two flops, so only
# the synchroniser's output is timed to the other registers.
set_false_path -from [get_ports rst_n]
