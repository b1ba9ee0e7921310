VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN merge_two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 10080 ) ;

ROW ROW_0 damask_site 960 2520 N DO 8 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
- u1 damask_inv_1 + PLACED ( 960 2520 ) N ;
- u2 damask_nand2_1 + PLACED ( 2400 2520 ) N ;
END COMPONENTS

PINS 3 ;
- a + NET a + DIRECTION INPUT + USE SIGNAL
  + LAYER Metal2 ( -100 -100 ) ( 100 100 )
  + FIXED ( 1680 100 ) N ;
- b + NET b + DIRECTION INPUT + USE SIGNAL
  + LAYER Metal2 ( -100 -100 ) ( 100 100 )
  + FIXED ( 3120 9980 ) N ;
- y + NET y + DIRECTION OUTPUT + USE SIGNAL
  + LAYER Metal2 ( -100 -100 ) ( 100 100 )
  + FIXED ( 3600 9980 ) N ;
END PINS

SPECIALNETS 2 ;
- VDD ( * VDD ) + USE POWER
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 960 7560 ) ( 4800 7560 ) ;
- VSS ( * VSS ) + USE GROUND
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 960 2520 ) ( 4800 2520 ) ;
END SPECIALNETS

NETS 4 ;
- a ( PIN a ) ( u1 A ) + USE SIGNAL
  + ROUTED Metal2 ( 1680 100 ) ( * 4500 ) Via1_YY ;
- b ( PIN b ) ( u2 B ) + USE SIGNAL
  + ROUTED Metal2 ( 3120 9980 ) ( * 4500 ) Via1_YY ;
- n1 ( u1 Y ) ( u2 A ) + USE SIGNAL
  + ROUTED Metal1 ( 2160 6500 ) Via1_YY
    NEW Metal2 ( 2160 6500 ) Via2_XX
    NEW Metal3 ( 2160 6500 ) ( 4080 * ) Via2_XX
    NEW Metal2 ( 4080 6500 ) ( * 4500 ) Via1_YY ;
- y ( PIN y ) ( u2 Y ) + USE SIGNAL
  + ROUTED Metal2 ( 3600 9980 ) ( * 6000 ) Via1_YY ;
END NETS

END DESIGN
