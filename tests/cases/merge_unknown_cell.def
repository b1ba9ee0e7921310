VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN merge_unknown_cell ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 10080 ) ;

ROW ROW_0 damask_site 960 2520 N DO 8 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
- u1 damask_inv_1 + PLACED ( 960 2520 ) N ;
- u2 damask_xor2_1 + PLACED ( 2400 2520 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
- VDD ( * VDD ) + USE POWER
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 960 7560 ) ( 4800 7560 ) ;
- VSS ( * VSS ) + USE GROUND
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 960 2520 ) ( 4800 2520 ) ;
END SPECIALNETS

END DESIGN
