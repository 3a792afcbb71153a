VERSION 5.8 ; 
MACRO lna_core
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 344.315 BY 373.880 ;
    PIN emit 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.000 74.615 2.000 89.790 ; 
        END 
    END emit 
    PIN rf_in 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal5 ;
                RECT 0.000 16.990 2.000 36.990 ; 
        END 
    END rf_in 
    PIN rf_out 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal5 ;
                RECT 342.315 118.080 344.315 138.080 ; 
        END 
    END rf_out 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 342.315 130.765 344.315 140.765 ; 
        END 
    END vdd 
    PIN gnd_dec 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal5 ;
                RECT 342.315 225.115 344.315 225.515 ; 
        END 
    END gnd_dec 
    PIN t3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 342.315 230.115 344.315 230.515 ; 
        END 
    END t3 
    PIN t2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 342.315 229.115 344.315 229.515 ; 
        END 
    END t2 
    PIN t1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 342.315 228.115 344.315 228.515 ; 
        END 
    END t1 
    PIN t0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 342.315 227.115 344.315 227.515 ; 
        END 
    END t0 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 342.315 74.615 344.315 77.370 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 39.385 71.870 154.135 93.000 ; 
            RECT 39.385 99.725 154.135 120.855 ; 
            RECT 65.385 130.785 236.530 140.745 ; 
            RECT 160.555 116.010 162.515 124.405 ; 
            RECT 297.240 92.065 299.200 96.555 ; 
            RECT 158.555 74.055 159.015 84.490 ; 
            RECT 164.535 71.870 189.985 80.580 ; 
            RECT 139.440 230.315 315.220 365.680 ; 
            RECT 263.280 49.840 273.240 66.675 ; 
            RECT 135.840 145.145 145.800 166.420 ; 
            RECT 95.760 92.500 97.760 100.225 ; 
            RECT 96.760 71.870 177.260 72.870 ; 
        LAYER Metal2 ;
            RECT 41.935 73.975 151.585 90.630 ; 
            RECT 41.935 101.830 151.585 118.485 ; 
            RECT 167.085 73.975 187.435 78.210 ; 
            RECT 142.020 233.270 311.720 365.380 ; 
            RECT 158.555 74.005 159.015 74.405 ; 
            RECT 65.315 130.785 65.715 140.745 ; 
            RECT 160.555 124.055 162.515 124.455 ; 
            RECT 161.035 115.960 162.035 116.360 ; 
            RECT 297.240 96.205 299.200 96.605 ; 
            RECT 139.820 166.090 141.820 166.490 ; 
            RECT 158.555 84.140 159.015 84.540 ; 
            RECT 266.760 66.345 269.760 66.745 ; 
            RECT 267.260 49.770 269.260 50.170 ; 
            RECT 267.260 49.770 269.260 50.170 ; 
            RECT 96.760 71.870 177.260 72.870 ; 
            RECT 236.200 130.785 236.600 140.745 ; 
            RECT 139.820 145.075 141.820 145.475 ; 
            RECT 188.985 72.870 189.985 79.580 ; 
            RECT 297.240 74.615 299.200 92.365 ; 
        LAYER Metal3 ;
            RECT 61.560 70.875 131.960 90.630 ; 
            RECT 61.560 98.730 131.960 118.485 ; 
            RECT 171.910 70.875 182.610 78.210 ; 
            RECT 142.020 233.265 312.670 365.380 ; 
            RECT 158.485 72.075 159.085 74.355 ; 
            RECT 61.560 72.075 159.085 72.675 ; 
            RECT 65.315 130.785 65.715 140.745 ; 
            RECT 160.555 124.055 162.515 124.455 ; 
            RECT 161.035 115.960 162.035 116.360 ; 
            RECT 297.240 96.205 299.200 96.605 ; 
            RECT 139.820 166.160 141.820 179.170 ; 
            RECT 178.185 81.110 305.720 81.510 ; 
            RECT 158.555 84.140 159.015 84.540 ; 
            RECT 176.335 72.175 304.720 72.575 ; 
            RECT 61.560 98.730 269.760 101.730 ; 
            RECT 266.760 66.345 269.760 66.745 ; 
            RECT 165.660 99.980 303.770 100.480 ; 
            RECT 267.260 36.435 269.260 50.100 ; 
            RECT 267.260 36.435 269.260 50.100 ; 
            RECT 236.270 130.765 342.315 140.765 ; 
            RECT 139.820 134.765 141.820 145.405 ; 
            RECT 139.820 134.765 342.315 136.765 ; 
            RECT 306.320 230.115 342.315 230.515 ; 
            RECT 307.320 229.115 342.315 229.515 ; 
            RECT 308.320 228.115 342.315 228.515 ; 
            RECT 309.320 227.115 342.315 227.515 ; 
            RECT 188.485 72.870 190.485 79.580 ; 
            RECT 189.485 76.025 311.720 76.425 ; 
            RECT 297.240 74.610 299.200 77.365 ; 
        LAYER Metal4 ;
            RECT 61.560 75.215 131.960 96.730 ; 
            RECT 61.560 103.070 131.960 124.585 ; 
            RECT 171.910 75.215 182.610 84.310 ; 
            RECT 178.325 230.315 312.720 365.325 ; 
            RECT 61.555 70.875 93.960 72.375 ; 
            RECT 99.550 70.875 130.110 72.375 ; 
            RECT 62.515 118.585 68.515 140.745 ; 
            RECT 160.555 121.085 162.515 124.405 ; 
            RECT 161.035 115.960 162.035 116.360 ; 
            RECT 297.240 96.205 299.200 96.605 ; 
            RECT 139.820 177.170 141.820 179.170 ; 
            RECT 305.320 81.110 305.720 231.315 ; 
            RECT 158.555 84.040 178.485 84.640 ; 
            RECT 177.885 78.310 178.485 84.640 ; 
            RECT 304.320 72.175 304.720 231.315 ; 
            RECT 266.760 66.415 269.760 101.730 ; 
            RECT 303.270 99.980 303.770 231.315 ; 
            RECT 267.260 36.435 269.260 38.435 ; 
            RECT 267.260 36.435 269.260 38.435 ; 
            RECT 312.320 135.765 312.720 231.315 ; 
            RECT 310.320 225.115 310.720 231.315 ; 
            RECT 306.320 230.115 306.720 231.315 ; 
            RECT 307.320 229.115 307.720 231.315 ; 
            RECT 308.320 228.115 308.720 231.315 ; 
            RECT 309.320 227.115 309.720 231.315 ; 
            RECT 188.485 74.610 190.485 77.365 ; 
            RECT 311.320 76.025 311.720 231.315 ; 
            RECT 297.240 74.610 299.200 77.365 ; 
        LAYER Metal5 ;
            RECT 38.995 11.110 94.760 66.875 ; 
            RECT 98.760 11.110 154.525 66.875 ; 
            RECT 65.060 75.215 128.460 89.190 ; 
            RECT 8.000 39.880 34.995 66.875 ; 
            RECT 65.060 103.070 128.460 117.045 ; 
            RECT 244.730 100.735 299.420 155.425 ; 
            RECT 244.730 163.425 299.420 218.115 ; 
            RECT 158.525 29.195 196.205 66.875 ; 
            RECT 175.410 75.215 179.110 76.770 ; 
            RECT 163.805 257.695 222.680 319.580 ; 
            RECT 200.205 8.000 259.080 66.875 ; 
            RECT 277.440 8.000 336.315 66.875 ; 
            RECT 65.185 144.945 131.640 211.400 ; 
            RECT 61.555 70.875 93.960 72.375 ; 
            RECT 99.550 70.875 130.110 72.375 ; 
            RECT 66.875 16.990 126.640 36.990 ; 
            RECT 64.460 93.730 129.060 96.730 ; 
            RECT 97.680 121.085 131.955 123.585 ; 
            RECT 160.555 121.085 162.515 123.585 ; 
            RECT 161.035 47.535 162.035 116.310 ; 
            RECT 158.525 47.535 196.205 48.535 ; 
            RECT 262.075 128.080 282.075 190.770 ; 
            RECT 297.240 96.255 299.200 155.425 ; 
            RECT 139.820 177.170 141.820 179.170 ; 
            RECT 267.260 36.435 269.260 38.435 ; 
            RECT 267.260 36.435 269.260 38.435 ; 
            RECT 229.640 13.435 306.875 17.435 ; 
            RECT 16.495 53.375 26.495 82.200 ; 
            RECT 2.000 16.990 66.875 36.990 ; 
            RECT 272.075 118.080 342.315 138.080 ; 
            RECT 310.320 225.115 342.315 225.515 ; 
            RECT 96.410 178.170 100.410 227.315 ; 
            RECT 96.410 223.315 327.315 227.315 ; 
            RECT 188.485 74.610 190.485 77.365 ; 
            RECT 297.240 74.610 299.200 77.365 ; 
            RECT 200.640 37.435 202.640 225.315 ; 
        LAYER TopMetal1 ;
            RECT 39.785 11.900 93.965 66.080 ; 
            RECT 99.550 11.900 153.730 66.080 ; 
            RECT 64.460 74.615 129.060 89.790 ; 
            RECT 8.895 40.775 34.095 65.975 ; 
            RECT 64.460 102.470 129.060 117.645 ; 
            RECT 245.615 101.620 298.535 154.540 ; 
            RECT 245.615 164.310 298.535 217.230 ; 
            RECT 159.095 29.765 195.635 66.305 ; 
            RECT 174.810 74.615 179.710 77.370 ; 
            RECT 164.895 258.785 221.595 319.900 ; 
            RECT 201.290 9.085 257.990 65.785 ; 
            RECT 278.525 9.085 335.225 65.785 ; 
            RECT 66.280 146.040 130.540 210.300 ; 
            RECT 61.560 38.990 93.965 72.375 ; 
            RECT 99.550 38.990 130.110 72.375 ; 
            RECT 21.495 40.775 66.875 65.975 ; 
            RECT 126.640 29.765 177.365 66.080 ; 
            RECT 64.460 93.730 129.060 110.055 ; 
            RECT 97.685 121.085 272.075 123.585 ; 
            RECT 245.615 128.080 298.535 190.770 ; 
            RECT 66.280 177.170 141.820 179.170 ; 
            RECT 201.290 36.435 269.260 38.435 ; 
            RECT 267.260 36.435 335.225 38.435 ; 
            RECT 2.000 74.615 96.760 89.790 ; 
            RECT 177.260 74.615 342.315 77.370 ; 
    END 
END lna_core 
END LIBRARY 

