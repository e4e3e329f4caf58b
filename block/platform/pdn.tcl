add_global_connection -net {VCC} -pin_pattern {^VCC$} -power
add_global_connection -net {VEE} -pin_pattern {^VEE$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VCC} -ground {VEE}

# Followpins on both rail layers close placement gaps. Each cell joins its own Metal1 and
# TopMetal1 rails through its stacks, so the Metal1 followpins stand in a grid of their own
# with no vias, and the main grid joins only TopMetal1 to the TopMetal2 straps.
define_pdn_grid -name {metal1} -voltage_domains {CORE}
add_pdn_stripe -grid {metal1} -layer {Metal1} -width {1.68} -followpins
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal2}
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.52} -followpins

# Straps of 10 um give each crossing five TopVia2 cuts, because each VCC stack of gsk_drv_1
# carries 14.6 mA at the hot point and the crossing nearest one takes about 17 mA. Straps
# wider than 5 um running more than 50 um stand 5 um apart by TM2.bR.
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {10.0} -spacing {5.0} -pitch {30.0} -offset {4.8}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
