read_liberty $::env(POWER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# IDLE ACTIVITY
# OpenSTA takes no activity on a clock port (STA-0310), so clk_ref is removed as a
# clock and its port then held still like every other input.
set_power_activity -input -activity 0 -duty 0
delete_clock [get_clocks clk_ref]
set_power_activity -input_ports clk_ref -activity 0 -duty 0
report_power -digits 6 > $::env(POWER_OUT)
