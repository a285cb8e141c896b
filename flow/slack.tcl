# worst slack of the routed block at one Liberty corner
set results $::env(WORK_HOME)/results/sky130hd/caber_control/base
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_db $results/6_final.odb
read_liberty $libs/sky130_fd_sc_hd__$::env(SLACK_CORNER).lib
read_spef $results/6_final.spef
read_sdc $::env(FLOW_PROJECT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

puts "corner_setup_ns [format %.4f [expr [sta::worst_slack_cmd max] * 1e9]]"
puts "corner_hold_ns [format %.4f [expr [sta::worst_slack_cmd min] * 1e9]]"
