# Floorplan and placement settings of hsreg8
# The driver takes 34.08 um of a row; 78 sites leave room for it and two end
# caps in the rows whose first tap OpenROAD sets past the core
set core_sites 78
set core_rows 5
set core_space {5.04 5.04 4.80 4.80}
set density 0.5
set strap_pitch 14.4

# Instances placed by row before global placement, each one site after the
# row's end cap
set placements {driver 1}
