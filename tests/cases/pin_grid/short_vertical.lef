# Test case: input A is only a 0.17 x 0.22 shape on x track 0.690 that lies between y tracks 0.850 and 1.190.
VERSION 5.7 ;
MACRO efslice__case
  CLASS CORE ;
  SIZE 1.380 BY 5.440 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.910 0.775 1.130 ;
    END
  END A
END efslice__case

END LIBRARY
