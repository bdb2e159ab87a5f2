# buried_pin.lef with the met1 strap over A and C written as a POLYGON of the same four corners
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO efslice__buried
  CLASS CORE ;
  FOREIGN efslice__buried ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE efslice_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.804000 ;
    PORT
      LAYER li1 ;
        RECT 1.445 4.165 1.775 4.335 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.804000 ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.105 1.315 1.275 ;
        RECT 2.365 1.105 2.695 1.275 ;
        RECT 1.065 1.105 2.615 1.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.804000 ;
    PORT
      LAYER li1 ;
        RECT 0.525 4.165 0.855 4.335 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.066200 ;
    PORT
      LAYER li1 ;
        RECT 1.755 4.725 1.925 5.055 ;
        RECT 0.375 2.045 0.545 3.395 ;
        RECT 1.295 2.045 1.465 3.395 ;
        RECT 2.215 2.045 2.385 3.395 ;
        RECT 3.135 2.045 3.305 3.395 ;
        RECT 0.375 1.445 0.545 2.635 ;
        RECT 1.295 1.445 1.465 2.635 ;
        RECT 2.215 1.445 2.385 2.635 ;
        RECT 3.135 1.445 3.305 2.635 ;
        RECT 0.375 1.445 3.305 1.615 ;
        RECT 1.755 4.845 2.385 5.015 ;
        RECT 2.215 2.465 2.385 5.015 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 5.355 3.680 5.525 ;
      RECT 0.375 0.000 0.545 0.885 ;
      RECT 3.135 0.000 3.305 0.885 ;
      RECT 1.755 0.385 1.925 0.715 ;
      RECT 0.375 4.555 0.545 5.440 ;
      RECT 3.135 4.555 3.305 5.440 ;
      RECT 0.835 2.045 1.005 3.395 ;
      RECT 1.755 2.045 1.925 3.395 ;
      RECT 2.675 2.045 2.845 3.395 ;
      RECT 1.755 0.425 1.925 0.935 ;
      RECT 2.825 4.165 3.155 4.335 ;
    LAYER met1 ;
      RECT 1.725 0.705 1.955 1.675 ;
      POLYGON 0.545 4.135 3.135 4.135 3.135 4.365 0.545 4.365 ;
  END
END efslice__buried

END LIBRARY
