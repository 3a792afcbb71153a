VERSION 5.8 ; 
MACRO npn_array
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 115.150 BY 25.855 ;
    PIN c 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 24.225 19.855 92.775 25.855 ; 
        END 
    END c 
    PIN b 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 22.375 0.000 90.925 3.000 ; 
        END 
    END b 
    PIN e 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 25.275 3.740 89.875 18.915 ; 
        END 
    END e 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.200 0.995 114.950 1.995 ; 
                RECT 0.200 21.125 114.950 22.125 ; 
                RECT 0.200 1.995 1.200 21.125 ; 
                RECT 113.950 1.995 114.950 21.125 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 3.375 3.865 21.975 6.585 ; 
            RECT 25.825 3.865 44.425 6.585 ; 
            RECT 48.275 3.865 66.875 6.585 ; 
            RECT 70.725 3.865 89.325 6.585 ; 
            RECT 93.175 3.865 111.775 6.585 ; 
            RECT 3.375 10.075 21.975 12.795 ; 
            RECT 25.825 10.075 44.425 12.795 ; 
            RECT 48.275 10.075 66.875 12.795 ; 
            RECT 70.725 10.075 89.325 12.795 ; 
            RECT 93.175 10.075 111.775 12.795 ; 
            RECT 3.375 16.285 21.975 19.005 ; 
            RECT 25.825 16.285 44.425 19.005 ; 
            RECT 48.275 16.285 66.875 19.005 ; 
            RECT 70.725 16.285 89.325 19.005 ; 
            RECT 93.175 16.285 111.775 19.005 ; 
            RECT 2.750 3.865 3.150 6.585 ; 
            RECT 2.750 6.145 3.425 6.585 ; 
            RECT 2.750 3.865 3.375 4.105 ; 
            RECT 1.200 4.815 3.150 5.415 ; 
            RECT 112.000 3.865 112.400 6.585 ; 
            RECT 111.725 6.145 112.400 6.585 ; 
            RECT 111.775 3.865 112.400 4.105 ; 
            RECT 112.000 4.815 113.950 5.415 ; 
            RECT 2.750 10.075 3.150 12.795 ; 
            RECT 2.750 12.355 3.425 12.795 ; 
            RECT 2.750 10.075 3.375 10.315 ; 
            RECT 1.200 11.025 3.150 11.625 ; 
            RECT 112.000 10.075 112.400 12.795 ; 
            RECT 111.725 12.355 112.400 12.795 ; 
            RECT 111.775 10.075 112.400 10.315 ; 
            RECT 112.000 11.025 113.950 11.625 ; 
            RECT 2.750 16.285 3.150 19.005 ; 
            RECT 2.750 18.565 3.425 19.005 ; 
            RECT 2.750 16.285 3.375 16.525 ; 
            RECT 1.200 17.235 3.150 17.835 ; 
            RECT 112.000 16.285 112.400 19.005 ; 
            RECT 111.725 18.565 112.400 19.005 ; 
            RECT 111.775 16.285 112.400 16.525 ; 
            RECT 112.000 17.235 113.950 17.835 ; 
        LAYER Metal2 ;
            RECT 3.425 4.340 21.925 5.895 ; 
            RECT 25.875 4.340 44.375 5.895 ; 
            RECT 48.325 4.340 66.825 5.895 ; 
            RECT 70.775 4.340 89.275 5.895 ; 
            RECT 93.225 4.340 111.725 5.895 ; 
            RECT 3.425 10.550 21.925 12.105 ; 
            RECT 25.875 10.550 44.375 12.105 ; 
            RECT 48.325 10.550 66.825 12.105 ; 
            RECT 70.775 10.550 89.275 12.105 ; 
            RECT 93.225 10.550 111.725 12.105 ; 
            RECT 3.425 16.760 21.925 18.315 ; 
            RECT 25.875 16.760 44.375 18.315 ; 
            RECT 48.325 16.760 66.825 18.315 ; 
            RECT 70.775 16.760 89.275 18.315 ; 
            RECT 93.225 16.760 111.725 18.315 ; 
            RECT 22.375 3.100 92.775 4.100 ; 
            RECT 22.375 6.135 92.775 7.335 ; 
            RECT 22.375 9.310 92.775 10.310 ; 
            RECT 22.375 12.345 92.775 13.545 ; 
            RECT 22.375 15.520 92.775 16.520 ; 
            RECT 22.375 18.555 92.775 19.755 ; 
            RECT 2.750 4.340 3.425 5.895 ; 
            RECT 111.725 4.340 112.400 5.895 ; 
            RECT 2.750 10.550 3.425 12.105 ; 
            RECT 111.725 10.550 112.400 12.105 ; 
            RECT 2.750 16.760 3.425 18.315 ; 
            RECT 111.725 16.760 112.400 18.315 ; 
        LAYER Metal3 ;
            RECT 24.225 6.135 25.425 7.335 ; 
            RECT 46.675 6.135 47.875 7.335 ; 
            RECT 69.125 6.135 70.325 7.335 ; 
            RECT 91.575 6.135 92.775 7.335 ; 
            RECT 24.225 12.345 25.425 13.545 ; 
            RECT 46.675 12.345 47.875 13.545 ; 
            RECT 69.125 12.345 70.325 13.545 ; 
            RECT 91.575 12.345 92.775 13.545 ; 
            RECT 24.225 18.555 25.425 19.755 ; 
            RECT 46.675 18.555 47.875 19.755 ; 
            RECT 69.125 18.555 70.325 19.755 ; 
            RECT 91.575 18.555 92.775 19.755 ; 
            RECT 22.375 3.000 23.575 16.520 ; 
            RECT 44.825 3.000 46.025 16.520 ; 
            RECT 67.275 3.000 68.475 16.520 ; 
            RECT 89.725 3.000 90.925 16.520 ; 
            RECT 25.875 4.340 44.375 5.895 ; 
            RECT 48.325 4.340 66.825 5.895 ; 
            RECT 70.775 4.340 89.275 5.895 ; 
            RECT 25.875 10.550 44.375 12.105 ; 
            RECT 48.325 10.550 66.825 12.105 ; 
            RECT 70.775 10.550 89.275 12.105 ; 
            RECT 25.875 16.760 44.375 18.315 ; 
            RECT 48.325 16.760 66.825 18.315 ; 
            RECT 70.775 16.760 89.275 18.315 ; 
        LAYER Metal4 ;
            RECT 22.375 6.135 25.425 19.855 ; 
            RECT 44.825 6.135 47.875 19.855 ; 
            RECT 67.275 6.135 70.325 19.855 ; 
            RECT 89.725 6.135 92.775 19.855 ; 
            RECT 25.875 4.340 44.375 5.895 ; 
            RECT 48.325 4.340 66.825 5.895 ; 
            RECT 70.775 4.340 89.275 5.895 ; 
            RECT 25.875 10.550 44.375 12.105 ; 
            RECT 48.325 10.550 66.825 12.105 ; 
            RECT 70.775 10.550 89.275 12.105 ; 
            RECT 25.875 16.760 44.375 18.315 ; 
            RECT 48.325 16.760 66.825 18.315 ; 
            RECT 70.775 16.760 89.275 18.315 ; 
        LAYER Metal5 ;
            RECT 25.875 4.340 44.375 5.895 ; 
            RECT 48.325 4.340 66.825 5.895 ; 
            RECT 70.775 4.340 89.275 5.895 ; 
            RECT 25.875 10.550 44.375 12.105 ; 
            RECT 48.325 10.550 66.825 12.105 ; 
            RECT 70.775 10.550 89.275 12.105 ; 
            RECT 25.875 16.760 44.375 18.315 ; 
            RECT 48.325 16.760 66.825 18.315 ; 
            RECT 70.775 16.760 89.275 18.315 ; 
    END 
END npn_array 
END LIBRARY 

