VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO track_hold
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 572.000 BY 296.330 ;
  SYMMETRY X Y ;
  PIN clkn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 571.000 118.480 572.000 119.480 ;
    END
  END clkn
  PIN clkp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 571.000 119.980 572.000 120.980 ;
    END
  END clkp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 311.500 0.000 312.500 1.000 ;
    END
  END inn
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 353.500 0.000 354.500 1.000 ;
    END
  END inp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 361.700 295.330 362.700 296.330 ;
    END
  END outn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 303.300 295.330 304.300 296.330 ;
    END
  END outp
  PIN tm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 571.000 189.280 572.000 190.280 ;
    END
  END tm
  PIN vcc
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 0.000 4.000 296.330 ;
      LAYER TopMetal2 ;
        RECT 568.000 0.000 572.000 296.330 ;
    END
  END vcc
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 7.000 0.000 11.000 296.330 ;
      LAYER TopMetal1 ;
        RECT 561.000 0.000 565.000 296.330 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.500 10.170 571.500 290.080 ;
    LAYER Metal2 ;
      RECT 0.895 10.955 571.105 289.295 ;
    LAYER Metal3 ;
      RECT 0.895 295.330 303.300 296.330 ;
      RECT 304.300 295.330 361.700 296.330 ;
      RECT 571.000 119.480 572.000 119.980 ;
      RECT 0.895 10.955 572.000 118.480 ;
      RECT 0.895 118.480 571.000 190.280 ;
      RECT 362.700 190.280 572.000 296.330 ;
      RECT 0.895 190.280 362.700 295.330 ;
      RECT 571.000 120.980 572.000 189.280 ;
    LAYER Metal4 ;
      RECT 0.895 0.000 311.500 1.000 ;
      RECT 312.500 0.000 353.500 1.000 ;
      RECT 0.895 1.000 354.500 292.330 ;
      RECT 354.500 0.000 571.105 292.330 ;
    LAYER Metal5 ;
      RECT 0.895 10.955 571.105 289.295 ;
    LAYER TopMetal1 ;
      RECT 1.050 0.000 7.000 296.330 ;
      RECT 11.000 0.000 561.000 296.330 ;
      RECT 565.000 0.000 570.950 296.330 ;
    LAYER TopMetal2 ;
      RECT 4.000 0.000 568.000 296.330 ;
  END
END track_hold

END LIBRARY
