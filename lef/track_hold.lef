VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO track_hold
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 562.100 BY 296.330 ;
  SYMMETRY X Y ;
  PIN clkn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 561.100 118.480 562.100 119.480 ;
    END
  END clkn
  PIN clkp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 561.100 119.980 562.100 120.980 ;
    END
  END clkp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 301.600 0.000 302.600 1.000 ;
    END
  END inn
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 343.600 0.000 344.600 1.000 ;
    END
  END inp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 351.800 295.330 352.800 296.330 ;
    END
  END outn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 293.400 295.330 294.400 296.330 ;
    END
  END outp
  PIN tm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 561.100 189.280 562.100 190.280 ;
    END
  END tm
  PIN vcc
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 0.000 4.000 296.330 ;
      LAYER TopMetal2 ;
        RECT 558.100 0.000 562.100 296.330 ;
    END
  END vcc
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 7.000 0.000 11.000 296.330 ;
      LAYER TopMetal1 ;
        RECT 551.100 0.000 555.100 296.330 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.500 10.170 561.600 290.080 ;
    LAYER Metal2 ;
      RECT 0.895 10.955 561.205 289.295 ;
    LAYER Metal3 ;
      RECT 0.895 295.330 293.400 296.330 ;
      RECT 294.400 295.330 351.800 296.330 ;
      RECT 561.100 119.480 562.100 119.980 ;
      RECT 0.895 10.955 562.100 118.480 ;
      RECT 0.895 118.480 561.100 190.280 ;
      RECT 352.800 190.280 562.100 296.330 ;
      RECT 0.895 190.280 352.800 295.330 ;
      RECT 561.100 120.980 562.100 189.280 ;
    LAYER Metal4 ;
      RECT 0.895 0.000 301.600 1.000 ;
      RECT 302.600 0.000 343.600 1.000 ;
      RECT 0.895 1.000 344.600 292.330 ;
      RECT 344.600 0.000 561.205 292.330 ;
    LAYER Metal5 ;
      RECT 0.895 10.955 561.205 289.295 ;
    LAYER TopMetal1 ;
      RECT 1.050 0.000 7.000 296.330 ;
      RECT 11.000 0.000 551.100 296.330 ;
      RECT 555.100 0.000 561.050 296.330 ;
    LAYER TopMetal2 ;
      RECT 4.000 0.000 558.100 296.330 ;
  END
END track_hold

END LIBRARY
