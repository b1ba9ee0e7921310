# Made-up block whose second component has no parenthesised location
VERSION 5.8 ;
DESIGN room_garbled ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 5040 ) ;
COMPONENTS 3 ;
    - tap_left damask_tap_1 + FIXED ( 0 0 ) N ;
    - driver damask_hsdrv_1 + FIXED 960 0 N ;
    - tap_right damask_tap_1 + FIXED ( 36960 0 ) N ;
END COMPONENTS
END DESIGN
