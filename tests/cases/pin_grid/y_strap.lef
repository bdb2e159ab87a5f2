# Test case: output Y is only a vertical strap on the site edge at x 0.920, halfway between two tracks.
VERSION 5.7 ;
MACRO efslice__case
  CLASS CORE ;
  SIZE 1.840 BY 5.440 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.350 1.005 2.720 ;
    END
  END Y
END efslice__case

END LIBRARY
