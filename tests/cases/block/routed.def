VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN syndrome ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 1 ;
    - _100_ sarto_t__inv_4 + PLACED ( 4600 5100 ) N ;
END COMPONENTS
PINS 1 ;
    - data[0] + NET data[0] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -2000 ) ( 140 2000 )
        + PLACED ( 5290 2000 ) N ;
END PINS
NETS 1 ;
    - data[0] ( PIN data[0] ) ( _100_ A ) + USE SIGNAL
      + ROUTED met2 ( 5290 2000 ) ( 5290 7140 ) M1M2_PR ;
END NETS
END DESIGN
