# Test cell for the pin access check: P2 spans two Metal2 tracks, P1 spans one.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO pins_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pins_cell 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.745 1.105 1.955 ;
    END
  END P2
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.745 1.585 1.955 ;
    END
  END P1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.21 1.34 2.19 1.5 ;
      RECT 0.21 2.12 2.19 2.28 ;
  END
END pins_cell

END LIBRARY
