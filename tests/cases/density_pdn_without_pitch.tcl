# a PDN script whose TopMetal2 straps give no pitch
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.52} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {4.0} -spacing {4.0} -offset {4.8}
