VERSION 5.7 ;
MACRO probe
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.000 0.325 1.500 ;
      LAYER met1 ;
        RECT 0.100 1.200 0.800 1.430 ;
      LAYER met2 ;
        RECT 0.110 1.070 0.370 1.550 ;
    END
  END PC
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 2.000 0.805 2.500 ;
    END
  END Y
END probe
END LIBRARY
