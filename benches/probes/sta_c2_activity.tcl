# =============================================================================
#  sta_c2_activity.tcl    OpenSTA power with and without C-element activity
# =============================================================================
# sta benches/probes/sta_c2_activity.tcl, from the project root

read_liberty lib/typ_1p20V_25C/crest.lib
read_verilog benches/probes/sta_c2_activity.v
link_design sta_c2_activity

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_power_activity -input -activity 0.1

# inputs alone: Z of the C-element stays unannotated
report_power -instances [get_cells *]
report_activity_annotation -report_unannotated

# Z set as well
set_power_activity -pins [get_pins c2/Z] -activity 0.1
report_power -instances [get_cells *]
exit
