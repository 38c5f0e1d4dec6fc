VERSION 5.8 ; 
MACRO ota
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 213.58 BY 94.49 ;
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 100.155 93.49 101.055 94.49 ; 
                RECT 112.525 93.49 113.425 94.49 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 101.455 0 102.355 1 ; 
                RECT 111.225 0 112.125 1 ; 
        END 
    END vss 
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 104.295 0 104.665 1 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 108.915 0 109.285 1 ; 
        END 
    END inn 
    PIN out 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 109.685 0 110.055 1 ; 
        END 
    END out 
    PIN ibias 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 110.455 0 110.825 1 ; 
        END 
    END ibias 
    OBS 
        LAYER li1 ;
            RECT 0 0 213.58 94.49 ; 
        LAYER mcon ;
            RECT 0 0 213.58 94.49 ; 
        LAYER met1 ;
            RECT 0 0 213.58 94.49 ; 
        LAYER via ;
            RECT 0 0 213.58 94.49 ; 
        LAYER met2 ;
            RECT 0 0 213.58 94.49 ; 
        LAYER via2 ;
            RECT 0 0 213.58 94.49 ; 
        LAYER met3 ;
            RECT 100.155 30.005 101.055 93.49 ; 
            RECT 101.455 1 102.355 27.935 ; 
            RECT 102.755 15.55 103.125 82.72 ; 
            RECT 103.525 3.24 103.895 52.72 ; 
            RECT 104.295 1 104.665 78.13 ; 
            RECT 105.065 33.605 105.435 51.52 ; 
            RECT 105.835 16.75 106.205 63.065 ; 
            RECT 106.605 63.935 106.975 83.92 ; 
            RECT 107.375 14.35 107.745 65.465 ; 
            RECT 108.145 32.405 108.515 50.32 ; 
            RECT 108.915 1 109.285 79.33 ; 
            RECT 109.685 1 110.055 47.92 ; 
            RECT 110.455 1 110.825 13.48 ; 
            RECT 111.225 1 112.125 27.935 ; 
            RECT 112.525 30.005 113.425 93.49 ; 
    END 
END ota 
END LIBRARY 

