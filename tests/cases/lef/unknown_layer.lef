VERSION 5.8 ;
MACRO probe
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 2 BY 1 ;
    PIN inp
        DIRECTION INPUT ;
        PORT
            LAYER Metal9 ;
                RECT 0 0 2 0.3 ;
        END
    END inp
END probe
END LIBRARY
