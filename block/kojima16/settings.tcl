# Floorplan and placement settings of kojima16
# Five gaps of 37.44 um between taps make the core 188.16 um wide. tapcell
# staggers the taps of the inner rows, so the odd rows have a gap in the
# middle of the core. The driver takes that gap in row 3 and two capacitor
# slices fill each other gap of the row; row 1 holds the other ten slices.
# The half-swing register and its latch are placed in rows 2 to 4, directly
# above and below the driver, the full-swing register and its inverter
# buffer in rows 5 to 7, and the data path wherever the placer puts it.
set core_sites 392
set core_rows 8
set core_space {5.04 5.04 4.80 4.80}
set density 0.6
set strap_pitch 14.4

# Instances fixed before placement, as name, row and first site
set placements {driver 3 158}
set slice 0
foreach {row site} {3 12  3 45  3 90  3 123  3 236  3 269  3 314  3 347
                    1 12  1 45  1 90  1 123  1 160  1 193  1 236  1 269  1 314  1 347} {
  lappend placements slice_$slice $row $site
  incr slice
}

# Placement regions, as name, first and last row, and the instances that
# must lie inside; other instances may enter them
set regions {
  half_register 2 4 {half_flop_* latch}
  full_register 5 7 {full_flop_* clock_*}
}

# The driver's four lines, routed as a group
set grouped_pins {driver/CKN driver/CKNB driver/CKP driver/CKPB}
set group_layers Metal2-Metal3
