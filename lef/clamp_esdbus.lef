VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clamp_esdbus
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clamp_esdbus 0 0 ;
  SIZE 160 BY 180 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 66 101.415 69.875 ;
        RECT 101.415 66 140.915 69.985 ;
        RECT 140.915 66 160 91.25 ;
        RECT 0 69.875 79.685 69.985 ;
        RECT 83.915 69.875 84.885 114.425 ;
        RECT 89.115 69.875 91.985 114.425 ;
        RECT 96.215 69.875 97.185 114.425 ;
        RECT 0 69.985 8.485 115.015 ;
        RECT 12.715 69.985 13.685 115.015 ;
        RECT 17.915 69.985 20.785 115.015 ;
        RECT 25.015 69.985 25.985 115.015 ;
        RECT 30.215 69.985 33.085 115.015 ;
        RECT 37.315 69.985 38.285 115.015 ;
        RECT 42.515 69.985 45.385 115.015 ;
        RECT 49.615 69.985 50.585 115.015 ;
        RECT 54.815 69.985 57.685 115.015 ;
        RECT 61.915 69.985 62.885 115.015 ;
        RECT 67.115 69.985 69.985 115.015 ;
        RECT 74.215 69.985 75.185 115.015 ;
        RECT 79.415 69.985 79.685 114.425 ;
        RECT 101.415 69.985 128.885 91.25 ;
        RECT 101.415 91.25 110.55 93.75 ;
        RECT 115.85 91.25 118.85 93.75 ;
        RECT 124.15 91.25 128.885 114.425 ;
        RECT 140.915 91.25 143.75 93.75 ;
        RECT 149.05 91.25 152.05 93.75 ;
        RECT 157.35 91.25 160 108.885 ;
        RECT 101.415 93.75 124.15 114.425 ;
        RECT 140.915 93.75 157.35 108.885 ;
        RECT 146.085 108.885 160 119 ;
        RECT 140.915 113.115 146.085 119 ;
        RECT 79.415 114.425 128.885 115.015 ;
        RECT 0 115.015 140.915 119 ;
      LAYER Metal4 ;
        RECT 0 66 101.415 69.875 ;
        RECT 101.415 66 140.915 69.985 ;
        RECT 140.915 66 160 91.25 ;
        RECT 0 69.875 79.685 69.985 ;
        RECT 83.915 69.875 84.885 114.425 ;
        RECT 89.115 69.875 91.985 114.425 ;
        RECT 96.215 69.875 97.185 114.425 ;
        RECT 0 69.985 8.485 115.015 ;
        RECT 12.715 69.985 13.685 115.015 ;
        RECT 17.915 69.985 20.785 115.015 ;
        RECT 25.015 69.985 25.985 115.015 ;
        RECT 30.215 69.985 33.085 115.015 ;
        RECT 37.315 69.985 38.285 115.015 ;
        RECT 42.515 69.985 45.385 115.015 ;
        RECT 49.615 69.985 50.585 115.015 ;
        RECT 54.815 69.985 57.685 115.015 ;
        RECT 61.915 69.985 62.885 115.015 ;
        RECT 67.115 69.985 69.985 115.015 ;
        RECT 74.215 69.985 75.185 115.015 ;
        RECT 79.415 69.985 79.685 114.425 ;
        RECT 101.415 69.985 128.885 91.25 ;
        RECT 101.415 91.25 110.55 93.75 ;
        RECT 115.85 91.25 118.85 93.75 ;
        RECT 124.15 91.25 128.885 114.425 ;
        RECT 140.915 91.25 143.75 93.75 ;
        RECT 149.05 91.25 152.05 93.75 ;
        RECT 157.35 91.25 160 108.885 ;
        RECT 101.415 93.75 124.15 114.425 ;
        RECT 140.915 93.75 157.35 108.885 ;
        RECT 146.085 108.885 160 119 ;
        RECT 140.915 113.115 146.085 119 ;
        RECT 79.415 114.425 128.885 115.015 ;
        RECT 0 115.015 140.915 119 ;
      LAYER Metal5 ;
        RECT 0 66 101.415 69.875 ;
        RECT 101.415 66 140.915 69.985 ;
        RECT 140.915 66 160 91.25 ;
        RECT 0 69.875 79.685 69.985 ;
        RECT 83.915 69.875 84.885 114.425 ;
        RECT 89.115 69.875 91.985 114.425 ;
        RECT 96.215 69.875 97.185 114.425 ;
        RECT 0 69.985 8.485 115.015 ;
        RECT 12.715 69.985 13.685 115.015 ;
        RECT 17.915 69.985 20.785 115.015 ;
        RECT 25.015 69.985 25.985 115.015 ;
        RECT 30.215 69.985 33.085 115.015 ;
        RECT 37.315 69.985 38.285 115.015 ;
        RECT 42.515 69.985 45.385 115.015 ;
        RECT 49.615 69.985 50.585 115.015 ;
        RECT 54.815 69.985 57.685 115.015 ;
        RECT 61.915 69.985 62.885 115.015 ;
        RECT 67.115 69.985 69.985 115.015 ;
        RECT 74.215 69.985 75.185 115.015 ;
        RECT 79.415 69.985 79.685 114.425 ;
        RECT 101.415 69.985 128.885 91.25 ;
        RECT 101.415 91.25 110.55 93.75 ;
        RECT 115.85 91.25 118.85 93.75 ;
        RECT 124.15 91.25 128.885 114.425 ;
        RECT 140.915 91.25 143.75 93.75 ;
        RECT 149.05 91.25 152.05 93.75 ;
        RECT 157.35 91.25 160 108.885 ;
        RECT 101.415 93.75 124.15 114.425 ;
        RECT 140.915 93.75 157.35 108.885 ;
        RECT 146.085 108.885 160 119 ;
        RECT 140.915 113.115 146.085 119 ;
        RECT 79.415 114.425 128.885 115.015 ;
        RECT 0 115.015 140.915 119 ;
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
    LAYER Metal3 ;
      RECT 80.685 70.875 82.915 113.425 ;
      RECT 85.885 70.875 88.115 113.425 ;
      RECT 92.985 70.875 95.215 113.425 ;
      RECT 98.185 70.875 100.415 113.425 ;
      RECT 9.485 70.985 11.715 114.015 ;
      RECT 14.685 70.985 16.915 114.015 ;
      RECT 21.785 70.985 24.015 114.015 ;
      RECT 26.985 70.985 29.215 114.015 ;
      RECT 34.085 70.985 36.315 114.015 ;
      RECT 39.285 70.985 41.515 114.015 ;
      RECT 46.385 70.985 48.615 114.015 ;
      RECT 51.585 70.985 53.815 114.015 ;
      RECT 58.685 70.985 60.915 114.015 ;
      RECT 63.885 70.985 66.115 114.015 ;
      RECT 70.985 70.985 73.215 114.015 ;
      RECT 76.185 70.985 78.415 114.015 ;
      RECT 129.885 70.985 132.115 114.015 ;
      RECT 132.485 70.985 134.715 114.015 ;
      RECT 135.085 70.985 137.315 114.015 ;
      RECT 137.685 70.985 139.915 114.015 ;
      RECT 141.415 109.885 145.085 112.115 ;
    LAYER Metal4 ;
      RECT 80.685 70.875 82.915 113.425 ;
      RECT 85.885 70.875 88.115 113.425 ;
      RECT 92.985 70.875 95.215 113.425 ;
      RECT 98.185 70.875 100.415 113.425 ;
      RECT 9.485 70.985 11.715 114.015 ;
      RECT 14.685 70.985 16.915 114.015 ;
      RECT 21.785 70.985 24.015 114.015 ;
      RECT 26.985 70.985 29.215 114.015 ;
      RECT 34.085 70.985 36.315 114.015 ;
      RECT 39.285 70.985 41.515 114.015 ;
      RECT 46.385 70.985 48.615 114.015 ;
      RECT 51.585 70.985 53.815 114.015 ;
      RECT 58.685 70.985 60.915 114.015 ;
      RECT 63.885 70.985 66.115 114.015 ;
      RECT 70.985 70.985 73.215 114.015 ;
      RECT 76.185 70.985 78.415 114.015 ;
      RECT 129.885 70.985 132.115 114.015 ;
      RECT 132.485 70.985 134.715 114.015 ;
      RECT 135.085 70.985 137.315 114.015 ;
      RECT 137.685 70.985 139.915 114.015 ;
      RECT 141.415 109.885 145.085 112.115 ;
    LAYER Metal5 ;
      RECT 80.685 70.875 82.915 113.425 ;
      RECT 85.885 70.875 88.115 113.425 ;
      RECT 92.985 70.875 95.215 113.425 ;
      RECT 98.185 70.875 100.415 113.425 ;
      RECT 9.485 70.985 11.715 114.015 ;
      RECT 14.685 70.985 16.915 114.015 ;
      RECT 21.785 70.985 24.015 114.015 ;
      RECT 26.985 70.985 29.215 114.015 ;
      RECT 34.085 70.985 36.315 114.015 ;
      RECT 39.285 70.985 41.515 114.015 ;
      RECT 46.385 70.985 48.615 114.015 ;
      RECT 51.585 70.985 53.815 114.015 ;
      RECT 58.685 70.985 60.915 114.015 ;
      RECT 63.885 70.985 66.115 114.015 ;
      RECT 70.985 70.985 73.215 114.015 ;
      RECT 76.185 70.985 78.415 114.015 ;
      RECT 129.885 70.985 132.115 114.015 ;
      RECT 132.485 70.985 134.715 114.015 ;
      RECT 135.085 70.985 137.315 114.015 ;
      RECT 137.685 70.985 139.915 114.015 ;
      RECT 141.415 109.885 145.085 112.115 ;
  END
END clamp_esdbus

END LIBRARY
