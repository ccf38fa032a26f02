VERSION 5.8 ;
DESIGN one_inverter ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 1 ;
    - u0 su_inv_1 + PLACED ( 2400 3330
