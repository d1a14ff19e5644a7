VERSION 5.8 ;

MACRO iso_lo_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 80.000 BY 11.850 ;
  PIN A
    DIRECTION INPUT ;
  END A
END iso_lo_x1

MACRO iso_hi_x1
  CLASS BLOCK ;
  SIZE 80.000 BY 12.000 ;
END iso_hi_x1

END LIBRARY
