VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN central ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 30240 ) ;
COMPONENTS 2 ;
    - c00 tilco_celem2_1 + FIXED ( 4800 5040 ) N ;
    - i00 tilco_inv_2 + FIXED ( 10080 5040 ) N ;
END COMPONENTS
END DESIGN
