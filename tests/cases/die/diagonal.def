VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 2 ;
    - u1 su_inv_1 + PLACED ( 1000 1000 ) N ;
    - u2 su_inv_1 + PLACED ( 5000 1000 ) N ;
END COMPONENTS
NETS 2 ;
    - ring_su_inv_1_ring0 ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED met1 ( 1000 2000 ) ( 11000 * ) M1M2_PR
      NEW met2 ( 11000 2000 ) ( 9000 7000 )
      NEW met1 ( 11000 7000 ) ( 5000 * ) RECT ( -70 -85 70 85 ) ;
    - ring_su_inv_1_ring1 ( u2 Y ) + USE SIGNAL
      + ROUTED met1 ( 6000 2000 0 ) ( 8000 * 0 ) ;
END NETS
END DESIGN
