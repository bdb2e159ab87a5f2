# Test case: the pad of pin A has three numbers instead of four.
VERSION 5.7 ;
MACRO efslice__case
  CLASS CORE ;
  SIZE 1.380 BY 5.440 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 ;
    END
  END A
END efslice__case

END LIBRARY
