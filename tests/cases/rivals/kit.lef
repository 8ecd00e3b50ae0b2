VERSION 5.7 ;

MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1

MACRO sg13g2_IOPadIn
  CLASS PAD INPUT ;
  SIZE 80.000 BY 180.000 ;
END sg13g2_IOPadIn

END LIBRARY
