# Made-up block: the driver in a room one site narrower than it
VERSION 5.8 ;
DESIGN room_one_site_short ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38880 5040 ) ;
COMPONENTS 5 ;
    - tap_left damask_tap_1 + FIXED ( 0 0 ) N ;
    - driver damask_hsdrv_1 + FIXED ( 960 0 ) N ;
    - tap_middle damask_tap_1 + SOURCE DIST + FIXED ( 36480 0 ) N ;
    - fill damask_fill_1 + SOURCE DIST + PLACED ( 37440 0 ) N ;
    - tap_right damask_tap_1 + SOURCE DIST + FIXED ( 37920 0 ) FN ;
END COMPONENTS
END DESIGN
