# Nuncal logic: one clock, CLK at 250 MS/s, for the OpenROAD flow and the flow bench's own timing.
# The next line is also read by the flow's synthesis for ABC's clock period.
set clk_period 4.0

current_design nuncal_logic
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on-chip variation, early and late, on every cell and net delay of clock and data paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come through a kit buffer, and each output feeds a kit buffer ahead of a switch driver
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Port budgets count from the mean clock arrival at the registers once the tree is built
# ('-clock clk' before it); see signoff's help on timing. run.sh names the helper.
source $::env(NUNCAL_SDC_HELPER)
set nuncal_outside [at_mean_arrival clk]

# DATA, SCAN_* are launched outside on CLK
set_input_delay {*}$nuncal_outside -max 1.2 [get_ports {data[*] scan_en scan_in}]
set_input_delay {*}$nuncal_outside -min 0.1 [get_ports {data[*] scan_en scan_in}]

# cmp_out moves after CLK falls, because the comparator strobes while CLK is low in trim, and
# its SR latch holds the decision through the rising edge: a half-cycle path from the falling
# edge at the CLK pin, which also clocks the strobe. The 1.2 ns for the strobe, the decision
# and the SR latch is an allowance, not a measured delay.
set_input_delay -clock clk -clock_fall -max 1.2 [get_ports cmp_out]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports cmp_out]

# The switch drivers are latches, transparent while CKD is low, and the clock buffer makes CKD
# from the CLK pin. The data lines must reach the drivers the setup time before CLK falls at
# the pin, and hold for the hold time after it rises, both counted at the pin and taken from
# the interface bench. The fast Liberty corner takes the fast bench's figures and the slow
# one the worst of the three corners; the flow, which repairs both corners at once, takes the
# fast hold and the worst setup. The interface rows bound the bench at these numbers. Bench
# figures (signoff sim signoff/nuncal.toml interface, schematic) at tt, slow and fast: hold
# 0.160, 0.242 and 0.125 ns; setup -0.126, -0.197 and -0.091 ns.
set nuncal_corner [expr {[info exists ::env(NUNCAL_CORNER)] ? $::env(NUNCAL_CORNER) : "flow"}]
switch -- $nuncal_corner {
  fast    { set nuncal_setup -0.05; set nuncal_hold 0.15 }
  flow    { set nuncal_setup -0.05; set nuncal_hold 0.15 }
  default { set nuncal_setup -0.05; set nuncal_hold 0.25 }
}
if {[info exists ::env(NUNCAL_OUTPUT_HOLD_EXTRA)]} {
  set nuncal_hold [expr {$nuncal_hold + $::env(NUNCAL_OUTPUT_HOLD_EXTRA)}]
}
set nuncal_drivers [get_ports {msb_d[*] lsb_d[*] cal_d[*]}]
set_output_delay -clock clk -max [expr {$clk_period / 2 + $nuncal_setup}] $nuncal_drivers
set_output_delay -clock clk -min [expr {-$nuncal_hold}] $nuncal_drivers

# The other outputs feed the trim switches, the comparator and the pins; they are due half a
# period after the registers' edge.
set nuncal_others [get_ports {msb_t[*] lsb_t cal_t[*] cmp_en cmp_chop trim_done trim_fault scan_out}]
set_output_delay {*}$nuncal_outside -max [expr {$clk_period / 2}] $nuncal_others
set_output_delay {*}$nuncal_outside -min 0.0 $nuncal_others

# TRIM and RST_N are asynchronous: TRIM enters a two-register synchroniser, and RST_N clears
# the reset synchroniser at once and is released through it. Each keeps a bound of one period
# from the pin, whatever the clock's latency, and no hold check; recovery and removal are timed
# from the synchroniser's output.
set_input_delay {*}$nuncal_outside 0.0 [get_ports {trim rst_n}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {trim rst_n}]
set_false_path -hold -from [get_ports {trim rst_n}]
