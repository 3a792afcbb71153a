VERSION 5.8 ; 
MACRO lna_core
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 323.420 BY 372.570 ;
    PIN emit 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.000 71.505 2.000 86.680 ; 
        END 
    END emit 
    PIN rf_in 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal5 ;
                RECT 0.000 13.880 2.000 33.880 ; 
        END 
    END rf_in 
    PIN rf_out 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal5 ;
                RECT 321.420 114.970 323.420 134.970 ; 
        END 
    END rf_out 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 127.655 323.420 137.655 ; 
        END 
    END vdd 
    PIN gnd_dec 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal5 ;
                RECT 321.420 222.005 323.420 222.405 ; 
        END 
    END gnd_dec 
    PIN t3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 227.005 323.420 227.405 ; 
        END 
    END t3 
    PIN t2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 226.005 323.420 226.405 ; 
        END 
    END t2 
    PIN t1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 225.005 323.420 225.405 ; 
        END 
    END t1 
    PIN t0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 224.005 323.420 224.405 ; 
        END 
    END t0 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 321.420 71.505 323.420 74.260 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 39.385 68.760 154.135 89.890 ; 
            RECT 39.385 96.615 154.135 117.745 ; 
            RECT 65.385 127.675 236.530 137.635 ; 
            RECT 160.555 95.800 162.515 104.195 ; 
            RECT 297.240 88.955 299.200 93.445 ; 
            RECT 158.555 70.945 159.015 81.380 ; 
            RECT 164.535 68.760 189.985 77.470 ; 
            RECT 30.695 227.205 315.220 364.370 ; 
            RECT 135.840 142.035 145.800 163.310 ; 
            RECT 95.760 89.390 97.760 97.115 ; 
            RECT 96.760 68.760 177.260 69.760 ; 
        LAYER Metal2 ;
            RECT 41.935 70.865 151.585 87.520 ; 
            RECT 41.935 98.720 151.585 115.375 ; 
            RECT 167.085 70.865 187.435 75.100 ; 
            RECT 141.020 230.160 311.720 364.070 ; 
            RECT 158.555 70.895 159.015 71.295 ; 
            RECT 65.315 127.675 65.715 137.635 ; 
            RECT 160.555 103.845 162.515 104.245 ; 
            RECT 161.035 95.750 162.035 96.150 ; 
            RECT 297.240 93.095 299.200 93.495 ; 
            RECT 139.820 162.980 141.820 163.380 ; 
            RECT 158.555 81.030 159.015 81.430 ; 
            RECT 96.760 68.760 177.260 69.760 ; 
            RECT 236.200 127.675 236.600 137.635 ; 
            RECT 139.820 141.965 141.820 142.365 ; 
            RECT 188.985 69.760 189.985 76.470 ; 
            RECT 297.240 71.505 299.200 89.255 ; 
        LAYER Metal3 ;
            RECT 61.560 67.765 131.960 87.520 ; 
            RECT 61.560 95.620 131.960 115.375 ; 
            RECT 171.910 67.765 182.610 75.100 ; 
            RECT 47.465 230.155 312.670 364.070 ; 
            RECT 158.485 68.965 159.085 71.245 ; 
            RECT 61.560 68.965 159.085 69.565 ; 
            RECT 65.315 127.675 65.715 137.635 ; 
            RECT 160.555 103.845 162.515 104.245 ; 
            RECT 161.035 95.750 162.035 96.150 ; 
            RECT 297.240 93.095 299.200 93.495 ; 
            RECT 139.820 163.050 141.820 176.060 ; 
            RECT 178.185 78.000 305.720 78.400 ; 
            RECT 158.555 81.030 159.015 81.430 ; 
            RECT 176.335 69.065 304.720 69.465 ; 
            RECT 95.835 96.870 303.770 97.370 ; 
            RECT 236.270 127.655 321.420 137.655 ; 
            RECT 139.820 131.655 141.820 142.295 ; 
            RECT 139.820 131.655 321.420 133.655 ; 
            RECT 306.320 227.005 321.420 227.405 ; 
            RECT 307.320 226.005 321.420 226.405 ; 
            RECT 308.320 225.005 321.420 225.405 ; 
            RECT 309.320 224.005 321.420 224.405 ; 
            RECT 188.485 69.760 190.485 76.470 ; 
            RECT 189.485 72.915 311.720 73.315 ; 
            RECT 297.240 71.500 299.200 74.255 ; 
        LAYER Metal4 ;
            RECT 61.560 72.105 131.960 93.620 ; 
            RECT 61.560 99.960 131.960 121.475 ; 
            RECT 171.910 72.105 182.610 81.200 ; 
            RECT 47.415 227.205 312.720 364.015 ; 
            RECT 61.555 67.765 93.960 69.265 ; 
            RECT 99.550 67.765 130.110 69.265 ; 
            RECT 62.515 115.475 68.515 137.635 ; 
            RECT 160.555 103.895 162.515 120.475 ; 
            RECT 161.035 95.750 162.035 96.150 ; 
            RECT 297.240 93.095 299.200 93.495 ; 
            RECT 139.820 174.060 141.820 176.060 ; 
            RECT 305.320 78.000 305.720 228.205 ; 
            RECT 158.555 80.930 178.485 81.530 ; 
            RECT 177.885 75.200 178.485 81.530 ; 
            RECT 304.320 69.065 304.720 228.205 ; 
            RECT 303.270 96.870 303.770 228.205 ; 
            RECT 312.320 132.655 312.720 228.205 ; 
            RECT 310.320 222.005 310.720 228.205 ; 
            RECT 306.320 227.005 306.720 228.205 ; 
            RECT 307.320 226.005 307.720 228.205 ; 
            RECT 308.320 225.005 308.720 228.205 ; 
            RECT 309.320 224.005 309.720 228.205 ; 
            RECT 188.485 71.500 190.485 74.255 ; 
            RECT 311.320 72.915 311.720 228.205 ; 
            RECT 297.240 71.500 299.200 74.255 ; 
        LAYER Metal5 ;
            RECT 38.995 8.000 94.760 63.765 ; 
            RECT 98.760 8.000 154.525 63.765 ; 
            RECT 65.060 72.105 128.460 86.080 ; 
            RECT 8.000 36.770 34.995 63.765 ; 
            RECT 65.060 99.960 128.460 113.935 ; 
            RECT 244.730 97.625 299.420 152.315 ; 
            RECT 244.730 160.315 299.420 215.005 ; 
            RECT 158.525 26.085 196.205 63.765 ; 
            RECT 175.410 72.105 179.110 73.660 ; 
            RECT 32.895 255.185 221.680 317.670 ; 
            RECT 65.185 141.835 131.640 208.290 ; 
            RECT 61.555 67.765 93.960 69.265 ; 
            RECT 99.550 67.765 130.110 69.265 ; 
            RECT 66.875 13.880 126.640 33.880 ; 
            RECT 64.460 90.620 129.060 93.620 ; 
            RECT 97.680 117.975 131.955 120.475 ; 
            RECT 160.555 117.975 162.515 120.475 ; 
            RECT 161.035 44.425 162.035 96.100 ; 
            RECT 158.525 44.425 196.205 45.425 ; 
            RECT 262.075 124.970 282.075 187.660 ; 
            RECT 297.240 93.145 299.200 152.315 ; 
            RECT 139.820 174.060 141.820 176.060 ; 
            RECT 16.495 50.265 26.495 79.090 ; 
            RECT 2.000 13.880 66.875 33.880 ; 
            RECT 272.075 114.970 321.420 134.970 ; 
            RECT 310.320 222.005 321.420 222.405 ; 
            RECT 96.410 175.060 100.410 224.205 ; 
            RECT 96.410 220.205 316.870 224.205 ; 
            RECT 188.485 71.500 190.485 74.255 ; 
            RECT 297.240 71.500 299.200 74.255 ; 
        LAYER TopMetal1 ;
            RECT 39.785 8.790 93.965 62.970 ; 
            RECT 99.550 8.790 153.730 62.970 ; 
            RECT 64.460 71.505 129.060 86.680 ; 
            RECT 8.895 37.665 34.095 62.865 ; 
            RECT 64.460 99.360 129.060 114.535 ; 
            RECT 245.615 98.510 298.535 151.430 ; 
            RECT 245.615 161.200 298.535 214.120 ; 
            RECT 159.095 26.655 195.635 63.195 ; 
            RECT 174.810 71.505 179.710 74.260 ; 
            RECT 33.985 256.275 220.595 317.990 ; 
            RECT 66.280 142.930 130.540 207.190 ; 
            RECT 61.560 35.880 93.965 69.265 ; 
            RECT 99.550 35.880 130.110 69.265 ; 
            RECT 21.495 37.665 66.875 62.865 ; 
            RECT 126.640 26.655 177.365 62.970 ; 
            RECT 64.460 90.620 129.060 106.945 ; 
            RECT 97.685 117.975 272.075 120.475 ; 
            RECT 245.615 124.970 298.535 187.660 ; 
            RECT 66.280 174.060 141.820 176.060 ; 
            RECT 2.000 71.505 96.760 86.680 ; 
            RECT 177.260 71.505 321.420 74.260 ; 
    END 
END lna_core 
END LIBRARY 

