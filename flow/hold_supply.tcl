# hold of the routed block on the fast Liberty at two supplies, from which the
# 1.98 V figure is extrapolated, because the kit's hd Liberty stops at 1.95 V

set platform $::env(FLOW_HOME)/platforms/sky130hd
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(RESULTS_DIR)

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef

set corners {ff_n40C_1v76 ff_n40C_1v95}
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $liberty/sky130_fd_sc_hd__$corner.lib
}

read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner $corners {
  read_spef -corner $corner $results/6_final.spef
}

foreach corner $corners {
  puts "corner $corner"
  report_checks -path_delay min -corner $corner -format end -group_path_count 1
}
