VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one_inverter ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 6000 10000 ) ;
COMPONENTS 1 ;
    - u0 su_inv_1 + PLACED ( 2400 3330 ) N ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -400 ) ( 140 400 )
        + PLACED ( 2640 400 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( u0 A )
      + ROUTED met2 ( 2640 400 ) ( 2640 4795 ) M1M2_PR
      NEW met1 ( 2640 4795 ) L1M1_PR_MR ;
END NETS
END DESIGN
