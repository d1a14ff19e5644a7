VERSION 5.7 ;
SITE sg13g2_ioSite
    CLASS PAD ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite
MACRO sg13g2_Corner
    CLASS PAD SPACER ;
    SIZE 180.000 BY 180.000 ;
    SITE sg13g2_cornerSite ;
END sg13g2_Corner
MACRO sg13g2_Filler1000
    CLASS PAD SPACER ;
    SIZE 5.000 180.000 ;
    SITE sg13g2_ioSite ;
END sg13g2_Filler1000
MACRO sg13g2_IOPadAnalog
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
  PIN pad
    PORT
      LAYER Metal2 ;
        RECT 26.105 179.000 50.875 180.000 ;
    END
  END pad
  PIN padres
    PORT
      LAYER Metal2 ;
        RECT 57.460 147.180 57.750 180.000 ;
    END
  END padres
END sg13g2_IOPadAnalog
END LIBRARY
