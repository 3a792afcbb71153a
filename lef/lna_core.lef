VERSION 5.8 ; 
MACRO lna_core
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 336.220 BY 391.060 ;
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
                RECT 0.000 15.435 2.000 35.435 ; 
        END 
    END rf_in 
    PIN rf_out 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal5 ;
                RECT 334.220 118.925 336.220 138.925 ; 
        END 
    END rf_out 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 334.220 127.015 336.220 136.515 ; 
        END 
    END vdd 
    PIN gnd_dec 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal5 ;
                RECT 334.220 240.495 336.220 240.895 ; 
        END 
    END gnd_dec 
    PIN t3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 334.220 245.495 336.220 245.895 ; 
        END 
    END t3 
    PIN t2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 334.220 244.495 336.220 244.895 ; 
        END 
    END t2 
    PIN t1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 334.220 243.495 336.220 243.895 ; 
        END 
    END t1 
    PIN t0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 334.220 242.495 336.220 242.895 ; 
        END 
    END t0 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 334.220 238.495 336.220 238.895 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 42.495 71.870 157.245 93.000 ; 
            RECT 42.495 97.725 157.245 118.855 ; 
            RECT 68.495 126.785 239.640 136.745 ; 
            RECT 163.665 96.910 165.625 105.305 ; 
            RECT 310.040 88.065 312.000 92.555 ; 
            RECT 161.665 74.055 162.125 84.490 ; 
            RECT 167.645 71.870 193.095 80.580 ; 
            RECT 43.495 245.695 328.020 382.860 ; 
            RECT 194.245 141.145 204.205 157.980 ; 
            RECT 161.750 73.985 162.040 74.275 ; 
            RECT 164.500 105.085 164.790 105.375 ; 
            RECT 164.500 96.840 164.790 97.130 ; 
            RECT 310.875 92.335 311.165 92.625 ; 
            RECT 98.870 92.500 100.870 98.225 ; 
            RECT 99.870 71.870 180.370 72.870 ; 
            RECT 310.875 87.995 311.165 88.285 ; 
            RECT 239.430 131.620 239.720 131.910 ; 
            RECT 199.080 141.065 199.370 141.355 ; 
        LAYER Metal2 ;
            RECT 45.045 73.975 154.695 90.630 ; 
            RECT 45.045 99.830 154.695 116.485 ; 
            RECT 170.195 73.975 190.545 78.210 ; 
            RECT 153.820 248.650 324.520 382.560 ; 
            RECT 161.695 73.930 162.095 74.330 ; 
            RECT 161.695 73.930 162.095 74.330 ; 
            RECT 161.665 73.930 162.125 74.330 ; 
            RECT 68.425 126.785 68.825 136.745 ; 
            RECT 164.445 105.030 164.845 105.430 ; 
            RECT 164.445 105.030 164.845 105.430 ; 
            RECT 163.665 105.030 165.625 105.430 ; 
            RECT 164.445 96.785 164.845 97.185 ; 
            RECT 164.445 96.785 164.845 97.185 ; 
            RECT 164.145 96.785 165.145 97.185 ; 
            RECT 310.820 92.280 311.220 92.680 ; 
            RECT 310.820 92.280 311.220 92.680 ; 
            RECT 310.040 92.280 312.000 92.680 ; 
            RECT 194.245 157.650 199.225 158.050 ; 
            RECT 161.810 84.140 162.210 84.540 ; 
            RECT 192.595 76.025 193.095 76.425 ; 
            RECT 310.040 76.225 312.000 88.215 ; 
            RECT 310.820 87.940 311.220 88.340 ; 
            RECT 310.820 76.125 311.220 76.525 ; 
            RECT 239.375 131.565 239.775 131.965 ; 
            RECT 239.375 131.565 239.775 131.965 ; 
            RECT 239.375 127.015 239.775 136.515 ; 
            RECT 199.025 141.010 199.425 141.410 ; 
            RECT 199.025 141.010 199.425 141.410 ; 
            RECT 198.225 141.010 200.225 141.410 ; 
        LAYER Metal3 ;
            RECT 64.670 70.875 135.070 90.630 ; 
            RECT 64.670 96.730 135.070 116.485 ; 
            RECT 175.020 70.875 185.720 78.210 ; 
            RECT 60.265 248.645 325.470 382.560 ; 
            RECT 161.595 72.075 162.195 74.205 ; 
            RECT 98.945 72.075 162.195 72.675 ; 
            RECT 161.695 73.930 162.095 74.330 ; 
            RECT 68.425 126.785 68.825 136.745 ; 
            RECT 164.445 105.030 164.845 105.430 ; 
            RECT 164.445 105.030 164.845 105.430 ; 
            RECT 163.665 105.030 165.625 105.430 ; 
            RECT 164.445 96.785 164.845 97.185 ; 
            RECT 164.445 96.785 164.845 97.185 ; 
            RECT 164.145 96.785 165.145 97.185 ; 
            RECT 310.820 92.280 311.220 92.680 ; 
            RECT 310.820 92.280 311.220 92.680 ; 
            RECT 310.040 92.280 312.000 92.680 ; 
            RECT 194.245 157.650 199.225 158.050 ; 
            RECT 181.295 80.110 318.520 80.510 ; 
            RECT 161.810 84.140 162.210 84.540 ; 
            RECT 179.445 72.175 317.520 72.575 ; 
            RECT 98.945 97.980 316.570 98.480 ; 
            RECT 192.595 76.025 324.520 76.425 ; 
            RECT 310.820 76.125 311.220 76.525 ; 
            RECT 239.510 127.015 334.220 136.515 ; 
            RECT 239.375 131.565 239.775 131.965 ; 
            RECT 198.225 130.765 200.225 141.275 ; 
            RECT 198.225 130.765 287.865 132.765 ; 
            RECT 199.025 141.010 199.425 141.410 ; 
            RECT 319.120 245.495 334.220 245.895 ; 
            RECT 320.120 244.495 334.220 244.895 ; 
            RECT 321.120 243.495 334.220 243.895 ; 
            RECT 322.120 242.495 334.220 242.895 ; 
            RECT 324.120 238.495 334.220 238.895 ; 
        LAYER Metal4 ;
            RECT 64.670 75.215 135.070 94.730 ; 
            RECT 64.670 101.070 135.070 120.585 ; 
            RECT 175.020 75.215 185.720 82.310 ; 
            RECT 60.215 245.695 325.520 382.505 ; 
            RECT 64.670 70.875 96.780 72.375 ; 
            RECT 102.950 70.875 133.215 72.375 ; 
            RECT 67.625 116.585 69.625 136.745 ; 
            RECT 163.665 105.155 165.625 119.335 ; 
            RECT 164.445 105.030 164.845 105.430 ; 
            RECT 164.445 96.785 164.845 97.185 ; 
            RECT 164.445 96.785 164.845 97.185 ; 
            RECT 164.145 96.785 165.145 97.185 ; 
            RECT 310.820 92.280 311.220 92.680 ; 
            RECT 310.820 92.280 311.220 92.680 ; 
            RECT 310.040 92.280 312.000 92.680 ; 
            RECT 194.245 157.650 199.225 158.050 ; 
            RECT 318.120 80.110 318.520 246.695 ; 
            RECT 161.895 84.040 181.595 84.640 ; 
            RECT 180.995 80.310 181.595 84.640 ; 
            RECT 317.120 72.175 317.520 246.695 ; 
            RECT 316.070 97.980 316.570 246.695 ; 
            RECT 324.120 76.025 324.520 246.695 ; 
            RECT 192.595 76.025 258.555 76.425 ; 
            RECT 325.120 131.765 325.520 246.695 ; 
            RECT 323.120 240.495 323.520 246.695 ; 
            RECT 319.120 245.495 319.520 246.695 ; 
            RECT 320.120 244.495 320.520 246.695 ; 
            RECT 321.120 243.495 321.520 246.695 ; 
            RECT 322.120 242.495 322.520 246.695 ; 
            RECT 324.120 238.495 324.520 246.695 ; 
        LAYER Metal5 ;
            RECT 38.995 8.000 97.870 66.875 ; 
            RECT 101.870 8.000 160.745 66.875 ; 
            RECT 68.170 75.215 131.570 89.190 ; 
            RECT 8.000 39.880 34.995 66.875 ; 
            RECT 68.170 101.070 131.570 115.045 ; 
            RECT 247.840 96.735 312.220 161.115 ; 
            RECT 247.840 169.115 312.220 233.495 ; 
            RECT 164.745 29.195 202.425 66.875 ; 
            RECT 178.520 75.215 182.220 76.770 ; 
            RECT 45.695 273.675 234.480 336.160 ; 
            RECT 68.295 140.945 127.170 199.820 ; 
            RECT 131.170 140.945 190.045 199.820 ; 
            RECT 64.670 70.875 96.780 72.375 ; 
            RECT 102.950 70.875 133.215 72.375 ; 
            RECT 68.430 15.435 131.305 35.435 ; 
            RECT 67.570 92.730 132.170 94.730 ; 
            RECT 100.790 118.085 135.065 120.585 ; 
            RECT 163.665 118.085 165.625 119.335 ; 
            RECT 164.145 47.535 165.145 97.060 ; 
            RECT 164.145 47.535 183.585 48.535 ; 
            RECT 164.445 96.785 164.845 97.185 ; 
            RECT 270.030 128.925 290.030 201.305 ; 
            RECT 310.040 92.405 312.000 128.925 ; 
            RECT 310.820 92.280 311.220 92.680 ; 
            RECT 196.425 157.540 197.045 158.160 ; 
            RECT 194.245 157.540 199.225 158.160 ; 
            RECT 97.730 160.380 160.605 180.380 ; 
            RECT 225.265 75.915 225.885 76.535 ; 
            RECT 192.595 75.915 258.555 76.535 ; 
            RECT 16.495 53.375 26.495 82.200 ; 
            RECT 2.000 15.435 68.430 35.435 ; 
            RECT 280.030 118.925 334.220 138.925 ; 
            RECT 323.120 240.495 334.220 240.895 ; 
            RECT 158.605 170.380 162.605 242.695 ; 
            RECT 158.605 238.695 329.670 242.695 ; 
        LAYER TopMetal1 ;
            RECT 40.080 9.085 96.780 65.785 ; 
            RECT 102.955 9.085 159.655 65.785 ; 
            RECT 67.570 74.615 132.170 89.790 ; 
            RECT 8.895 40.775 34.095 65.975 ; 
            RECT 67.570 100.470 132.170 115.645 ; 
            RECT 248.530 97.425 311.530 160.425 ; 
            RECT 248.530 169.805 311.530 232.805 ; 
            RECT 165.315 29.765 201.855 66.305 ; 
            RECT 177.920 74.615 182.820 77.370 ; 
            RECT 46.785 274.765 233.395 336.480 ; 
            RECT 69.380 142.030 126.080 198.730 ; 
            RECT 132.255 142.030 188.955 198.730 ; 
            RECT 64.670 37.435 96.780 72.375 ; 
            RECT 102.955 37.435 133.220 72.375 ; 
            RECT 21.495 40.775 68.430 65.785 ; 
            RECT 131.305 29.765 183.585 65.785 ; 
            RECT 67.570 92.730 132.170 108.055 ; 
            RECT 100.795 118.085 280.030 120.585 ; 
            RECT 248.530 128.925 311.530 201.305 ; 
            RECT 163.825 117.890 165.465 119.530 ; 
            RECT 160.605 156.850 199.225 158.850 ; 
            RECT 195.915 157.030 197.555 158.670 ; 
            RECT 97.730 142.030 160.605 198.730 ; 
            RECT 180.370 75.225 258.555 77.225 ; 
            RECT 224.755 75.405 226.395 77.045 ; 
            RECT 2.000 74.615 99.870 89.790 ; 
    END 
END lna_core 
END LIBRARY 

