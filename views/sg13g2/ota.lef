VERSION 5.8 ; 
MACRO ota
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 214.61 BY 87.735 ;
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 102.175 86.735 103.075 87.735 ; 
                RECT 111.535 86.735 112.435 87.735 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 103.315 0 104.215 1 ; 
                RECT 110.395 0 111.295 1 ; 
        END 
    END vss 
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 105.535 0 105.835 1 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 108.775 0 109.075 1 ; 
        END 
    END inn 
    PIN out 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 109.315 0 109.615 1 ; 
        END 
    END out 
    PIN ibias 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 109.855 0 110.155 1 ; 
        END 
    END ibias 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 214.61 87.735 ; 
        LAYER Via1 ;
            RECT 0 0 214.61 87.735 ; 
        LAYER Metal2 ;
            RECT 0 0 214.61 87.735 ; 
        LAYER Via2 ;
            RECT 0 0 214.61 87.735 ; 
        LAYER Metal3 ;
            RECT 102.175 25.175 103.075 86.735 ; 
            RECT 103.315 1 104.215 23.075 ; 
            RECT 104.455 12.875 104.755 77.765 ; 
            RECT 104.995 3.13 105.295 47.915 ; 
            RECT 105.535 1 105.835 72.585 ; 
            RECT 106.075 27.575 106.375 46.715 ; 
            RECT 106.615 14.075 106.915 57.555 ; 
            RECT 107.155 58.455 107.455 78.965 ; 
            RECT 107.695 11.675 107.995 59.955 ; 
            RECT 108.235 28.775 108.535 45.515 ; 
            RECT 108.775 1 109.075 73.785 ; 
            RECT 109.315 1 109.615 43.115 ; 
            RECT 109.855 1 110.155 10.775 ; 
            RECT 110.395 1 111.295 23.075 ; 
            RECT 111.535 25.175 112.435 86.735 ; 
    END 
END ota 
END LIBRARY 

