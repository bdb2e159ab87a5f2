# Test case: power pins only, so there is no signal pin to reach.
VERSION 5.7 ;
MACRO efslice__case
  CLASS CORE ;
  SIZE 1.380 BY 5.440 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
END efslice__case

END LIBRARY
