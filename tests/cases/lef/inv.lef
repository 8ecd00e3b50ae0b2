# Hand-written test input for tests/test_lef_pins.py: the LEF of inv.shapes beside it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE hvsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.15 0.85 3.78 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.3 1.15 1.56 3.78 ;
        RECT 1.3 3.78 1.8 4.04 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.48 5.26 ;
        RECT 0.48 4.82 1.92 5.26 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.48 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.12 0.12 0.36 0.6 ;
  END
END inv

END LIBRARY
