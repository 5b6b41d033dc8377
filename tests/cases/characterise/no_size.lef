VERSION 5.7 ;
MACRO sarto_case__tap
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END sarto_case__tap
MACRO sarto_case__inv_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SITE unithd ;
END sarto_case__inv_4
END LIBRARY
