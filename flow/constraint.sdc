# Skorvi conversion logic constraints

# Port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl

# 120 MHz conversion clock (Skorvi architecture, first paragraph)
create_clock -name clk -period 8.333 [get_ports clk]

# Comparator strobes clk1 = clk & en1 and clk2 = clk & en2, forwarded to comp1 and comp2
create_generated_clock -name strobe1 -source [get_ports clk] -combinational [get_ports clk1]
create_generated_clock -name strobe2 -source [get_ports clk] -combinational [get_ports clk2]

# 5% on-chip variation, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs: each driven by a small inverter
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {cmp1 cmp2 rst_n}]
# Outputs: two minimum driver inverters and the wire to the analog block, an estimate
set_load 0.02 [all_outputs]

# Port budgets; trials and decisions from measurements at ss_cold, rounded up
# comp1: 0.83 ns for 0.1 mV, slowest of 20 mismatch samples at 0.70 V, to the first output that rises; cmp1 falls one latch gate later, which the budget leaves out (Comparators, Results; comp1 delay_ns, signoff sim signoff/skorvi.toml comp1 --corner ss_cold --samples 20)
set decision1_ns 1.0
# comp2: 1.44 ns for 0.1 mV and 0.94 ns for 2 mV (a quarter step) at 0.84 V, to the first output that rises; cmp2 falls one latch gate later, which the budget leaves out (Comparators, Results; comp2_char delay_ns, signoff sim signoff/skorvi.toml comp2_char --corner ss_cold --at vcm=0.84 --at od=0.1m,2m)
set decision2_ns 1.5
# trk1: the first trial settles to 13 mV at the input, the plan's settling and kickback share of the 58 mV that the redundancy corrects, in 3.42 ns (Stage-1 array and switches, Trial settling; trial1_settle settle_first_ns, signoff sim signoff/skorvi.toml trial1_settle --corner ss_cold --at vin=0.78,-0.78)
set settle_trk1_ns 3.45
# b1: the bit trials settle to 13 mV at the input in 2.82 ns (Stage-1 array and switches, Trial settling; trial1_settle settle_ns, same command)
set settle_b1_ns 3.0
# b2, trk2: settle to a quarter LSB2 at comp2 in 2.41 ns, the first trial in 2.21 ns (Stage-2 DAC, Results; cdac2 settle_ns and settle_first_ns, signoff sim CONFIG cdac2 --corner ss_cold)
set settle2_ns 3.0
# Hold: a trial stays while the comparator decides, 2 ns for 0.1 mV (Skorvi architecture, Blocks and ports)
set hold_ns 2.0
# amp and rst_ota: settled before the next clock edge in the analog block; the timing plan gives no figure
set phase_ns 4.0
# Ports to synchronous logic, which the timing plan does not budget: half the period
set logic_ns 4.167

# A decision is ready its decision time after its strobe; the latch holds it until the next strobe
set_input_delay -clock strobe1 -max $decision1_ns [get_ports cmp1]
set_input_delay -clock strobe1 -min 0.0 [get_ports cmp1]
set_input_delay -clock strobe2 -max $decision2_ns [get_ports cmp2]
set_input_delay -clock strobe2 -min 0.0 [get_ports cmp2]

# A trial settles before the strobe that reads it, and holds while the comparator decides
set_output_delay -clock strobe1 -max $settle_trk1_ns [get_ports trk1]
set_output_delay -clock strobe1 -max $settle_b1_ns [get_ports {b1[*]}]
set_output_delay -clock strobe1 -min -$hold_ns [get_ports {trk1 b1[*]}]
set_output_delay -clock strobe2 -max $settle2_ns [get_ports {trk2 b2[*]}]
set_output_delay -clock strobe2 -min -$hold_ns [get_ports {b2[*]}]
# trk2 moves on rising edges at 9.0 and 15.0, where clk2 stays low
set_output_delay -clock strobe2 -min 0.0 [get_ports trk2]

# OTA phases settle before the next clock edge in the analog block
set phases [get_ports {amp rst_ota}]
set_output_delay {*}[at_mean_arrival clk] -max $phase_ns $phases
set_output_delay {*}[at_mean_arrival clk] -min 0.0 $phases
# dmy: the dummy step settles during the 50 ns of amplification, so dmy, launched at 8.5, need only arrive by the edge at 9.0 that launches amp (Stage-1 array and switches, Trial settling)
set_output_delay {*}[at_mean_arrival clk] -max 0.0 [get_ports dmy]
set_output_delay {*}[at_mean_arrival clk] -min 0.0 [get_ports dmy]

# Reset: from a rising-edge register outside, half of the half cycle to the falling-edge registers
set_input_delay {*}[at_mean_arrival clk] -max [expr {$logic_ns / 2}] [get_ports rst_n]
set_input_delay {*}[at_mean_arrival clk] -min 0.0 [get_ports rst_n]
# Code and valid: captured by the receiving logic on the next rising edge
set_output_delay {*}[at_mean_arrival clk] -max $logic_ns [get_ports {code[*] valid}]
set_output_delay {*}[at_mean_arrival clk] -min 0.0 [get_ports {code[*] valid}]

# Correction: code loads at 7.0 only. b2[6:1] are last written at 5.5 or
# earlier and d1 at 8.5 of the conversion before, so these paths have at least
# 1.5 cycles; b2[0], written at 6.5, keeps its half cycle.
# Synthesis escapes the brackets in register names, so ? stands for each.
proc regs {name bits} {
  set found {}
  foreach bit $bits { lappend found {*}[get_cells "$name?$bit?*"] }
  if {[llength $found] != [llength $bits]} { error "$name: [llength $found] registers for [llength $bits] bits" }
  return $found
}
set code_regs [regs code {0 1 2 3 4 5 6 7 8 9}]
set settled [concat [regs b2 {1 2 3 4 5 6}] [regs d1 {0 1 2 3 4 5}]]
set_multicycle_path -setup 2 -from $settled -to $code_regs
set_multicycle_path -hold 1 -from $settled -to $code_regs

# amp falls through amp_over at 15.5, after stage 2 has sampled at 15.0; the
# OTA is next used at 9.0, so 1.5 cycles bound the path
set_multicycle_path -setup 2 -from [get_cells {amp_over$*}] -to [get_ports {amp rst_ota}]
set_multicycle_path -hold 1 -from [get_cells {amp_over$*}] -to [get_ports {amp rst_ota}]

# trk1 rises at 15.5 to start tracking; en1 is low from 8.5 to 2.5, so no
# strobe1 reads it before 3.0 and the rise has 3.5 cycles. Its fall at 2.5
# keeps the half cycle to the strobe at 3.0.
set_multicycle_path -setup 4 -rise_to [get_ports trk1]
set_multicycle_path -hold 3 -rise_to [get_ports trk1]
