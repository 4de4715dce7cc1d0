VERSION 5.7 ;
MACRO sg13g2_dfrbp_2
  CLASS CORE ;
  SIZE 15.36 BY 3.78 ;
END sg13g2_dfrbp_2
MACRO sg13g2_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 13.92 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_dfrbp_1
MACRO sg13g2_tiehi
  CLASS CORE ;
END sg13g2_tiehi
END LIBRARY
