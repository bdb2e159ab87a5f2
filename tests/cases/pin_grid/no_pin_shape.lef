# Test case: output pin B is declared with no port, so it has no shape at all.
VERSION 5.7 ;
MACRO efslice__case
  CLASS CORE ;
  SIZE 1.380 BY 5.440 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
END efslice__case

END LIBRARY
