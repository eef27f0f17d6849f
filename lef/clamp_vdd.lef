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
        RECT 0 66 160 91.25 ;
        RECT 0 91.25 2.65 93.75 ;
        RECT 7.95 91.25 10.95 93.75 ;
        RECT 16.25 91.25 19.25 93.75 ;
        RECT 24.55 91.25 27.55 93.75 ;
        RECT 32.85 91.25 35.85 93.75 ;
        RECT 41.15 91.25 44.15 93.75 ;
        RECT 49.45 91.25 52.45 93.75 ;
        RECT 57.75 91.25 60.75 93.75 ;
        RECT 66.05 91.25 69.05 93.75 ;
        RECT 74.35 91.25 77.35 93.75 ;
        RECT 82.65 91.25 85.65 93.75 ;
        RECT 90.95 91.25 93.95 93.75 ;
        RECT 99.25 91.25 102.25 93.75 ;
        RECT 107.55 91.25 110.55 93.75 ;
        RECT 115.85 91.25 118.85 93.75 ;
        RECT 124.15 91.25 127.15 93.75 ;
        RECT 132.45 91.25 135.45 93.75 ;
        RECT 140.75 91.25 143.75 93.75 ;
        RECT 149.05 91.25 152.05 93.75 ;
        RECT 157.35 91.25 160 119 ;
        RECT 0 93.75 157.35 119 ;
      LAYER Metal4 ;
        RECT 0 66 160 91.25 ;
        RECT 0 91.25 2.65 93.75 ;
        RECT 7.95 91.25 10.95 93.75 ;
        RECT 16.25 91.25 19.25 93.75 ;
        RECT 24.55 91.25 27.55 93.75 ;
        RECT 32.85 91.25 35.85 93.75 ;
        RECT 41.15 91.25 44.15 93.75 ;
        RECT 49.45 91.25 52.45 93.75 ;
        RECT 57.75 91.25 60.75 93.75 ;
        RECT 66.05 91.25 69.05 93.75 ;
        RECT 74.35 91.25 77.35 93.75 ;
        RECT 82.65 91.25 85.65 93.75 ;
        RECT 90.95 91.25 93.95 93.75 ;
        RECT 99.25 91.25 102.25 93.75 ;
        RECT 107.55 91.25 110.55 93.75 ;
        RECT 115.85 91.25 118.85 93.75 ;
        RECT 124.15 91.25 127.15 93.75 ;
        RECT 132.45 91.25 135.45 93.75 ;
        RECT 140.75 91.25 143.75 93.75 ;
        RECT 149.05 91.25 152.05 93.75 ;
        RECT 157.35 91.25 160 119 ;
        RECT 0 93.75 157.35 119 ;
      LAYER Metal5 ;
        RECT 0 66 160 91.25 ;
        RECT 0 91.25 2.65 93.75 ;
        RECT 7.95 91.25 10.95 93.75 ;
        RECT 16.25 91.25 19.25 93.75 ;
        RECT 24.55 91.25 27.55 93.75 ;
        RECT 32.85 91.25 35.85 93.75 ;
        RECT 41.15 91.25 44.15 93.75 ;
        RECT 49.45 91.25 52.45 93.75 ;
        RECT 57.75 91.25 60.75 93.75 ;
        RECT 66.05 91.25 69.05 93.75 ;
        RECT 74.35 91.25 77.35 93.75 ;
        RECT 82.65 91.25 85.65 93.75 ;
        RECT 90.95 91.25 93.95 93.75 ;
        RECT 99.25 91.25 102.25 93.75 ;
        RECT 107.55 91.25 110.55 93.75 ;
        RECT 115.85 91.25 118.85 93.75 ;
        RECT 124.15 91.25 127.15 93.75 ;
        RECT 132.45 91.25 135.45 93.75 ;
        RECT 140.75 91.25 143.75 93.75 ;
        RECT 149.05 91.25 152.05 93.75 ;
        RECT 157.35 91.25 160 119 ;
        RECT 0 93.75 157.35 119 ;
    END
  END VDD
  PIN VDD_ESD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0 66 160 91.25 ;
        RECT 0 91.25 2.65 93.75 ;
        RECT 7.95 91.25 10.95 93.75 ;
        RECT 16.25 91.25 19.25 93.75 ;
        RECT 24.55 91.25 27.55 93.75 ;
        RECT 32.85 91.25 35.85 93.75 ;
        RECT 41.15 91.25 44.15 93.75 ;
        RECT 49.45 91.25 52.45 93.75 ;
        RECT 57.75 91.25 60.75 93.75 ;
        RECT 66.05 91.25 69.05 93.75 ;
        RECT 74.35 91.25 77.35 93.75 ;
        RECT 82.65 91.25 85.65 93.75 ;
        RECT 90.95 91.25 93.95 93.75 ;
        RECT 99.25 91.25 102.25 93.75 ;
        RECT 107.55 91.25 110.55 93.75 ;
        RECT 115.85 91.25 118.85 93.75 ;
        RECT 124.15 91.25 127.15 93.75 ;
        RECT 132.45 91.25 135.45 93.75 ;
        RECT 140.75 91.25 143.75 93.75 ;
        RECT 149.05 91.25 152.05 93.75 ;
        RECT 157.35 91.25 160 119 ;
        RECT 0 93.75 157.35 119 ;
      LAYER TopMetal2 ;
        RECT 0 66 160 91.25 ;
        RECT 0 91.25 2.65 93.75 ;
        RECT 7.95 91.25 10.95 93.75 ;
        RECT 16.25 91.25 19.25 93.75 ;
        RECT 24.55 91.25 27.55 93.75 ;
        RECT 32.85 91.25 35.85 93.75 ;
        RECT 41.15 91.25 44.15 93.75 ;
        RECT 49.45 91.25 52.45 93.75 ;
        RECT 57.75 91.25 60.75 93.75 ;
        RECT 66.05 91.25 69.05 93.75 ;
        RECT 74.35 91.25 77.35 93.75 ;
        RECT 82.65 91.25 85.65 93.75 ;
        RECT 90.95 91.25 93.95 93.75 ;
        RECT 99.25 91.25 102.25 93.75 ;
        RECT 107.55 91.25 110.55 93.75 ;
        RECT 115.85 91.25 118.85 93.75 ;
        RECT 124.15 91.25 127.15 93.75 ;
        RECT 132.45 91.25 135.45 93.75 ;
        RECT 140.75 91.25 143.75 93.75 ;
        RECT 149.05 91.25 152.05 93.75 ;
        RECT 157.35 91.25 160 119 ;
        RECT 0 93.75 157.35 119 ;
    END
  END VDD_ESD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 7 160 32.25 ;
        RECT 0 32.25 2.65 34.75 ;
        RECT 7.95 32.25 10.95 34.75 ;
        RECT 16.25 32.25 19.25 34.75 ;
        RECT 24.55 32.25 27.55 34.75 ;
        RECT 32.85 32.25 35.85 34.75 ;
        RECT 41.15 32.25 44.15 34.75 ;
        RECT 49.45 32.25 52.45 34.75 ;
        RECT 57.75 32.25 60.75 34.75 ;
        RECT 66.05 32.25 69.05 34.75 ;
        RECT 74.35 32.25 77.35 34.75 ;
        RECT 82.65 32.25 85.65 34.75 ;
        RECT 90.95 32.25 93.95 34.75 ;
        RECT 99.25 32.25 102.25 34.75 ;
        RECT 107.55 32.25 110.55 34.75 ;
        RECT 115.85 32.25 118.85 34.75 ;
        RECT 124.15 32.25 127.15 34.75 ;
        RECT 132.45 32.25 135.45 34.75 ;
        RECT 140.75 32.25 143.75 34.75 ;
        RECT 149.05 32.25 152.05 34.75 ;
        RECT 157.35 32.25 160 60 ;
        RECT 0 34.75 157.35 60 ;
        RECT 0 126 160 134 ;
      LAYER Metal4 ;
        RECT 0 7 160 32.25 ;
        RECT 0 32.25 2.65 34.75 ;
        RECT 7.95 32.25 10.95 34.75 ;
        RECT 16.25 32.25 19.25 34.75 ;
        RECT 24.55 32.25 27.55 34.75 ;
        RECT 32.85 32.25 35.85 34.75 ;
        RECT 41.15 32.25 44.15 34.75 ;
        RECT 49.45 32.25 52.45 34.75 ;
        RECT 57.75 32.25 60.75 34.75 ;
        RECT 66.05 32.25 69.05 34.75 ;
        RECT 74.35 32.25 77.35 34.75 ;
        RECT 82.65 32.25 85.65 34.75 ;
        RECT 90.95 32.25 93.95 34.75 ;
        RECT 99.25 32.25 102.25 34.75 ;
        RECT 107.55 32.25 110.55 34.75 ;
        RECT 115.85 32.25 118.85 34.75 ;
        RECT 124.15 32.25 127.15 34.75 ;
        RECT 132.45 32.25 135.45 34.75 ;
        RECT 140.75 32.25 143.75 34.75 ;
        RECT 149.05 32.25 152.05 34.75 ;
        RECT 157.35 32.25 160 60 ;
        RECT 0 34.75 157.35 60 ;
        RECT 0 126 160 134 ;
      LAYER Metal5 ;
        RECT 0 7 160 32.25 ;
        RECT 0 32.25 2.65 34.75 ;
        RECT 7.95 32.25 10.95 34.75 ;
        RECT 16.25 32.25 19.25 34.75 ;
        RECT 24.55 32.25 27.55 34.75 ;
        RECT 32.85 32.25 35.85 34.75 ;
        RECT 41.15 32.25 44.15 34.75 ;
        RECT 49.45 32.25 52.45 34.75 ;
        RECT 57.75 32.25 60.75 34.75 ;
        RECT 66.05 32.25 69.05 34.75 ;
        RECT 74.35 32.25 77.35 34.75 ;
        RECT 82.65 32.25 85.65 34.75 ;
        RECT 90.95 32.25 93.95 34.75 ;
        RECT 99.25 32.25 102.25 34.75 ;
        RECT 107.55 32.25 110.55 34.75 ;
        RECT 115.85 32.25 118.85 34.75 ;
        RECT 124.15 32.25 127.15 34.75 ;
        RECT 132.45 32.25 135.45 34.75 ;
        RECT 140.75 32.25 143.75 34.75 ;
        RECT 149.05 32.25 152.05 34.75 ;
        RECT 157.35 32.25 160 60 ;
        RECT 0 34.75 157.35 60 ;
        RECT 0 126 160 134 ;
      LAYER TopMetal1 ;
        RECT 0 7 160 32.25 ;
        RECT 0 32.25 2.65 34.75 ;
        RECT 7.95 32.25 10.95 34.75 ;
        RECT 16.25 32.25 19.25 34.75 ;
        RECT 24.55 32.25 27.55 34.75 ;
        RECT 32.85 32.25 35.85 34.75 ;
        RECT 41.15 32.25 44.15 34.75 ;
        RECT 49.45 32.25 52.45 34.75 ;
        RECT 57.75 32.25 60.75 34.75 ;
        RECT 66.05 32.25 69.05 34.75 ;
        RECT 74.35 32.25 77.35 34.75 ;
        RECT 82.65 32.25 85.65 34.75 ;
        RECT 90.95 32.25 93.95 34.75 ;
        RECT 99.25 32.25 102.25 34.75 ;
        RECT 107.55 32.25 110.55 34.75 ;
        RECT 115.85 32.25 118.85 34.75 ;
        RECT 124.15 32.25 127.15 34.75 ;
        RECT 132.45 32.25 135.45 34.75 ;
        RECT 140.75 32.25 143.75 34.75 ;
        RECT 149.05 32.25 152.05 34.75 ;
        RECT 157.35 32.25 160 60 ;
        RECT 0 34.75 157.35 60 ;
        RECT 0 126 160 134 ;
      LAYER TopMetal2 ;
        RECT 0 7 160 32.25 ;
        RECT 0 32.25 2.65 34.75 ;
        RECT 7.95 32.25 10.95 34.75 ;
        RECT 16.25 32.25 19.25 34.75 ;
        RECT 24.55 32.25 27.55 34.75 ;
        RECT 32.85 32.25 35.85 34.75 ;
        RECT 41.15 32.25 44.15 34.75 ;
        RECT 49.45 32.25 52.45 34.75 ;
        RECT 57.75 32.25 60.75 34.75 ;
        RECT 66.05 32.25 69.05 34.75 ;
        RECT 74.35 32.25 77.35 34.75 ;
        RECT 82.65 32.25 85.65 34.75 ;
        RECT 90.95 32.25 93.95 34.75 ;
        RECT 99.25 32.25 102.25 34.75 ;
        RECT 107.55 32.25 110.55 34.75 ;
        RECT 115.85 32.25 118.85 34.75 ;
        RECT 124.15 32.25 127.15 34.75 ;
        RECT 132.45 32.25 135.45 34.75 ;
        RECT 140.75 32.25 143.75 34.75 ;
        RECT 149.05 32.25 152.05 34.75 ;
        RECT 157.35 32.25 160 60 ;
        RECT 0 34.75 157.35 60 ;
        RECT 0 126 160 134 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.06 4 153.1 124.5 ;
    LAYER Metal2 ;
      RECT 1 4 159 133.5 ;
  END
END clamp_vdd

END LIBRARY
