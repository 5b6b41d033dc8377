VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN syndrome ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 4 ;
    - TAP_TAPCELL_ROW_0_0 sarto_t__tap + SOURCE DIST + PLACED ( 4600 10200 ) N ;
    - _100_ sarto_t__xor2_4 + PLACED ( 5060 10200 ) N ;
    - _101_ sarto_t__xnor2_4
      + PLACED ( 11500 10200 ) FS ;
    - _102_ sarto_t__xor2_4 + PLACED ( 5060 15300 ) FS ;
END COMPONENTS
END DESIGN
