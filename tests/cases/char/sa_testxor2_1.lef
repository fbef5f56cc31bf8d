VERSION 5.7 ;
MACRO sa_testxor2_1
  CLASS CORE ;
  FOREIGN sa_testxor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END sa_testxor2_1
END LIBRARY
