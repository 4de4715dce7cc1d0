VERSION 5.7 ;
MACRO spire_pl1_1
  CLASS CORE ;
  SIZE 25.92 BY 5.04 ;
END spire_pl1_1
MACRO spire_plf1_1
  CLASS CORE ;
  SIZE 13.44 BY 5.04 ;
END spire_plf1_1
END LIBRARY
