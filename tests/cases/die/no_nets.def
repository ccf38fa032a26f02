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
END DESIGN
