# Abstract of the leeshift hard macro, written by layout/leeshift.py with the layout; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO leeshift
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN leeshift 0 0 ;
  SIZE 369.150 BY 363.815 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 117.400 1.000 120.600 ;
      LAYER met4 ;
        RECT 368.150 117.400 369.150 120.600 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.400 1.000 13.600 ;
      LAYER met4 ;
        RECT 368.150 10.400 369.150 13.600 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 368.150 21.900 369.150 22.900 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 21.900 1.000 22.900 ;
    END
  END INN
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 245.350 0.000 246.350 1.000 ;
    END
  END REF
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 368.150 103.500 369.150 104.500 ;
    END
  END OUT
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 196.725 0.000 197.725 1.000 ;
    END
  END PD
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 369.150 363.815 ;
    LAYER met1 ;
      RECT 1.000 1.000 368.150 362.815 ;
    LAYER met2 ;
      RECT 1.000 1.000 368.150 362.815 ;
    LAYER met3 ;
      RECT 1.000 1.000 368.150 362.815 ;
    LAYER met4 ;
      RECT 1.000 1.000 368.150 362.815 ;
    LAYER met5 ;
      RECT 1.000 1.000 368.150 362.815 ;
  END
END leeshift

END LIBRARY
