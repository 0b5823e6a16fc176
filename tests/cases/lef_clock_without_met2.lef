VERSION 5.7 ;
MACRO probe
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 0.100 1.200 0.800 1.430 ;
    END
  END PC
END probe
END LIBRARY
