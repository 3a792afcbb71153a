VERSION 5.8 ; 
MACRO lna_core
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 323.420 BY 368.570 ;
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
                RECT 321.420 110.970 323.420 130.970 ; 
        END 
    END rf_out 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 123.905 323.420 133.405 ; 
        END 
    END vdd 
    PIN gnd_dec 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal5 ;
                RECT 321.420 218.005 323.420 218.405 ; 
        END 
    END gnd_dec 
    PIN t3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 223.005 323.420 223.405 ; 
        END 
    END t3 
    PIN t2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 222.005 323.420 222.405 ; 
        END 
    END t2 
    PIN t1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 221.005 323.420 221.405 ; 
        END 
    END t1 
    PIN t0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 220.005 323.420 220.405 ; 
        END 
    END t0 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 321.420 216.005 323.420 216.405 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 39.385 68.760 154.135 89.890 ; 
            RECT 39.385 94.615 154.135 115.745 ; 
            RECT 65.385 123.675 236.530 133.635 ; 
            RECT 160.555 93.800 162.515 102.195 ; 
            RECT 297.240 84.955 299.200 89.445 ; 
            RECT 158.555 70.945 159.015 81.380 ; 
            RECT 164.535 68.760 189.985 77.470 ; 
            RECT 30.695 223.205 315.220 360.370 ; 
            RECT 135.840 138.035 145.800 159.310 ; 
            RECT 158.640 70.875 158.930 71.165 ; 
            RECT 161.390 101.975 161.680 102.265 ; 
            RECT 161.390 93.730 161.680 94.020 ; 
            RECT 298.075 89.225 298.365 89.515 ; 
            RECT 95.760 89.390 97.760 95.115 ; 
            RECT 96.760 68.760 177.260 69.760 ; 
            RECT 298.075 84.885 298.365 85.175 ; 
            RECT 236.320 128.510 236.610 128.800 ; 
            RECT 140.675 137.955 140.965 138.245 ; 
        LAYER Metal2 ;
            RECT 41.935 70.865 151.585 87.520 ; 
            RECT 41.935 96.720 151.585 113.375 ; 
            RECT 167.085 70.865 187.435 75.100 ; 
            RECT 141.020 226.160 311.720 360.070 ; 
            RECT 158.585 70.820 158.985 71.220 ; 
            RECT 158.585 70.820 158.985 71.220 ; 
            RECT 158.555 70.820 159.015 71.220 ; 
            RECT 65.315 123.675 65.715 133.635 ; 
            RECT 161.335 101.920 161.735 102.320 ; 
            RECT 161.335 101.920 161.735 102.320 ; 
            RECT 160.555 101.920 162.515 102.320 ; 
            RECT 161.335 93.675 161.735 94.075 ; 
            RECT 161.335 93.675 161.735 94.075 ; 
            RECT 161.035 93.675 162.035 94.075 ; 
            RECT 298.020 89.170 298.420 89.570 ; 
            RECT 298.020 89.170 298.420 89.570 ; 
            RECT 297.240 89.170 299.200 89.570 ; 
            RECT 135.840 158.980 140.820 159.380 ; 
            RECT 158.700 81.030 159.100 81.430 ; 
            RECT 189.485 72.915 189.985 73.315 ; 
            RECT 297.240 73.115 299.200 85.105 ; 
            RECT 298.020 84.830 298.420 85.230 ; 
            RECT 298.020 73.015 298.420 73.415 ; 
            RECT 236.265 128.455 236.665 128.855 ; 
            RECT 236.265 128.455 236.665 128.855 ; 
            RECT 236.265 123.905 236.665 133.405 ; 
            RECT 140.620 137.900 141.020 138.300 ; 
            RECT 140.620 137.900 141.020 138.300 ; 
            RECT 139.820 137.900 141.820 138.300 ; 
        LAYER Metal3 ;
            RECT 61.560 67.765 131.960 87.520 ; 
            RECT 61.560 93.620 131.960 113.375 ; 
            RECT 171.910 67.765 182.610 75.100 ; 
            RECT 47.465 226.155 312.670 360.070 ; 
            RECT 158.485 68.965 159.085 71.095 ; 
            RECT 95.835 68.965 159.085 69.565 ; 
            RECT 158.585 70.820 158.985 71.220 ; 
            RECT 65.315 123.675 65.715 133.635 ; 
            RECT 161.335 101.920 161.735 102.320 ; 
            RECT 161.335 101.920 161.735 102.320 ; 
            RECT 160.555 101.920 162.515 102.320 ; 
            RECT 161.335 93.675 161.735 94.075 ; 
            RECT 161.335 93.675 161.735 94.075 ; 
            RECT 161.035 93.675 162.035 94.075 ; 
            RECT 298.020 89.170 298.420 89.570 ; 
            RECT 298.020 89.170 298.420 89.570 ; 
            RECT 297.240 89.170 299.200 89.570 ; 
            RECT 135.840 158.980 140.820 159.380 ; 
            RECT 178.185 77.000 305.720 77.400 ; 
            RECT 158.700 81.030 159.100 81.430 ; 
            RECT 176.335 69.065 304.720 69.465 ; 
            RECT 95.835 94.870 303.770 95.370 ; 
            RECT 189.485 72.915 311.720 73.315 ; 
            RECT 298.020 73.015 298.420 73.415 ; 
            RECT 236.400 123.905 321.420 133.405 ; 
            RECT 236.265 128.455 236.665 128.855 ; 
            RECT 139.820 127.655 141.820 138.165 ; 
            RECT 139.820 127.655 279.910 129.655 ; 
            RECT 140.620 137.900 141.020 138.300 ; 
            RECT 306.320 223.005 321.420 223.405 ; 
            RECT 307.320 222.005 321.420 222.405 ; 
            RECT 308.320 221.005 321.420 221.405 ; 
            RECT 309.320 220.005 321.420 220.405 ; 
            RECT 311.320 216.005 321.420 216.405 ; 
        LAYER Metal4 ;
            RECT 61.560 72.105 131.960 91.620 ; 
            RECT 61.560 97.960 131.960 117.475 ; 
            RECT 171.910 72.105 182.610 79.200 ; 
            RECT 47.415 223.205 312.720 360.015 ; 
            RECT 61.555 67.765 93.960 69.265 ; 
            RECT 99.550 67.765 130.110 69.265 ; 
            RECT 64.515 113.475 66.515 133.635 ; 
            RECT 160.555 102.045 162.515 116.225 ; 
            RECT 161.335 101.920 161.735 102.320 ; 
            RECT 161.335 93.675 161.735 94.075 ; 
            RECT 161.335 93.675 161.735 94.075 ; 
            RECT 161.035 93.675 162.035 94.075 ; 
            RECT 298.020 89.170 298.420 89.570 ; 
            RECT 298.020 89.170 298.420 89.570 ; 
            RECT 297.240 89.170 299.200 89.570 ; 
            RECT 135.840 158.980 140.820 159.380 ; 
            RECT 305.320 77.000 305.720 224.205 ; 
            RECT 158.785 80.930 178.485 81.530 ; 
            RECT 177.885 77.200 178.485 81.530 ; 
            RECT 304.320 69.065 304.720 224.205 ; 
            RECT 303.270 94.870 303.770 224.205 ; 
            RECT 311.320 72.915 311.720 224.205 ; 
            RECT 189.480 72.915 250.595 73.315 ; 
            RECT 312.320 128.655 312.720 224.205 ; 
            RECT 310.320 218.005 310.720 224.205 ; 
            RECT 306.320 223.005 306.720 224.205 ; 
            RECT 307.320 222.005 307.720 224.205 ; 
            RECT 308.320 221.005 308.720 224.205 ; 
            RECT 309.320 220.005 309.720 224.205 ; 
            RECT 311.320 216.005 311.720 224.205 ; 
        LAYER Metal5 ;
            RECT 38.995 8.000 94.760 63.765 ; 
            RECT 98.760 8.000 154.525 63.765 ; 
            RECT 65.060 72.105 128.460 86.080 ; 
            RECT 8.000 36.770 34.995 63.765 ; 
            RECT 65.060 97.960 128.460 111.935 ; 
            RECT 244.730 93.625 299.420 148.315 ; 
            RECT 244.730 156.315 299.420 211.005 ; 
            RECT 158.525 26.085 196.205 63.765 ; 
            RECT 175.410 72.105 179.110 73.660 ; 
            RECT 32.895 251.185 221.680 313.670 ; 
            RECT 65.185 137.835 131.640 204.290 ; 
            RECT 61.555 67.765 93.960 69.265 ; 
            RECT 99.550 67.765 130.110 69.265 ; 
            RECT 66.875 13.880 126.640 33.880 ; 
            RECT 64.460 89.620 129.060 91.620 ; 
            RECT 97.680 114.975 131.955 117.475 ; 
            RECT 160.555 114.975 162.515 116.225 ; 
            RECT 161.035 44.425 162.035 93.950 ; 
            RECT 161.035 44.425 177.365 45.425 ; 
            RECT 161.335 93.675 161.735 94.075 ; 
            RECT 262.075 120.970 282.075 183.660 ; 
            RECT 297.240 89.295 299.200 120.970 ; 
            RECT 298.020 89.170 298.420 89.570 ; 
            RECT 138.020 158.870 138.640 159.490 ; 
            RECT 135.840 158.870 140.820 159.490 ; 
            RECT 219.725 72.805 220.345 73.425 ; 
            RECT 189.480 72.805 250.595 73.425 ; 
            RECT 16.495 50.265 26.495 79.090 ; 
            RECT 2.000 13.880 66.875 33.880 ; 
            RECT 272.075 110.970 321.420 130.970 ; 
            RECT 310.320 218.005 321.420 218.405 ; 
            RECT 96.410 171.060 100.410 220.205 ; 
            RECT 96.410 216.205 316.870 220.205 ; 
        LAYER TopMetal1 ;
            RECT 39.785 8.790 93.965 62.970 ; 
            RECT 99.550 8.790 153.730 62.970 ; 
            RECT 64.460 71.505 129.060 86.680 ; 
            RECT 8.895 37.665 34.095 62.865 ; 
            RECT 64.460 97.360 129.060 112.535 ; 
            RECT 245.615 94.510 298.535 147.430 ; 
            RECT 245.615 157.200 298.535 210.120 ; 
            RECT 159.095 26.655 195.635 63.195 ; 
            RECT 174.810 71.505 179.710 74.260 ; 
            RECT 33.985 252.275 220.595 313.990 ; 
            RECT 66.280 138.930 130.540 203.190 ; 
            RECT 61.560 35.880 93.965 69.265 ; 
            RECT 99.550 35.880 130.110 69.265 ; 
            RECT 21.495 37.665 66.875 62.865 ; 
            RECT 126.640 26.655 177.365 62.970 ; 
            RECT 64.460 89.620 129.060 104.945 ; 
            RECT 97.685 114.975 272.075 117.475 ; 
            RECT 245.615 120.970 298.535 183.660 ; 
            RECT 160.715 114.780 162.355 116.420 ; 
            RECT 98.410 158.180 140.820 160.180 ; 
            RECT 137.510 158.360 139.150 160.000 ; 
            RECT 177.260 72.115 250.600 74.115 ; 
            RECT 219.215 72.295 220.855 73.935 ; 
            RECT 2.000 71.505 96.760 86.680 ; 
    END 
END lna_core 
END LIBRARY 

