# Floorplan and placement settings of hsreg8
# The driver takes 36.00 um of its row, so 80 sites hold it, an end cap at
# each side and the spare site before it
set core_sites 80
set core_rows 7
set core_space {5.04 5.04 4.80 4.80}
set density 0.5
set strap_pitch 14.4

# Instances placed by row before global placement, each one site after the
# row's end cap
set placements {driver 1}
