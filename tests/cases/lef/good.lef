VERSION 5.8 ;
MACRO probe
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 2 BY 1 ;
    PIN inp
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0 0 2 0.3 ;
        END
    END inp
    OBS
        LAYER Metal1 ;
            RECT 0 0 2 1 ;
    END
END probe
END LIBRARY
