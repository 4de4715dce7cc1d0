VERSION 5.7 ;
MACRO sg13g2_dfrbp_1
  CLASS CORE ;
  SIZE 13.92 BY 3.78 ;
END sg13g2_dfrbp_1
MACRO sg13g2_dfrbpq_1
  CLASS CORE ;
  SIZE 12.96 BY 3.78 ;
END sg13g2_dfrbpq_1
END LIBRARY
