VERSION 5.7 ;
MACRO sa_testcmp_1
  CLASS CORE ;
  FOREIGN sa_testcmp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END sa_testcmp_1
END LIBRARY
