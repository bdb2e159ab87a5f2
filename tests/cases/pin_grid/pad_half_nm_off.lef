# Test case: input A is only a 0.170 x 0.171 pad on x track 0.690 whose centre is 0.5 nm above y track 1.190.
VERSION 5.7 ;
MACRO efslice__case
  CLASS CORE ;
  SIZE 1.380 BY 5.440 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.276 ;
    END
  END A
END efslice__case

END LIBRARY
