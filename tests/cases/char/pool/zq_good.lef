VERSION 5.7 ;
MACRO zq_good
  CLASS CORE ;
  SIZE 0.46 BY 5.44 ;
END zq_good
END LIBRARY
