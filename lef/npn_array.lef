VERSION 5.8 ; 
MACRO npn_array
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 137.600 BY 48.695 ;
    PIN c 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 24.225 44.695 115.225 48.695 ; 
        END 
    END c 
    PIN b 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 22.375 0.000 113.375 3.000 ; 
        END 
    END b 
    PIN e 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 25.275 3.740 112.325 25.125 ; 
                RECT 25.275 28.580 112.325 43.755 ; 
                RECT 25.275 3.740 33.275 43.755 ; 
                RECT 104.325 3.740 112.325 43.755 ; 
        END 
    END e 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.200 0.995 137.400 1.995 ; 
                RECT 0.200 45.965 137.400 46.965 ; 
                RECT 0.200 1.995 1.200 45.965 ; 
                RECT 136.400 1.995 137.400 45.965 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 3.375 3.865 21.975 6.585 ; 
            RECT 25.825 3.865 44.425 6.585 ; 
            RECT 48.275 3.865 66.875 6.585 ; 
            RECT 70.725 3.865 89.325 6.585 ; 
            RECT 93.175 3.865 111.775 6.585 ; 
            RECT 115.625 3.865 134.225 6.585 ; 
            RECT 3.375 10.075 21.975 12.795 ; 
            RECT 25.825 10.075 44.425 12.795 ; 
            RECT 48.275 10.075 66.875 12.795 ; 
            RECT 70.725 10.075 89.325 12.795 ; 
            RECT 93.175 10.075 111.775 12.795 ; 
            RECT 115.625 10.075 134.225 12.795 ; 
            RECT 3.375 16.285 21.975 19.005 ; 
            RECT 25.825 16.285 44.425 19.005 ; 
            RECT 48.275 16.285 66.875 19.005 ; 
            RECT 70.725 16.285 89.325 19.005 ; 
            RECT 93.175 16.285 111.775 19.005 ; 
            RECT 115.625 16.285 134.225 19.005 ; 
            RECT 3.375 22.495 21.975 25.215 ; 
            RECT 25.825 22.495 44.425 25.215 ; 
            RECT 48.275 22.495 66.875 25.215 ; 
            RECT 70.725 22.495 89.325 25.215 ; 
            RECT 93.175 22.495 111.775 25.215 ; 
            RECT 115.625 22.495 134.225 25.215 ; 
            RECT 3.375 28.705 21.975 31.425 ; 
            RECT 25.825 28.705 44.425 31.425 ; 
            RECT 48.275 28.705 66.875 31.425 ; 
            RECT 70.725 28.705 89.325 31.425 ; 
            RECT 93.175 28.705 111.775 31.425 ; 
            RECT 115.625 28.705 134.225 31.425 ; 
            RECT 3.375 34.915 21.975 37.635 ; 
            RECT 25.825 34.915 44.425 37.635 ; 
            RECT 48.275 34.915 66.875 37.635 ; 
            RECT 70.725 34.915 89.325 37.635 ; 
            RECT 93.175 34.915 111.775 37.635 ; 
            RECT 115.625 34.915 134.225 37.635 ; 
            RECT 3.375 41.125 21.975 43.845 ; 
            RECT 25.825 41.125 44.425 43.845 ; 
            RECT 48.275 41.125 66.875 43.845 ; 
            RECT 70.725 41.125 89.325 43.845 ; 
            RECT 93.175 41.125 111.775 43.845 ; 
            RECT 115.625 41.125 134.225 43.845 ; 
            RECT 2.750 3.865 3.150 6.585 ; 
            RECT 2.750 6.145 3.425 6.585 ; 
            RECT 2.750 3.865 3.375 4.105 ; 
            RECT 1.200 4.815 3.150 5.415 ; 
            RECT 134.450 3.865 134.850 6.585 ; 
            RECT 134.175 6.145 134.850 6.585 ; 
            RECT 134.225 3.865 134.850 4.105 ; 
            RECT 134.450 4.815 136.400 5.415 ; 
            RECT 2.750 10.075 3.150 12.795 ; 
            RECT 2.750 12.355 3.425 12.795 ; 
            RECT 2.750 10.075 3.375 10.315 ; 
            RECT 1.200 11.025 3.150 11.625 ; 
            RECT 134.450 10.075 134.850 12.795 ; 
            RECT 134.175 12.355 134.850 12.795 ; 
            RECT 134.225 10.075 134.850 10.315 ; 
            RECT 134.450 11.025 136.400 11.625 ; 
            RECT 2.750 16.285 3.150 19.005 ; 
            RECT 2.750 18.565 3.425 19.005 ; 
            RECT 2.750 16.285 3.375 16.525 ; 
            RECT 1.200 17.235 3.150 17.835 ; 
            RECT 134.450 16.285 134.850 19.005 ; 
            RECT 134.175 18.565 134.850 19.005 ; 
            RECT 134.225 16.285 134.850 16.525 ; 
            RECT 134.450 17.235 136.400 17.835 ; 
            RECT 2.750 22.495 3.150 25.215 ; 
            RECT 2.750 24.775 3.425 25.215 ; 
            RECT 2.750 22.495 3.375 22.735 ; 
            RECT 1.200 23.445 3.150 24.045 ; 
            RECT 134.450 22.495 134.850 25.215 ; 
            RECT 134.175 24.775 134.850 25.215 ; 
            RECT 134.225 22.495 134.850 22.735 ; 
            RECT 134.450 23.445 136.400 24.045 ; 
            RECT 2.750 28.705 3.150 31.425 ; 
            RECT 2.750 30.985 3.425 31.425 ; 
            RECT 2.750 28.705 3.375 28.945 ; 
            RECT 1.200 29.655 3.150 30.255 ; 
            RECT 134.450 28.705 134.850 31.425 ; 
            RECT 134.175 30.985 134.850 31.425 ; 
            RECT 134.225 28.705 134.850 28.945 ; 
            RECT 134.450 29.655 136.400 30.255 ; 
            RECT 2.750 34.915 3.150 37.635 ; 
            RECT 2.750 37.195 3.425 37.635 ; 
            RECT 2.750 34.915 3.375 35.155 ; 
            RECT 1.200 35.865 3.150 36.465 ; 
            RECT 134.450 34.915 134.850 37.635 ; 
            RECT 134.175 37.195 134.850 37.635 ; 
            RECT 134.225 34.915 134.850 35.155 ; 
            RECT 134.450 35.865 136.400 36.465 ; 
            RECT 2.750 41.125 3.150 43.845 ; 
            RECT 2.750 43.405 3.425 43.845 ; 
            RECT 2.750 41.125 3.375 41.365 ; 
            RECT 1.200 42.075 3.150 42.675 ; 
            RECT 134.450 41.125 134.850 43.845 ; 
            RECT 134.175 43.405 134.850 43.845 ; 
            RECT 134.225 41.125 134.850 41.365 ; 
            RECT 134.450 42.075 136.400 42.675 ; 
        LAYER Metal2 ;
            RECT 3.425 4.340 21.925 5.895 ; 
            RECT 25.875 4.340 44.375 5.895 ; 
            RECT 48.325 4.340 66.825 5.895 ; 
            RECT 70.775 4.340 89.275 5.895 ; 
            RECT 93.225 4.340 111.725 5.895 ; 
            RECT 115.675 4.340 134.175 5.895 ; 
            RECT 3.425 10.550 21.925 12.105 ; 
            RECT 25.875 10.550 44.375 12.105 ; 
            RECT 48.325 10.550 66.825 12.105 ; 
            RECT 70.775 10.550 89.275 12.105 ; 
            RECT 93.225 10.550 111.725 12.105 ; 
            RECT 115.675 10.550 134.175 12.105 ; 
            RECT 3.425 16.760 21.925 18.315 ; 
            RECT 25.875 16.760 44.375 18.315 ; 
            RECT 48.325 16.760 66.825 18.315 ; 
            RECT 70.775 16.760 89.275 18.315 ; 
            RECT 93.225 16.760 111.725 18.315 ; 
            RECT 115.675 16.760 134.175 18.315 ; 
            RECT 3.425 22.970 21.925 24.525 ; 
            RECT 25.875 22.970 44.375 24.525 ; 
            RECT 48.325 22.970 66.825 24.525 ; 
            RECT 70.775 22.970 89.275 24.525 ; 
            RECT 93.225 22.970 111.725 24.525 ; 
            RECT 115.675 22.970 134.175 24.525 ; 
            RECT 3.425 29.180 21.925 30.735 ; 
            RECT 25.875 29.180 44.375 30.735 ; 
            RECT 48.325 29.180 66.825 30.735 ; 
            RECT 70.775 29.180 89.275 30.735 ; 
            RECT 93.225 29.180 111.725 30.735 ; 
            RECT 115.675 29.180 134.175 30.735 ; 
            RECT 3.425 35.390 21.925 36.945 ; 
            RECT 25.875 35.390 44.375 36.945 ; 
            RECT 48.325 35.390 66.825 36.945 ; 
            RECT 70.775 35.390 89.275 36.945 ; 
            RECT 93.225 35.390 111.725 36.945 ; 
            RECT 115.675 35.390 134.175 36.945 ; 
            RECT 3.425 41.600 21.925 43.155 ; 
            RECT 25.875 41.600 44.375 43.155 ; 
            RECT 48.325 41.600 66.825 43.155 ; 
            RECT 70.775 41.600 89.275 43.155 ; 
            RECT 93.225 41.600 111.725 43.155 ; 
            RECT 115.675 41.600 134.175 43.155 ; 
            RECT 22.375 3.100 115.225 4.100 ; 
            RECT 22.375 6.135 115.225 7.335 ; 
            RECT 22.375 9.310 115.225 10.310 ; 
            RECT 22.375 12.345 115.225 13.545 ; 
            RECT 22.375 15.520 115.225 16.520 ; 
            RECT 22.375 18.555 115.225 19.755 ; 
            RECT 22.375 21.730 115.225 22.730 ; 
            RECT 22.375 24.765 115.225 25.965 ; 
            RECT 22.375 27.940 115.225 28.940 ; 
            RECT 22.375 30.975 115.225 32.175 ; 
            RECT 22.375 34.150 115.225 35.150 ; 
            RECT 22.375 37.185 115.225 38.385 ; 
            RECT 22.375 40.360 115.225 41.360 ; 
            RECT 22.375 43.395 115.225 44.595 ; 
            RECT 2.750 4.340 3.425 5.895 ; 
            RECT 134.175 4.340 134.850 5.895 ; 
            RECT 2.750 10.550 3.425 12.105 ; 
            RECT 134.175 10.550 134.850 12.105 ; 
            RECT 2.750 16.760 3.425 18.315 ; 
            RECT 134.175 16.760 134.850 18.315 ; 
            RECT 2.750 22.970 3.425 24.525 ; 
            RECT 134.175 22.970 134.850 24.525 ; 
            RECT 2.750 29.180 3.425 30.735 ; 
            RECT 134.175 29.180 134.850 30.735 ; 
            RECT 2.750 35.390 3.425 36.945 ; 
            RECT 134.175 35.390 134.850 36.945 ; 
            RECT 2.750 41.600 3.425 43.155 ; 
            RECT 134.175 41.600 134.850 43.155 ; 
        LAYER Metal3 ;
            RECT 24.225 6.135 25.425 7.335 ; 
            RECT 46.675 6.135 47.875 7.335 ; 
            RECT 69.125 6.135 70.325 7.335 ; 
            RECT 91.575 6.135 92.775 7.335 ; 
            RECT 114.025 6.135 115.225 7.335 ; 
            RECT 24.225 12.345 25.425 13.545 ; 
            RECT 46.675 12.345 47.875 13.545 ; 
            RECT 69.125 12.345 70.325 13.545 ; 
            RECT 91.575 12.345 92.775 13.545 ; 
            RECT 114.025 12.345 115.225 13.545 ; 
            RECT 24.225 18.555 25.425 19.755 ; 
            RECT 46.675 18.555 47.875 19.755 ; 
            RECT 69.125 18.555 70.325 19.755 ; 
            RECT 91.575 18.555 92.775 19.755 ; 
            RECT 114.025 18.555 115.225 19.755 ; 
            RECT 24.225 24.765 25.425 25.965 ; 
            RECT 46.675 24.765 47.875 25.965 ; 
            RECT 69.125 24.765 70.325 25.965 ; 
            RECT 91.575 24.765 92.775 25.965 ; 
            RECT 114.025 24.765 115.225 25.965 ; 
            RECT 24.225 30.975 25.425 32.175 ; 
            RECT 46.675 30.975 47.875 32.175 ; 
            RECT 69.125 30.975 70.325 32.175 ; 
            RECT 91.575 30.975 92.775 32.175 ; 
            RECT 114.025 30.975 115.225 32.175 ; 
            RECT 24.225 37.185 25.425 38.385 ; 
            RECT 46.675 37.185 47.875 38.385 ; 
            RECT 69.125 37.185 70.325 38.385 ; 
            RECT 91.575 37.185 92.775 38.385 ; 
            RECT 114.025 37.185 115.225 38.385 ; 
            RECT 24.225 43.395 25.425 44.595 ; 
            RECT 46.675 43.395 47.875 44.595 ; 
            RECT 69.125 43.395 70.325 44.595 ; 
            RECT 91.575 43.395 92.775 44.595 ; 
            RECT 114.025 43.395 115.225 44.595 ; 
            RECT 22.375 3.000 23.575 41.360 ; 
            RECT 44.825 3.000 46.025 41.360 ; 
            RECT 67.275 3.000 68.475 41.360 ; 
            RECT 89.725 3.000 90.925 41.360 ; 
            RECT 112.175 3.000 113.375 41.360 ; 
            RECT 25.875 4.340 44.375 5.895 ; 
            RECT 48.325 4.340 66.825 5.895 ; 
            RECT 70.775 4.340 89.275 5.895 ; 
            RECT 93.225 4.340 111.725 5.895 ; 
            RECT 25.875 10.550 44.375 12.105 ; 
            RECT 48.325 10.550 66.825 12.105 ; 
            RECT 70.775 10.550 89.275 12.105 ; 
            RECT 93.225 10.550 111.725 12.105 ; 
            RECT 25.875 16.760 44.375 18.315 ; 
            RECT 48.325 16.760 66.825 18.315 ; 
            RECT 70.775 16.760 89.275 18.315 ; 
            RECT 93.225 16.760 111.725 18.315 ; 
            RECT 25.875 22.970 44.375 24.525 ; 
            RECT 48.325 22.970 66.825 24.525 ; 
            RECT 70.775 22.970 89.275 24.525 ; 
            RECT 93.225 22.970 111.725 24.525 ; 
            RECT 25.875 29.180 44.375 30.735 ; 
            RECT 48.325 29.180 66.825 30.735 ; 
            RECT 70.775 29.180 89.275 30.735 ; 
            RECT 93.225 29.180 111.725 30.735 ; 
            RECT 25.875 35.390 44.375 36.945 ; 
            RECT 48.325 35.390 66.825 36.945 ; 
            RECT 70.775 35.390 89.275 36.945 ; 
            RECT 93.225 35.390 111.725 36.945 ; 
            RECT 25.875 41.600 44.375 43.155 ; 
            RECT 48.325 41.600 66.825 43.155 ; 
            RECT 70.775 41.600 89.275 43.155 ; 
            RECT 93.225 41.600 111.725 43.155 ; 
        LAYER Metal4 ;
            RECT 24.225 6.135 25.425 44.695 ; 
            RECT 46.675 6.135 47.875 44.695 ; 
            RECT 69.125 6.135 70.325 44.695 ; 
            RECT 91.575 6.135 92.775 44.695 ; 
            RECT 114.025 6.135 115.225 44.695 ; 
            RECT 25.875 4.340 44.375 5.895 ; 
            RECT 48.325 4.340 66.825 5.895 ; 
            RECT 70.775 4.340 89.275 5.895 ; 
            RECT 93.225 4.340 111.725 5.895 ; 
            RECT 25.875 10.550 44.375 12.105 ; 
            RECT 48.325 10.550 66.825 12.105 ; 
            RECT 70.775 10.550 89.275 12.105 ; 
            RECT 93.225 10.550 111.725 12.105 ; 
            RECT 25.875 16.760 44.375 18.315 ; 
            RECT 48.325 16.760 66.825 18.315 ; 
            RECT 70.775 16.760 89.275 18.315 ; 
            RECT 93.225 16.760 111.725 18.315 ; 
            RECT 25.875 22.970 44.375 24.525 ; 
            RECT 48.325 22.970 66.825 24.525 ; 
            RECT 70.775 22.970 89.275 24.525 ; 
            RECT 93.225 22.970 111.725 24.525 ; 
            RECT 25.875 29.180 44.375 30.735 ; 
            RECT 48.325 29.180 66.825 30.735 ; 
            RECT 70.775 29.180 89.275 30.735 ; 
            RECT 93.225 29.180 111.725 30.735 ; 
            RECT 25.875 35.390 44.375 36.945 ; 
            RECT 48.325 35.390 66.825 36.945 ; 
            RECT 70.775 35.390 89.275 36.945 ; 
            RECT 93.225 35.390 111.725 36.945 ; 
            RECT 25.875 41.600 44.375 43.155 ; 
            RECT 48.325 41.600 66.825 43.155 ; 
            RECT 70.775 41.600 89.275 43.155 ; 
            RECT 93.225 41.600 111.725 43.155 ; 
        LAYER Metal5 ;
            RECT 25.875 4.340 44.375 5.895 ; 
            RECT 48.325 4.340 66.825 5.895 ; 
            RECT 70.775 4.340 89.275 5.895 ; 
            RECT 93.225 4.340 111.725 5.895 ; 
            RECT 25.875 10.550 44.375 12.105 ; 
            RECT 48.325 10.550 66.825 12.105 ; 
            RECT 70.775 10.550 89.275 12.105 ; 
            RECT 93.225 10.550 111.725 12.105 ; 
            RECT 25.875 16.760 44.375 18.315 ; 
            RECT 48.325 16.760 66.825 18.315 ; 
            RECT 70.775 16.760 89.275 18.315 ; 
            RECT 93.225 16.760 111.725 18.315 ; 
            RECT 25.875 22.970 44.375 24.525 ; 
            RECT 48.325 22.970 66.825 24.525 ; 
            RECT 70.775 22.970 89.275 24.525 ; 
            RECT 93.225 22.970 111.725 24.525 ; 
            RECT 25.875 29.180 44.375 30.735 ; 
            RECT 48.325 29.180 66.825 30.735 ; 
            RECT 70.775 29.180 89.275 30.735 ; 
            RECT 93.225 29.180 111.725 30.735 ; 
            RECT 25.875 35.390 44.375 36.945 ; 
            RECT 48.325 35.390 66.825 36.945 ; 
            RECT 70.775 35.390 89.275 36.945 ; 
            RECT 93.225 35.390 111.725 36.945 ; 
            RECT 25.875 41.600 44.375 43.155 ; 
            RECT 48.325 41.600 66.825 43.155 ; 
            RECT 70.775 41.600 89.275 43.155 ; 
            RECT 93.225 41.600 111.725 43.155 ; 
    END 
END npn_array 
END LIBRARY 

