# Made-up block: the driver in a room of exactly its width
VERSION 5.8 ;
DESIGN room_exact ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 39360 5040 ) ;
COMPONENTS 5 ;
    - tap_left damask_tap_1 + FIXED ( 0 0 ) N ;
    - driver damask_hsdrv_1 + FIXED ( 960 0 ) N ;
    - tap_middle damask_tap_1 + SOURCE DIST + FIXED ( 36960 0 ) N ;
    - fill damask_fill_1 + SOURCE DIST + PLACED ( 37920 0 ) N ;
    - tap_right damask_tap_1 + SOURCE DIST + FIXED ( 38400 0 ) FN ;
END COMPONENTS
END DESIGN
