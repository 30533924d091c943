# ============================================================================
# timing.tcl    setup and hold slack of the routed result
# ============================================================================

set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# Corners and design
define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# The derate is set here again so that the figures carry it whatever the
# SDC that the flow wrote holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Reports
foreach corner {slow fast} {
    foreach {check path_delay} {setup max hold min} {
        report_checks -scenes $corner -path_delay $path_delay -format full_clock_expanded \
            -fields {slew capacitance} -digits 4 > $reports/sta_${check}_${corner}.rpt
    }
}
