VERSION 5.8 ;

MACRO iso_lo_x1
  CLASS BLOCK ;
  SIZE 80.000 BY eleven ;
END iso_lo_x1

MACRO iso_hi_x1
  CLASS BLOCK ;
  SIZE 80.000 BY 11.850 ;
  SIZE 80.000 BY 11.850 ;
END iso_hi_x1

END LIBRARY
