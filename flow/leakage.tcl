# leakage and cell count of the routed design, with one corner's Liberty alone (one run with
# both corners read the fast scene's leakage 13 % high)

set corner $::env(LEAKAGE_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}

# design_power gives internal, switching, leakage and total, in W
set leakage [lindex [sta::design_power [sta::cmd_scene]] 2]
puts "leakage_nw = [expr {$leakage * 1e9}]"
puts "cells = $cells"
