VERSION 5.8 ; 
MACRO npn_array
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 137.600 BY 27.740 ;
    PIN c 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 24.225 25.270 115.225 25.970 ; 
        END 
    END c 
    PIN b 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 22.375 1.505 113.375 2.205 ; 
        END 
    END b 
    PIN e 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 25.275 2.945 112.325 24.330 ; 
        END 
    END e 
    PIN gnd 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.200 0.200 137.400 1.200 ; 
                RECT 0.200 26.540 137.400 27.540 ; 
                RECT 0.200 1.200 1.200 26.540 ; 
                RECT 136.400 1.200 137.400 26.540 ; 
        END 
    END gnd 
    OBS 
        LAYER Metal1 ;
            RECT 3.375 3.070 21.975 5.790 ; 
            RECT 25.825 3.070 44.425 5.790 ; 
            RECT 48.275 3.070 66.875 5.790 ; 
            RECT 70.725 3.070 89.325 5.790 ; 
            RECT 93.175 3.070 111.775 5.790 ; 
            RECT 115.625 3.070 134.225 5.790 ; 
            RECT 3.375 9.280 21.975 12.000 ; 
            RECT 25.825 9.280 44.425 12.000 ; 
            RECT 48.275 9.280 66.875 12.000 ; 
            RECT 70.725 9.280 89.325 12.000 ; 
            RECT 93.175 9.280 111.775 12.000 ; 
            RECT 115.625 9.280 134.225 12.000 ; 
            RECT 3.375 15.490 21.975 18.210 ; 
            RECT 25.825 15.490 44.425 18.210 ; 
            RECT 48.275 15.490 66.875 18.210 ; 
            RECT 70.725 15.490 89.325 18.210 ; 
            RECT 93.175 15.490 111.775 18.210 ; 
            RECT 115.625 15.490 134.225 18.210 ; 
            RECT 3.375 21.700 21.975 24.420 ; 
            RECT 25.825 21.700 44.425 24.420 ; 
            RECT 48.275 21.700 66.875 24.420 ; 
            RECT 70.725 21.700 89.325 24.420 ; 
            RECT 93.175 21.700 111.775 24.420 ; 
            RECT 115.625 21.700 134.225 24.420 ; 
            RECT 2.750 3.070 3.150 5.790 ; 
            RECT 2.750 5.350 3.425 5.790 ; 
            RECT 2.750 3.070 3.375 3.310 ; 
            RECT 1.200 4.020 3.150 4.620 ; 
            RECT 134.450 3.070 134.850 5.790 ; 
            RECT 134.175 5.350 134.850 5.790 ; 
            RECT 134.225 3.070 134.850 3.310 ; 
            RECT 134.450 4.020 136.400 4.620 ; 
            RECT 2.750 9.280 3.150 12.000 ; 
            RECT 2.750 11.560 3.425 12.000 ; 
            RECT 2.750 9.280 3.375 9.520 ; 
            RECT 1.200 10.230 3.150 10.830 ; 
            RECT 134.450 9.280 134.850 12.000 ; 
            RECT 134.175 11.560 134.850 12.000 ; 
            RECT 134.225 9.280 134.850 9.520 ; 
            RECT 134.450 10.230 136.400 10.830 ; 
            RECT 2.750 15.490 3.150 18.210 ; 
            RECT 2.750 17.770 3.425 18.210 ; 
            RECT 2.750 15.490 3.375 15.730 ; 
            RECT 1.200 16.440 3.150 17.040 ; 
            RECT 134.450 15.490 134.850 18.210 ; 
            RECT 134.175 17.770 134.850 18.210 ; 
            RECT 134.225 15.490 134.850 15.730 ; 
            RECT 134.450 16.440 136.400 17.040 ; 
            RECT 2.750 21.700 3.150 24.420 ; 
            RECT 2.750 23.980 3.425 24.420 ; 
            RECT 2.750 21.700 3.375 21.940 ; 
            RECT 1.200 22.650 3.150 23.250 ; 
            RECT 134.450 21.700 134.850 24.420 ; 
            RECT 134.175 23.980 134.850 24.420 ; 
            RECT 134.225 21.700 134.850 21.940 ; 
            RECT 134.450 22.650 136.400 23.250 ; 
        LAYER Metal2 ;
            RECT 3.425 3.545 21.925 5.100 ; 
            RECT 25.875 3.545 44.375 5.100 ; 
            RECT 48.325 3.545 66.825 5.100 ; 
            RECT 70.775 3.545 89.275 5.100 ; 
            RECT 93.225 3.545 111.725 5.100 ; 
            RECT 115.675 3.545 134.175 5.100 ; 
            RECT 3.425 9.755 21.925 11.310 ; 
            RECT 25.875 9.755 44.375 11.310 ; 
            RECT 48.325 9.755 66.825 11.310 ; 
            RECT 70.775 9.755 89.275 11.310 ; 
            RECT 93.225 9.755 111.725 11.310 ; 
            RECT 115.675 9.755 134.175 11.310 ; 
            RECT 3.425 15.965 21.925 17.520 ; 
            RECT 25.875 15.965 44.375 17.520 ; 
            RECT 48.325 15.965 66.825 17.520 ; 
            RECT 70.775 15.965 89.275 17.520 ; 
            RECT 93.225 15.965 111.725 17.520 ; 
            RECT 115.675 15.965 134.175 17.520 ; 
            RECT 3.425 22.175 21.925 23.730 ; 
            RECT 25.875 22.175 44.375 23.730 ; 
            RECT 48.325 22.175 66.825 23.730 ; 
            RECT 70.775 22.175 89.275 23.730 ; 
            RECT 93.225 22.175 111.725 23.730 ; 
            RECT 115.675 22.175 134.175 23.730 ; 
            RECT 22.375 2.305 115.225 3.305 ; 
            RECT 22.375 5.340 115.225 6.540 ; 
            RECT 22.375 8.515 115.225 9.515 ; 
            RECT 22.375 11.550 115.225 12.750 ; 
            RECT 22.375 14.725 115.225 15.725 ; 
            RECT 22.375 17.760 115.225 18.960 ; 
            RECT 22.375 20.935 115.225 21.935 ; 
            RECT 22.375 23.970 115.225 25.170 ; 
            RECT 2.750 3.545 3.425 5.100 ; 
            RECT 134.175 3.545 134.850 5.100 ; 
            RECT 2.750 9.755 3.425 11.310 ; 
            RECT 134.175 9.755 134.850 11.310 ; 
            RECT 2.750 15.965 3.425 17.520 ; 
            RECT 134.175 15.965 134.850 17.520 ; 
            RECT 2.750 22.175 3.425 23.730 ; 
            RECT 134.175 22.175 134.850 23.730 ; 
        LAYER Metal3 ;
            RECT 24.225 5.340 25.425 6.540 ; 
            RECT 46.675 5.340 47.875 6.540 ; 
            RECT 69.125 5.340 70.325 6.540 ; 
            RECT 91.575 5.340 92.775 6.540 ; 
            RECT 114.025 5.340 115.225 6.540 ; 
            RECT 24.225 11.550 25.425 12.750 ; 
            RECT 46.675 11.550 47.875 12.750 ; 
            RECT 69.125 11.550 70.325 12.750 ; 
            RECT 91.575 11.550 92.775 12.750 ; 
            RECT 114.025 11.550 115.225 12.750 ; 
            RECT 24.225 17.760 25.425 18.960 ; 
            RECT 46.675 17.760 47.875 18.960 ; 
            RECT 69.125 17.760 70.325 18.960 ; 
            RECT 91.575 17.760 92.775 18.960 ; 
            RECT 114.025 17.760 115.225 18.960 ; 
            RECT 24.225 23.970 25.425 25.170 ; 
            RECT 46.675 23.970 47.875 25.170 ; 
            RECT 69.125 23.970 70.325 25.170 ; 
            RECT 91.575 23.970 92.775 25.170 ; 
            RECT 114.025 23.970 115.225 25.170 ; 
            RECT 22.375 2.205 23.575 21.935 ; 
            RECT 44.825 2.205 46.025 21.935 ; 
            RECT 67.275 2.205 68.475 21.935 ; 
            RECT 89.725 2.205 90.925 21.935 ; 
            RECT 112.175 2.205 113.375 21.935 ; 
            RECT 25.875 3.545 44.375 5.100 ; 
            RECT 48.325 3.545 66.825 5.100 ; 
            RECT 70.775 3.545 89.275 5.100 ; 
            RECT 93.225 3.545 111.725 5.100 ; 
            RECT 25.875 9.755 44.375 11.310 ; 
            RECT 48.325 9.755 66.825 11.310 ; 
            RECT 70.775 9.755 89.275 11.310 ; 
            RECT 93.225 9.755 111.725 11.310 ; 
            RECT 25.875 15.965 44.375 17.520 ; 
            RECT 48.325 15.965 66.825 17.520 ; 
            RECT 70.775 15.965 89.275 17.520 ; 
            RECT 93.225 15.965 111.725 17.520 ; 
            RECT 25.875 22.175 44.375 23.730 ; 
            RECT 48.325 22.175 66.825 23.730 ; 
            RECT 70.775 22.175 89.275 23.730 ; 
            RECT 93.225 22.175 111.725 23.730 ; 
        LAYER Metal4 ;
            RECT 24.225 5.340 25.425 25.270 ; 
            RECT 46.675 5.340 47.875 25.270 ; 
            RECT 69.125 5.340 70.325 25.270 ; 
            RECT 91.575 5.340 92.775 25.270 ; 
            RECT 114.025 5.340 115.225 25.270 ; 
            RECT 25.875 3.545 44.375 5.100 ; 
            RECT 48.325 3.545 66.825 5.100 ; 
            RECT 70.775 3.545 89.275 5.100 ; 
            RECT 93.225 3.545 111.725 5.100 ; 
            RECT 25.875 9.755 44.375 11.310 ; 
            RECT 48.325 9.755 66.825 11.310 ; 
            RECT 70.775 9.755 89.275 11.310 ; 
            RECT 93.225 9.755 111.725 11.310 ; 
            RECT 25.875 15.965 44.375 17.520 ; 
            RECT 48.325 15.965 66.825 17.520 ; 
            RECT 70.775 15.965 89.275 17.520 ; 
            RECT 93.225 15.965 111.725 17.520 ; 
            RECT 25.875 22.175 44.375 23.730 ; 
            RECT 48.325 22.175 66.825 23.730 ; 
            RECT 70.775 22.175 89.275 23.730 ; 
            RECT 93.225 22.175 111.725 23.730 ; 
        LAYER Metal5 ;
            RECT 25.875 3.545 44.375 5.100 ; 
            RECT 48.325 3.545 66.825 5.100 ; 
            RECT 70.775 3.545 89.275 5.100 ; 
            RECT 93.225 3.545 111.725 5.100 ; 
            RECT 25.875 9.755 44.375 11.310 ; 
            RECT 48.325 9.755 66.825 11.310 ; 
            RECT 70.775 9.755 89.275 11.310 ; 
            RECT 93.225 9.755 111.725 11.310 ; 
            RECT 25.875 15.965 44.375 17.520 ; 
            RECT 48.325 15.965 66.825 17.520 ; 
            RECT 70.775 15.965 89.275 17.520 ; 
            RECT 93.225 15.965 111.725 17.520 ; 
            RECT 25.875 22.175 44.375 23.730 ; 
            RECT 48.325 22.175 66.825 23.730 ; 
            RECT 70.775 22.175 89.275 23.730 ; 
            RECT 93.225 22.175 111.725 23.730 ; 
    END 
END npn_array 
END LIBRARY 

