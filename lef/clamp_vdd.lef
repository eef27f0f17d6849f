VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clamp_vdd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clamp_vdd 0 0 ;
  SIZE 160 BY 180 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 66 160 119 ;
      LAYER Metal4 ;
        RECT 0 66 160 119 ;
      LAYER Metal5 ;
        RECT 0 66 160 119 ;
    END
  END VDD
  PIN VDD_ESD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0 66 160 119 ;
      LAYER TopMetal2 ;
        RECT 0 66 160 119 ;
    END
  END VDD_ESD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 7 160 60 ;
        RECT 0 126 160 134 ;
      LAYER Metal4 ;
        RECT 0 7 160 60 ;
        RECT 0 126 160 134 ;
      LAYER Metal5 ;
        RECT 0 7 160 60 ;
        RECT 0 126 160 134 ;
      LAYER TopMetal1 ;
        RECT 0 7 160 60 ;
        RECT 0 126 160 134 ;
      LAYER TopMetal2 ;
        RECT 0 7 160 60 ;
        RECT 0 126 160 134 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.06 4 153.1 124.5 ;
    LAYER Metal2 ;
      RECT 6.9 4 153.1 124.5 ;
  END
END clamp_vdd

END LIBRARY
