VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sky130_fd_sc_hd__nokit_nosize
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.200 0.800 0.500 1.400 ;
    END
  END A
END sky130_fd_sc_hd__nokit_nosize
MACRO sky130_fd_sc_hd__nokit_badsize
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.3.80 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.200 0.800 0.500 1.400 ;
    END
  END A
END sky130_fd_sc_hd__nokit_badsize
MACRO sky130_fd_sc_hd__nokit_metal
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.200 0.800 0.500 1.400 ;
    END
  END A
END sky130_fd_sc_hd__nokit_metal
MACRO sky130_fd_sc_hd__nokit_badrect
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.200 0.800 0.500 1.400 ;
        RECT 0.200 1.400 0.5OO 2.000 ;
    END
  END A
END sky130_fd_sc_hd__nokit_badrect
MACRO sky130_fd_sc_hd__nokit_pinend
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.200 0.800 0.500 1.400 ;
    END
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 0.800 1.100 2.000 ;
    END
  END Y
END sky130_fd_sc_hd__nokit_pinend
MACRO sky130_fd_sc_hd__nokit_noend
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.200 0.800 0.500 1.400 ;
    END
  END A
END LIBRARY
