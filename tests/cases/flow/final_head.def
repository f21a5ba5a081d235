VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN lna_wake ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 95540 95540 ) ;
