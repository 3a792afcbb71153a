VERSION 5.8 ; 
MACRO lna_bias
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 175.780 BY 135.365 ;
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 2.500 133.365 2.900 135.365 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 3.500 133.365 3.900 135.365 ; 
        END 
    END vss 
    PIN gnd_dec 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 4.500 133.365 4.900 135.365 ; 
        END 
    END gnd_dec 
    PIN t0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 5.500 133.365 5.900 135.365 ; 
        END 
    END t0 
    PIN t1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 6.500 133.365 6.900 135.365 ; 
        END 
    END t1 
    PIN t2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 7.500 133.365 7.900 135.365 ; 
        END 
    END t2 
    PIN t3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 8.500 133.365 8.900 135.365 ; 
        END 
    END t3 
    PIN vb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 9.500 133.365 9.900 135.365 ; 
        END 
    END vb 
    PIN bref 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 10.500 133.365 10.900 135.365 ; 
        END 
    END bref 
    PIN vcas 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 11.500 133.365 11.900 135.365 ; 
        END 
    END vcas 
    OBS 
        LAYER Metal1 ;
            RECT 21.620 11.980 22.080 31.525 ; 
            RECT 23.120 11.980 23.580 22.455 ; 
            RECT 24.620 11.980 25.080 38.130 ; 
            RECT 26.120 11.980 26.580 22.415 ; 
            RECT 27.620 11.980 28.080 22.415 ; 
            RECT 29.120 11.980 29.580 22.415 ; 
            RECT 30.620 11.980 31.080 22.415 ; 
            RECT 32.120 11.980 32.580 22.415 ; 
            RECT 33.620 11.980 34.080 22.415 ; 
            RECT 35.120 11.980 35.580 22.415 ; 
            RECT 36.620 11.980 37.080 22.415 ; 
            RECT 38.120 11.980 38.580 22.415 ; 
            RECT 39.620 11.980 40.080 22.415 ; 
            RECT 41.120 11.980 41.580 22.415 ; 
            RECT 42.620 11.980 43.080 22.415 ; 
            RECT 44.120 11.980 44.580 22.415 ; 
            RECT 45.620 11.980 46.080 22.415 ; 
            RECT 47.120 11.980 47.580 22.415 ; 
            RECT 48.620 11.980 49.080 22.415 ; 
            RECT 50.120 11.980 50.580 22.415 ; 
            RECT 51.620 11.980 52.080 22.415 ; 
            RECT 53.120 11.980 53.580 22.415 ; 
            RECT 54.620 11.980 55.080 22.415 ; 
            RECT 56.120 11.980 56.580 22.415 ; 
            RECT 57.620 11.980 58.080 22.415 ; 
            RECT 59.120 11.980 59.580 22.415 ; 
            RECT 60.620 11.980 61.080 22.415 ; 
            RECT 62.120 11.980 62.580 22.415 ; 
            RECT 63.620 11.980 64.080 22.415 ; 
            RECT 65.120 11.980 65.580 22.415 ; 
            RECT 66.620 11.980 67.080 22.415 ; 
            RECT 68.120 11.980 68.580 22.415 ; 
            RECT 69.620 11.980 70.080 22.415 ; 
            RECT 71.120 11.980 71.580 22.415 ; 
            RECT 72.620 11.980 73.080 22.415 ; 
            RECT 74.120 11.980 74.580 22.415 ; 
            RECT 75.620 11.980 76.080 22.415 ; 
            RECT 77.120 11.980 77.580 22.415 ; 
            RECT 78.620 11.980 79.080 22.415 ; 
            RECT 80.120 11.980 80.580 22.415 ; 
            RECT 81.620 11.980 82.080 22.415 ; 
            RECT 83.120 11.980 83.580 22.415 ; 
            RECT 84.620 11.980 85.080 22.415 ; 
            RECT 86.120 11.980 86.580 22.415 ; 
            RECT 87.620 11.980 88.080 22.415 ; 
            RECT 89.120 11.980 89.580 22.415 ; 
            RECT 90.620 11.980 91.080 22.415 ; 
            RECT 92.120 11.980 92.580 22.415 ; 
            RECT 93.720 24.585 94.560 25.525 ; 
            RECT 96.170 11.980 97.210 16.420 ; 
            RECT 99.190 12.420 100.230 16.860 ; 
            RECT 102.210 11.980 103.250 16.420 ; 
            RECT 105.230 12.420 106.270 16.860 ; 
            RECT 108.250 11.980 109.290 16.420 ; 
            RECT 110.900 24.585 111.740 25.525 ; 
            RECT 113.350 11.980 114.390 16.420 ; 
            RECT 116.370 12.420 117.410 16.860 ; 
            RECT 119.390 11.980 120.430 16.420 ; 
            RECT 122.410 12.420 123.450 16.860 ; 
            RECT 125.430 11.980 126.470 16.420 ; 
            RECT 128.080 24.585 128.920 25.525 ; 
            RECT 130.530 11.980 131.570 16.420 ; 
            RECT 133.550 12.420 134.590 16.860 ; 
            RECT 136.570 11.980 137.610 16.420 ; 
            RECT 139.590 12.420 140.630 16.860 ; 
            RECT 142.610 11.980 143.650 16.420 ; 
            RECT 145.260 24.585 146.100 25.525 ; 
            RECT 147.710 11.980 148.750 14.420 ; 
            RECT 150.730 12.420 151.770 14.860 ; 
            RECT 153.750 11.980 154.790 14.420 ; 
            RECT 156.770 12.420 157.810 14.860 ; 
            RECT 159.420 24.585 160.260 25.525 ; 
            RECT 161.290 24.585 162.130 25.525 ; 
            RECT 163.180 11.880 164.320 13.320 ; 
            RECT 165.600 12.320 166.740 13.760 ; 
            RECT 168.020 11.880 169.160 13.320 ; 
            RECT 170.440 12.320 171.580 13.760 ; 
            RECT 172.630 24.585 173.470 25.525 ; 
            RECT 21.620 49.290 24.120 49.610 ; 
            RECT 25.160 49.290 27.660 49.610 ; 
            RECT 28.700 49.290 31.200 49.610 ; 
            RECT 32.240 49.290 34.740 49.610 ; 
            RECT 35.780 49.290 38.280 49.610 ; 
            RECT 39.320 49.290 41.820 49.610 ; 
            RECT 42.860 49.290 45.360 49.610 ; 
            RECT 46.400 49.290 48.900 49.610 ; 
            RECT 49.940 49.290 52.440 49.610 ; 
            RECT 53.480 49.290 55.980 49.610 ; 
            RECT 57.020 49.290 59.520 49.610 ; 
            RECT 60.560 49.290 63.060 49.610 ; 
            RECT 64.100 49.290 66.600 49.610 ; 
            RECT 67.640 49.290 70.140 49.610 ; 
            RECT 71.180 49.290 73.680 49.610 ; 
            RECT 74.720 49.290 77.220 49.610 ; 
            RECT 78.260 49.290 80.760 49.610 ; 
            RECT 81.780 49.310 91.740 73.445 ; 
            RECT 23.120 11.980 25.080 12.280 ; 
            RECT 26.120 11.980 28.080 12.280 ; 
            RECT 27.620 22.115 29.580 22.415 ; 
            RECT 29.120 11.980 31.080 12.280 ; 
            RECT 30.620 22.115 32.580 22.415 ; 
            RECT 32.120 11.980 34.080 12.280 ; 
            RECT 33.620 22.115 35.580 22.415 ; 
            RECT 35.120 11.980 37.080 12.280 ; 
            RECT 36.620 22.115 38.580 22.415 ; 
            RECT 38.120 11.980 40.080 12.280 ; 
            RECT 39.620 22.115 41.580 22.415 ; 
            RECT 41.120 11.980 43.080 12.280 ; 
            RECT 42.620 22.115 44.580 22.415 ; 
            RECT 44.120 11.980 46.080 12.280 ; 
            RECT 45.620 22.115 47.580 22.415 ; 
            RECT 47.120 11.980 49.080 12.280 ; 
            RECT 48.620 22.115 50.580 22.415 ; 
            RECT 50.120 11.980 52.080 12.280 ; 
            RECT 51.620 22.115 53.580 22.415 ; 
            RECT 53.120 11.980 55.080 12.280 ; 
            RECT 54.620 22.115 56.580 22.415 ; 
            RECT 56.120 11.980 58.080 12.280 ; 
            RECT 57.620 22.115 59.580 22.415 ; 
            RECT 59.120 11.980 61.080 12.280 ; 
            RECT 60.620 22.115 62.580 22.415 ; 
            RECT 62.120 11.980 64.080 12.280 ; 
            RECT 63.620 22.115 65.580 22.415 ; 
            RECT 65.120 11.980 67.080 12.280 ; 
            RECT 66.620 22.115 68.580 22.415 ; 
            RECT 68.120 11.980 70.080 12.280 ; 
            RECT 69.620 22.115 71.580 22.415 ; 
            RECT 71.120 11.980 73.080 12.280 ; 
            RECT 72.620 22.115 74.580 22.415 ; 
            RECT 74.120 11.980 76.080 12.280 ; 
            RECT 75.620 22.115 77.580 22.415 ; 
            RECT 77.120 11.980 79.080 12.280 ; 
            RECT 78.620 22.115 80.580 22.415 ; 
            RECT 80.120 11.980 82.080 12.280 ; 
            RECT 81.620 22.115 83.580 22.415 ; 
            RECT 83.120 11.980 85.080 12.280 ; 
            RECT 84.620 22.115 86.580 22.415 ; 
            RECT 86.120 11.980 88.080 12.280 ; 
            RECT 87.620 22.115 89.580 22.415 ; 
            RECT 89.120 11.980 91.080 12.280 ; 
            RECT 90.620 22.115 92.580 22.415 ; 
            RECT 21.705 11.985 21.995 12.275 ; 
            RECT 21.705 31.230 21.995 31.520 ; 
            RECT 23.205 22.160 23.495 22.450 ; 
            RECT 23.205 11.985 23.495 12.275 ; 
            RECT 24.705 37.835 24.995 38.125 ; 
            RECT 26.205 22.120 26.495 22.410 ; 
            RECT 92.205 11.985 92.495 12.275 ; 
            RECT 93.995 24.910 94.285 25.200 ; 
            RECT 96.985 16.080 97.275 16.370 ; 
            RECT 96.545 11.965 96.835 12.255 ; 
            RECT 96.105 16.080 96.395 16.370 ; 
            RECT 100.005 12.470 100.295 12.760 ; 
            RECT 99.565 16.585 99.855 16.875 ; 
            RECT 99.125 12.470 99.415 12.760 ; 
            RECT 103.025 16.080 103.315 16.370 ; 
            RECT 102.585 11.965 102.875 12.255 ; 
            RECT 102.145 16.080 102.435 16.370 ; 
            RECT 106.045 12.470 106.335 12.760 ; 
            RECT 105.605 16.585 105.895 16.875 ; 
            RECT 105.165 12.470 105.455 12.760 ; 
            RECT 109.065 16.080 109.355 16.370 ; 
            RECT 108.625 11.965 108.915 12.255 ; 
            RECT 108.185 16.080 108.475 16.370 ; 
            RECT 111.175 24.910 111.465 25.200 ; 
            RECT 114.165 16.080 114.455 16.370 ; 
            RECT 113.725 11.965 114.015 12.255 ; 
            RECT 113.285 16.080 113.575 16.370 ; 
            RECT 117.185 12.470 117.475 12.760 ; 
            RECT 116.745 16.585 117.035 16.875 ; 
            RECT 116.305 12.470 116.595 12.760 ; 
            RECT 120.205 16.080 120.495 16.370 ; 
            RECT 119.765 11.965 120.055 12.255 ; 
            RECT 119.325 16.080 119.615 16.370 ; 
            RECT 123.225 12.470 123.515 12.760 ; 
            RECT 122.785 16.585 123.075 16.875 ; 
            RECT 122.345 12.470 122.635 12.760 ; 
            RECT 126.245 16.080 126.535 16.370 ; 
            RECT 125.805 11.965 126.095 12.255 ; 
            RECT 125.365 16.080 125.655 16.370 ; 
            RECT 128.355 24.910 128.645 25.200 ; 
            RECT 131.345 16.080 131.635 16.370 ; 
            RECT 130.905 11.965 131.195 12.255 ; 
            RECT 130.465 16.080 130.755 16.370 ; 
            RECT 134.365 12.470 134.655 12.760 ; 
            RECT 133.925 16.585 134.215 16.875 ; 
            RECT 133.485 12.470 133.775 12.760 ; 
            RECT 137.385 16.080 137.675 16.370 ; 
            RECT 136.945 11.965 137.235 12.255 ; 
            RECT 136.505 16.080 136.795 16.370 ; 
            RECT 140.405 12.470 140.695 12.760 ; 
            RECT 139.965 16.585 140.255 16.875 ; 
            RECT 139.525 12.470 139.815 12.760 ; 
            RECT 143.425 16.080 143.715 16.370 ; 
            RECT 142.985 11.965 143.275 12.255 ; 
            RECT 142.545 16.080 142.835 16.370 ; 
            RECT 145.535 24.910 145.825 25.200 ; 
            RECT 148.525 14.080 148.815 14.370 ; 
            RECT 148.085 11.965 148.375 12.255 ; 
            RECT 147.645 14.080 147.935 14.370 ; 
            RECT 151.545 12.470 151.835 12.760 ; 
            RECT 151.105 14.585 151.395 14.875 ; 
            RECT 150.665 12.470 150.955 12.760 ; 
            RECT 154.565 14.080 154.855 14.370 ; 
            RECT 154.125 11.965 154.415 12.255 ; 
            RECT 153.685 14.080 153.975 14.370 ; 
            RECT 157.585 12.470 157.875 12.760 ; 
            RECT 157.145 14.585 157.435 14.875 ; 
            RECT 156.705 12.470 156.995 12.760 ; 
            RECT 159.695 24.910 159.985 25.200 ; 
            RECT 161.565 24.910 161.855 25.200 ; 
            RECT 164.095 12.675 164.385 12.965 ; 
            RECT 163.605 11.865 163.895 12.155 ; 
            RECT 163.115 12.675 163.405 12.965 ; 
            RECT 166.515 12.675 166.805 12.965 ; 
            RECT 166.025 13.485 166.315 13.775 ; 
            RECT 165.535 12.675 165.825 12.965 ; 
            RECT 168.935 12.675 169.225 12.965 ; 
            RECT 168.445 11.865 168.735 12.155 ; 
            RECT 167.955 12.675 168.245 12.965 ; 
            RECT 171.355 12.675 171.645 12.965 ; 
            RECT 170.865 13.485 171.155 13.775 ; 
            RECT 170.375 12.675 170.665 12.965 ; 
            RECT 172.905 24.910 173.195 25.200 ; 
            RECT 21.705 49.315 21.995 49.605 ; 
            RECT 23.745 49.295 24.035 49.585 ; 
            RECT 25.245 49.315 25.535 49.605 ; 
            RECT 27.285 49.295 27.575 49.585 ; 
            RECT 28.785 49.315 29.075 49.605 ; 
            RECT 30.825 49.295 31.115 49.585 ; 
            RECT 32.325 49.315 32.615 49.605 ; 
            RECT 34.365 49.295 34.655 49.585 ; 
            RECT 35.865 49.315 36.155 49.605 ; 
            RECT 37.905 49.295 38.195 49.585 ; 
            RECT 39.405 49.315 39.695 49.605 ; 
            RECT 41.445 49.295 41.735 49.585 ; 
            RECT 42.945 49.315 43.235 49.605 ; 
            RECT 44.985 49.295 45.275 49.585 ; 
            RECT 46.485 49.315 46.775 49.605 ; 
            RECT 48.525 49.295 48.815 49.585 ; 
            RECT 50.025 49.315 50.315 49.605 ; 
            RECT 52.065 49.295 52.355 49.585 ; 
            RECT 53.565 49.315 53.855 49.605 ; 
            RECT 55.605 49.295 55.895 49.585 ; 
            RECT 57.105 49.315 57.395 49.605 ; 
            RECT 59.145 49.295 59.435 49.585 ; 
            RECT 60.645 49.315 60.935 49.605 ; 
            RECT 62.685 49.295 62.975 49.585 ; 
            RECT 64.185 49.315 64.475 49.605 ; 
            RECT 66.225 49.295 66.515 49.585 ; 
            RECT 67.725 49.315 68.015 49.605 ; 
            RECT 69.765 49.295 70.055 49.585 ; 
            RECT 71.265 49.315 71.555 49.605 ; 
            RECT 73.305 49.295 73.595 49.585 ; 
            RECT 74.805 49.315 75.095 49.605 ; 
            RECT 76.845 49.295 77.135 49.585 ; 
            RECT 78.345 49.315 78.635 49.605 ; 
            RECT 80.385 49.295 80.675 49.585 ; 
            RECT 86.615 49.295 86.905 49.585 ; 
            RECT 86.615 73.170 86.905 73.460 ; 
            RECT 0.000 0.000 175.780 1.000 ; 
            RECT 0.000 134.365 175.780 135.365 ; 
            RECT 0.000 1.000 1.000 134.365 ; 
            RECT 174.780 1.000 175.780 134.365 ; 
        LAYER Metal2 ;
            RECT 21.700 10.755 22.000 12.275 ; 
            RECT 21.700 31.230 22.000 39.955 ; 
            RECT 23.200 22.160 23.500 40.555 ; 
            RECT 23.200 7.755 23.500 12.275 ; 
            RECT 24.700 37.835 25.000 41.155 ; 
            RECT 26.200 22.120 26.500 39.955 ; 
            RECT 92.200 8.355 92.500 12.275 ; 
            RECT 93.990 10.755 94.290 25.200 ; 
            RECT 96.980 16.080 97.280 44.755 ; 
            RECT 96.540 3.555 96.840 12.255 ; 
            RECT 96.100 16.080 96.400 40.555 ; 
            RECT 100.000 6.555 100.300 12.760 ; 
            RECT 99.560 16.585 99.860 42.955 ; 
            RECT 99.120 10.755 99.420 12.760 ; 
            RECT 103.020 16.080 103.320 44.755 ; 
            RECT 102.580 3.555 102.880 12.255 ; 
            RECT 102.140 16.080 102.440 40.555 ; 
            RECT 106.040 7.155 106.340 12.760 ; 
            RECT 105.600 16.585 105.900 43.555 ; 
            RECT 105.160 10.755 105.460 12.760 ; 
            RECT 109.060 16.080 109.360 44.755 ; 
            RECT 108.620 3.555 108.920 12.255 ; 
            RECT 108.180 16.080 108.480 40.555 ; 
            RECT 111.170 10.755 111.470 25.200 ; 
            RECT 114.160 16.080 114.460 45.355 ; 
            RECT 113.720 4.155 114.020 12.255 ; 
            RECT 113.280 16.080 113.580 40.555 ; 
            RECT 117.180 5.955 117.480 12.760 ; 
            RECT 116.740 16.585 117.040 42.355 ; 
            RECT 116.300 10.755 116.600 12.760 ; 
            RECT 120.200 16.080 120.500 41.755 ; 
            RECT 119.760 5.355 120.060 12.255 ; 
            RECT 119.320 16.080 119.620 40.555 ; 
            RECT 123.220 5.955 123.520 12.760 ; 
            RECT 122.780 16.585 123.080 42.355 ; 
            RECT 122.340 10.755 122.640 12.760 ; 
            RECT 126.240 16.080 126.540 45.355 ; 
            RECT 125.800 4.155 126.100 12.255 ; 
            RECT 125.360 16.080 125.660 40.555 ; 
            RECT 128.350 10.755 128.650 25.200 ; 
            RECT 131.340 16.080 131.640 44.755 ; 
            RECT 130.900 3.555 131.200 12.255 ; 
            RECT 130.460 16.080 130.760 40.555 ; 
            RECT 134.360 7.155 134.660 12.760 ; 
            RECT 133.920 16.585 134.220 43.555 ; 
            RECT 133.480 10.755 133.780 12.760 ; 
            RECT 137.380 16.080 137.680 44.755 ; 
            RECT 136.940 3.555 137.240 12.255 ; 
            RECT 136.500 16.080 136.800 40.555 ; 
            RECT 140.400 6.555 140.700 12.760 ; 
            RECT 139.960 16.585 140.260 42.955 ; 
            RECT 139.520 10.755 139.820 12.760 ; 
            RECT 143.420 16.080 143.720 44.755 ; 
            RECT 142.980 3.555 143.280 12.255 ; 
            RECT 142.540 16.080 142.840 40.555 ; 
            RECT 145.530 10.755 145.830 25.200 ; 
            RECT 148.520 14.080 148.820 44.155 ; 
            RECT 148.080 9.555 148.380 12.255 ; 
            RECT 147.640 14.080 147.940 40.555 ; 
            RECT 151.540 4.755 151.840 12.760 ; 
            RECT 151.100 14.585 151.400 47.755 ; 
            RECT 150.660 10.755 150.960 12.760 ; 
            RECT 154.560 14.080 154.860 42.955 ; 
            RECT 154.120 8.955 154.420 12.255 ; 
            RECT 153.680 14.080 153.980 40.555 ; 
            RECT 157.580 3.555 157.880 12.760 ; 
            RECT 157.140 14.585 157.440 47.155 ; 
            RECT 156.700 10.755 157.000 12.760 ; 
            RECT 159.690 24.910 159.990 40.555 ; 
            RECT 161.560 10.155 161.860 25.200 ; 
            RECT 164.090 12.675 164.390 44.155 ; 
            RECT 163.600 9.555 163.900 12.155 ; 
            RECT 163.110 12.675 163.410 41.155 ; 
            RECT 166.510 4.755 166.810 12.965 ; 
            RECT 166.020 13.485 166.320 47.755 ; 
            RECT 165.530 10.155 165.830 12.965 ; 
            RECT 168.930 12.675 169.230 42.955 ; 
            RECT 168.440 8.955 168.740 12.155 ; 
            RECT 167.950 12.675 168.250 41.155 ; 
            RECT 171.350 3.555 171.650 12.965 ; 
            RECT 170.860 13.485 171.160 47.155 ; 
            RECT 170.370 10.155 170.670 12.965 ; 
            RECT 172.900 24.910 173.200 41.155 ; 
            RECT 21.700 40.865 22.000 49.605 ; 
            RECT 23.740 40.865 24.040 49.585 ; 
            RECT 25.240 44.465 25.540 49.605 ; 
            RECT 27.280 39.665 27.580 49.585 ; 
            RECT 28.780 45.065 29.080 49.605 ; 
            RECT 30.820 39.665 31.120 49.585 ; 
            RECT 32.320 44.465 32.620 49.605 ; 
            RECT 34.360 39.665 34.660 49.585 ; 
            RECT 35.860 45.665 36.160 49.605 ; 
            RECT 37.900 39.665 38.200 49.585 ; 
            RECT 39.400 44.465 39.700 49.605 ; 
            RECT 41.440 39.665 41.740 49.585 ; 
            RECT 42.940 45.065 43.240 49.605 ; 
            RECT 44.980 39.665 45.280 49.585 ; 
            RECT 46.480 44.465 46.780 49.605 ; 
            RECT 48.520 39.665 48.820 49.585 ; 
            RECT 50.020 41.465 50.320 49.605 ; 
            RECT 52.060 39.665 52.360 49.585 ; 
            RECT 53.560 44.465 53.860 49.605 ; 
            RECT 55.600 39.665 55.900 49.585 ; 
            RECT 57.100 45.065 57.400 49.605 ; 
            RECT 59.140 39.665 59.440 49.585 ; 
            RECT 60.640 44.465 60.940 49.605 ; 
            RECT 62.680 39.665 62.980 49.585 ; 
            RECT 64.180 45.665 64.480 49.605 ; 
            RECT 66.220 39.665 66.520 49.585 ; 
            RECT 67.720 44.465 68.020 49.605 ; 
            RECT 69.760 39.665 70.060 49.585 ; 
            RECT 71.260 45.065 71.560 49.605 ; 
            RECT 73.300 39.665 73.600 49.585 ; 
            RECT 74.800 44.465 75.100 49.605 ; 
            RECT 76.840 39.665 77.140 49.585 ; 
            RECT 78.340 40.865 78.640 49.605 ; 
            RECT 80.380 40.865 80.680 49.585 ; 
            RECT 86.610 39.665 86.910 49.585 ; 
            RECT 86.610 73.170 86.910 132.410 ; 
            RECT 3.500 0.300 3.900 0.700 ; 
        LAYER Metal3 ;
            RECT 10.550 8.350 92.500 8.650 ; 
            RECT 13.550 7.150 134.660 7.450 ; 
            RECT 14.550 6.550 140.700 6.850 ; 
            RECT 15.550 5.950 123.520 6.250 ; 
            RECT 5.550 9.550 163.900 9.850 ; 
            RECT 7.550 8.950 168.740 9.250 ; 
            RECT 16.550 5.350 120.060 5.650 ; 
            RECT 17.550 4.750 166.810 5.050 ; 
            RECT 18.550 4.150 126.100 4.450 ; 
            RECT 19.550 3.550 171.650 3.850 ; 
            RECT 11.550 7.750 23.500 8.050 ; 
            RECT 2.550 10.750 157.000 11.050 ; 
            RECT 3.550 10.150 170.670 10.450 ; 
            RECT 12.550 46.260 107.950 46.560 ; 
            RECT 4.550 48.060 136.845 48.360 ; 
            RECT 50.020 41.460 120.500 41.760 ; 
            RECT 13.550 45.660 64.480 45.960 ; 
            RECT 14.550 45.060 126.540 45.360 ; 
            RECT 15.550 44.460 143.720 44.760 ; 
            RECT 6.550 47.460 166.320 47.760 ; 
            RECT 8.550 46.860 171.160 47.160 ; 
            RECT 16.550 43.860 164.390 44.160 ; 
            RECT 17.550 43.260 134.220 43.560 ; 
            RECT 18.550 42.660 169.230 42.960 ; 
            RECT 19.550 42.060 123.080 42.360 ; 
            RECT 9.550 39.660 86.910 39.960 ; 
            RECT 2.550 40.260 159.990 40.560 ; 
            RECT 3.550 40.860 173.200 41.160 ; 
            RECT 12.550 132.115 86.910 132.415 ; 
            RECT 3.500 0.300 3.900 0.700 ; 
        LAYER Metal4 ;
            RECT 107.600 46.210 108.000 46.610 ; 
            RECT 136.495 48.010 136.895 48.410 ; 
            RECT 2.500 10.755 2.900 133.365 ; 
            RECT 3.500 0.355 3.900 133.365 ; 
            RECT 4.500 48.065 4.900 133.365 ; 
            RECT 5.500 9.555 5.900 133.365 ; 
            RECT 6.500 47.465 6.900 133.365 ; 
            RECT 7.500 8.955 7.900 133.365 ; 
            RECT 8.500 46.865 8.900 133.365 ; 
            RECT 9.500 39.665 9.900 133.365 ; 
            RECT 10.500 8.355 10.900 133.365 ; 
            RECT 11.500 7.755 11.900 133.365 ; 
            RECT 12.500 46.265 12.900 132.410 ; 
            RECT 13.500 7.155 13.900 45.955 ; 
            RECT 14.500 6.555 14.900 45.355 ; 
            RECT 15.500 5.955 15.900 44.755 ; 
            RECT 16.500 5.355 16.900 44.155 ; 
            RECT 17.500 4.755 17.900 43.555 ; 
            RECT 18.500 4.155 18.900 42.955 ; 
            RECT 19.500 3.555 19.900 42.355 ; 
        LAYER Metal5 ;
            RECT 92.540 49.110 151.415 107.985 ; 
            RECT 107.490 46.100 108.110 46.720 ; 
            RECT 136.195 48.065 137.195 49.755 ; 
        LAYER TopMetal1 ;
            RECT 93.625 50.195 150.325 106.895 ; 
            RECT 106.800 45.780 108.800 51.695 ; 
    END 
END lna_bias 
END LIBRARY 

