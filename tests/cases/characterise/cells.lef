VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sarto_case__xor2_4b
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SITE unithd ;
END sarto_case__xor2_4b
MACRO sarto_case__xor2_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SITE unithd ;
END sarto_case__xor2_4
MACRO sarto_case__inv_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SITE unithd ;
END sarto_case__inv_4
END LIBRARY
