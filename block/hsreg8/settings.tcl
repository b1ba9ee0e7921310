# Floorplan and placement settings of hsreg8
set utilization 30
set core_space {5.04 5.04 4.80 4.80}
set density 0.5
set strap_pitch 14.4
