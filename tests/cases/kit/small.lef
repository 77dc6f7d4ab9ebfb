VERSION 5.7 ;
MACRO small_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END small_inv
MACRO small_inv_2
  CLASS CORE ;
  SITE unithd ;
END small_inv_2
END LIBRARY
