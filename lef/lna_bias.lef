VERSION 5.8 ; 
MACRO lna_bias
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 284.525 BY 137.165 ;
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 2.500 135.165 2.900 137.165 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 3.500 135.165 3.900 137.165 ; 
        END 
    END vss 
    PIN gnd_dec 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 4.500 135.165 4.900 137.165 ; 
        END 
    END gnd_dec 
    PIN t0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 5.500 135.165 5.900 137.165 ; 
        END 
    END t0 
    PIN t1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 6.500 135.165 6.900 137.165 ; 
        END 
    END t1 
    PIN t2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 7.500 135.165 7.900 137.165 ; 
        END 
    END t2 
    PIN t3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 8.500 135.165 8.900 137.165 ; 
        END 
    END t3 
    PIN vb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 9.500 135.165 9.900 137.165 ; 
        END 
    END vb 
    PIN bref 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 10.500 135.165 10.900 137.165 ; 
        END 
    END bref 
    PIN vcas 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 11.500 135.165 11.900 137.165 ; 
        END 
    END vcas 
    OBS 
        LAYER Metal1 ;
            RECT 22.620 11.980 23.080 31.525 ; 
            RECT 24.120 11.980 24.580 22.455 ; 
            RECT 25.620 11.980 26.080 38.130 ; 
            RECT 27.120 11.980 27.580 22.415 ; 
            RECT 28.620 11.980 29.080 22.415 ; 
            RECT 30.120 11.980 30.580 22.415 ; 
            RECT 31.620 11.980 32.080 22.415 ; 
            RECT 33.120 11.980 33.580 22.415 ; 
            RECT 34.620 11.980 35.080 22.415 ; 
            RECT 36.120 11.980 36.580 22.415 ; 
            RECT 37.620 11.980 38.080 22.415 ; 
            RECT 39.120 11.980 39.580 22.415 ; 
            RECT 40.620 11.980 41.080 22.415 ; 
            RECT 42.120 11.980 42.580 22.415 ; 
            RECT 43.620 11.980 44.080 22.415 ; 
            RECT 45.120 11.980 45.580 22.415 ; 
            RECT 46.620 11.980 47.080 22.415 ; 
            RECT 48.120 11.980 48.580 22.415 ; 
            RECT 49.620 11.980 50.080 22.415 ; 
            RECT 51.120 11.980 51.580 22.415 ; 
            RECT 52.620 11.980 53.080 22.415 ; 
            RECT 54.120 11.980 54.580 22.415 ; 
            RECT 55.620 11.980 56.080 22.415 ; 
            RECT 57.120 11.980 57.580 22.415 ; 
            RECT 58.620 11.980 59.080 22.415 ; 
            RECT 60.120 11.980 60.580 22.415 ; 
            RECT 61.620 11.980 62.080 22.415 ; 
            RECT 63.120 11.980 63.580 22.415 ; 
            RECT 64.620 11.980 65.080 22.415 ; 
            RECT 66.120 11.980 66.580 22.415 ; 
            RECT 67.620 11.980 68.080 22.415 ; 
            RECT 69.120 11.980 69.580 22.415 ; 
            RECT 70.620 11.980 71.080 22.415 ; 
            RECT 72.120 11.980 72.580 22.415 ; 
            RECT 73.620 11.980 74.080 22.415 ; 
            RECT 75.120 11.980 75.580 22.415 ; 
            RECT 76.620 11.980 77.080 22.415 ; 
            RECT 78.120 11.980 78.580 22.415 ; 
            RECT 79.620 11.980 80.080 22.415 ; 
            RECT 81.120 11.980 81.580 22.415 ; 
            RECT 82.620 11.980 83.080 22.415 ; 
            RECT 84.120 11.980 84.580 22.415 ; 
            RECT 85.620 11.980 86.080 22.415 ; 
            RECT 87.120 11.980 87.580 22.415 ; 
            RECT 88.620 11.980 89.080 22.415 ; 
            RECT 90.120 11.980 90.580 22.415 ; 
            RECT 91.620 11.980 92.080 22.415 ; 
            RECT 93.120 11.980 93.580 22.415 ; 
            RECT 94.720 24.585 95.560 25.525 ; 
            RECT 97.170 11.980 98.210 16.420 ; 
            RECT 100.190 12.420 101.230 16.860 ; 
            RECT 103.210 11.980 104.250 16.420 ; 
            RECT 106.230 12.420 107.270 16.860 ; 
            RECT 109.250 11.980 110.290 16.420 ; 
            RECT 111.900 24.585 112.740 25.525 ; 
            RECT 114.350 11.980 115.390 16.420 ; 
            RECT 117.370 12.420 118.410 16.860 ; 
            RECT 120.390 11.980 121.430 16.420 ; 
            RECT 123.410 12.420 124.450 16.860 ; 
            RECT 126.430 11.980 127.470 16.420 ; 
            RECT 129.080 24.585 129.920 25.525 ; 
            RECT 131.530 11.980 132.570 16.420 ; 
            RECT 134.550 12.420 135.590 16.860 ; 
            RECT 137.570 11.980 138.610 16.420 ; 
            RECT 140.590 12.420 141.630 16.860 ; 
            RECT 143.610 11.980 144.650 16.420 ; 
            RECT 146.260 24.585 147.100 25.525 ; 
            RECT 148.710 11.980 149.750 14.420 ; 
            RECT 151.730 12.420 152.770 14.860 ; 
            RECT 154.750 11.980 155.790 14.420 ; 
            RECT 157.770 12.420 158.810 14.860 ; 
            RECT 160.420 24.585 161.260 25.525 ; 
            RECT 162.290 24.585 163.130 25.525 ; 
            RECT 164.180 11.880 165.320 13.320 ; 
            RECT 166.600 12.320 167.740 13.760 ; 
            RECT 169.020 11.880 170.160 13.320 ; 
            RECT 171.440 12.320 172.580 13.760 ; 
            RECT 173.630 24.585 174.470 25.525 ; 
            RECT 22.620 50.490 25.120 50.810 ; 
            RECT 26.160 50.490 28.660 50.810 ; 
            RECT 29.700 50.490 32.200 50.810 ; 
            RECT 33.240 50.490 35.740 50.810 ; 
            RECT 36.780 50.490 39.280 50.810 ; 
            RECT 40.320 50.490 42.820 50.810 ; 
            RECT 43.860 50.490 46.360 50.810 ; 
            RECT 47.400 50.490 49.900 50.810 ; 
            RECT 50.940 50.490 53.440 50.810 ; 
            RECT 54.480 50.490 56.980 50.810 ; 
            RECT 58.020 50.490 60.520 50.810 ; 
            RECT 61.560 50.490 64.060 50.810 ; 
            RECT 65.100 50.490 67.600 50.810 ; 
            RECT 68.640 50.490 71.140 50.810 ; 
            RECT 72.180 50.490 74.680 50.810 ; 
            RECT 75.720 50.490 78.220 50.810 ; 
            RECT 79.260 50.490 81.760 50.810 ; 
            RECT 82.780 50.510 92.740 74.645 ; 
            RECT 153.215 50.510 163.175 67.345 ; 
            RECT 24.120 11.980 26.080 12.280 ; 
            RECT 27.120 11.980 29.080 12.280 ; 
            RECT 28.620 22.115 30.580 22.415 ; 
            RECT 30.120 11.980 32.080 12.280 ; 
            RECT 31.620 22.115 33.580 22.415 ; 
            RECT 33.120 11.980 35.080 12.280 ; 
            RECT 34.620 22.115 36.580 22.415 ; 
            RECT 36.120 11.980 38.080 12.280 ; 
            RECT 37.620 22.115 39.580 22.415 ; 
            RECT 39.120 11.980 41.080 12.280 ; 
            RECT 40.620 22.115 42.580 22.415 ; 
            RECT 42.120 11.980 44.080 12.280 ; 
            RECT 43.620 22.115 45.580 22.415 ; 
            RECT 45.120 11.980 47.080 12.280 ; 
            RECT 46.620 22.115 48.580 22.415 ; 
            RECT 48.120 11.980 50.080 12.280 ; 
            RECT 49.620 22.115 51.580 22.415 ; 
            RECT 51.120 11.980 53.080 12.280 ; 
            RECT 52.620 22.115 54.580 22.415 ; 
            RECT 54.120 11.980 56.080 12.280 ; 
            RECT 55.620 22.115 57.580 22.415 ; 
            RECT 57.120 11.980 59.080 12.280 ; 
            RECT 58.620 22.115 60.580 22.415 ; 
            RECT 60.120 11.980 62.080 12.280 ; 
            RECT 61.620 22.115 63.580 22.415 ; 
            RECT 63.120 11.980 65.080 12.280 ; 
            RECT 64.620 22.115 66.580 22.415 ; 
            RECT 66.120 11.980 68.080 12.280 ; 
            RECT 67.620 22.115 69.580 22.415 ; 
            RECT 69.120 11.980 71.080 12.280 ; 
            RECT 70.620 22.115 72.580 22.415 ; 
            RECT 72.120 11.980 74.080 12.280 ; 
            RECT 73.620 22.115 75.580 22.415 ; 
            RECT 75.120 11.980 77.080 12.280 ; 
            RECT 76.620 22.115 78.580 22.415 ; 
            RECT 78.120 11.980 80.080 12.280 ; 
            RECT 79.620 22.115 81.580 22.415 ; 
            RECT 81.120 11.980 83.080 12.280 ; 
            RECT 82.620 22.115 84.580 22.415 ; 
            RECT 84.120 11.980 86.080 12.280 ; 
            RECT 85.620 22.115 87.580 22.415 ; 
            RECT 87.120 11.980 89.080 12.280 ; 
            RECT 88.620 22.115 90.580 22.415 ; 
            RECT 90.120 11.980 92.080 12.280 ; 
            RECT 91.620 22.115 93.580 22.415 ; 
            RECT 22.705 11.985 22.995 12.275 ; 
            RECT 22.705 31.230 22.995 31.520 ; 
            RECT 24.205 22.160 24.495 22.450 ; 
            RECT 24.205 11.985 24.495 12.275 ; 
            RECT 25.705 37.835 25.995 38.125 ; 
            RECT 27.205 22.120 27.495 22.410 ; 
            RECT 93.205 11.985 93.495 12.275 ; 
            RECT 94.995 24.910 95.285 25.200 ; 
            RECT 97.985 16.080 98.275 16.370 ; 
            RECT 97.545 11.965 97.835 12.255 ; 
            RECT 97.105 16.080 97.395 16.370 ; 
            RECT 101.005 12.470 101.295 12.760 ; 
            RECT 100.565 16.585 100.855 16.875 ; 
            RECT 100.125 12.470 100.415 12.760 ; 
            RECT 104.025 16.080 104.315 16.370 ; 
            RECT 103.585 11.965 103.875 12.255 ; 
            RECT 103.145 16.080 103.435 16.370 ; 
            RECT 107.045 12.470 107.335 12.760 ; 
            RECT 106.605 16.585 106.895 16.875 ; 
            RECT 106.165 12.470 106.455 12.760 ; 
            RECT 110.065 16.080 110.355 16.370 ; 
            RECT 109.625 11.965 109.915 12.255 ; 
            RECT 109.185 16.080 109.475 16.370 ; 
            RECT 112.175 24.910 112.465 25.200 ; 
            RECT 115.165 16.080 115.455 16.370 ; 
            RECT 114.725 11.965 115.015 12.255 ; 
            RECT 114.285 16.080 114.575 16.370 ; 
            RECT 118.185 12.470 118.475 12.760 ; 
            RECT 117.745 16.585 118.035 16.875 ; 
            RECT 117.305 12.470 117.595 12.760 ; 
            RECT 121.205 16.080 121.495 16.370 ; 
            RECT 120.765 11.965 121.055 12.255 ; 
            RECT 120.325 16.080 120.615 16.370 ; 
            RECT 124.225 12.470 124.515 12.760 ; 
            RECT 123.785 16.585 124.075 16.875 ; 
            RECT 123.345 12.470 123.635 12.760 ; 
            RECT 127.245 16.080 127.535 16.370 ; 
            RECT 126.805 11.965 127.095 12.255 ; 
            RECT 126.365 16.080 126.655 16.370 ; 
            RECT 129.355 24.910 129.645 25.200 ; 
            RECT 132.345 16.080 132.635 16.370 ; 
            RECT 131.905 11.965 132.195 12.255 ; 
            RECT 131.465 16.080 131.755 16.370 ; 
            RECT 135.365 12.470 135.655 12.760 ; 
            RECT 134.925 16.585 135.215 16.875 ; 
            RECT 134.485 12.470 134.775 12.760 ; 
            RECT 138.385 16.080 138.675 16.370 ; 
            RECT 137.945 11.965 138.235 12.255 ; 
            RECT 137.505 16.080 137.795 16.370 ; 
            RECT 141.405 12.470 141.695 12.760 ; 
            RECT 140.965 16.585 141.255 16.875 ; 
            RECT 140.525 12.470 140.815 12.760 ; 
            RECT 144.425 16.080 144.715 16.370 ; 
            RECT 143.985 11.965 144.275 12.255 ; 
            RECT 143.545 16.080 143.835 16.370 ; 
            RECT 146.535 24.910 146.825 25.200 ; 
            RECT 149.525 14.080 149.815 14.370 ; 
            RECT 149.085 11.965 149.375 12.255 ; 
            RECT 148.645 14.080 148.935 14.370 ; 
            RECT 152.545 12.470 152.835 12.760 ; 
            RECT 152.105 14.585 152.395 14.875 ; 
            RECT 151.665 12.470 151.955 12.760 ; 
            RECT 155.565 14.080 155.855 14.370 ; 
            RECT 155.125 11.965 155.415 12.255 ; 
            RECT 154.685 14.080 154.975 14.370 ; 
            RECT 158.585 12.470 158.875 12.760 ; 
            RECT 158.145 14.585 158.435 14.875 ; 
            RECT 157.705 12.470 157.995 12.760 ; 
            RECT 160.695 24.910 160.985 25.200 ; 
            RECT 162.565 24.910 162.855 25.200 ; 
            RECT 165.095 12.675 165.385 12.965 ; 
            RECT 164.605 11.865 164.895 12.155 ; 
            RECT 164.115 12.675 164.405 12.965 ; 
            RECT 167.515 12.675 167.805 12.965 ; 
            RECT 167.025 13.485 167.315 13.775 ; 
            RECT 166.535 12.675 166.825 12.965 ; 
            RECT 169.935 12.675 170.225 12.965 ; 
            RECT 169.445 11.865 169.735 12.155 ; 
            RECT 168.955 12.675 169.245 12.965 ; 
            RECT 172.355 12.675 172.645 12.965 ; 
            RECT 171.865 13.485 172.155 13.775 ; 
            RECT 171.375 12.675 171.665 12.965 ; 
            RECT 173.905 24.910 174.195 25.200 ; 
            RECT 22.705 50.515 22.995 50.805 ; 
            RECT 24.745 50.495 25.035 50.785 ; 
            RECT 26.245 50.515 26.535 50.805 ; 
            RECT 28.285 50.495 28.575 50.785 ; 
            RECT 29.785 50.515 30.075 50.805 ; 
            RECT 31.825 50.495 32.115 50.785 ; 
            RECT 33.325 50.515 33.615 50.805 ; 
            RECT 35.365 50.495 35.655 50.785 ; 
            RECT 36.865 50.515 37.155 50.805 ; 
            RECT 38.905 50.495 39.195 50.785 ; 
            RECT 40.405 50.515 40.695 50.805 ; 
            RECT 42.445 50.495 42.735 50.785 ; 
            RECT 43.945 50.515 44.235 50.805 ; 
            RECT 45.985 50.495 46.275 50.785 ; 
            RECT 47.485 50.515 47.775 50.805 ; 
            RECT 49.525 50.495 49.815 50.785 ; 
            RECT 51.025 50.515 51.315 50.805 ; 
            RECT 53.065 50.495 53.355 50.785 ; 
            RECT 54.565 50.515 54.855 50.805 ; 
            RECT 56.605 50.495 56.895 50.785 ; 
            RECT 58.105 50.515 58.395 50.805 ; 
            RECT 60.145 50.495 60.435 50.785 ; 
            RECT 61.645 50.515 61.935 50.805 ; 
            RECT 63.685 50.495 63.975 50.785 ; 
            RECT 65.185 50.515 65.475 50.805 ; 
            RECT 67.225 50.495 67.515 50.785 ; 
            RECT 68.725 50.515 69.015 50.805 ; 
            RECT 70.765 50.495 71.055 50.785 ; 
            RECT 72.265 50.515 72.555 50.805 ; 
            RECT 74.305 50.495 74.595 50.785 ; 
            RECT 75.805 50.515 76.095 50.805 ; 
            RECT 77.845 50.495 78.135 50.785 ; 
            RECT 79.345 50.515 79.635 50.805 ; 
            RECT 81.385 50.495 81.675 50.785 ; 
            RECT 87.615 50.495 87.905 50.785 ; 
            RECT 87.615 74.370 87.905 74.660 ; 
            RECT 158.050 50.495 158.340 50.785 ; 
            RECT 158.050 67.070 158.340 67.360 ; 
            RECT 0.000 0.000 284.525 1.000 ; 
            RECT 0.000 136.165 284.525 137.165 ; 
            RECT 0.000 1.000 1.000 136.165 ; 
            RECT 283.525 1.000 284.525 136.165 ; 
        LAYER Metal2 ;
            RECT 22.700 10.755 23.000 12.275 ; 
            RECT 22.700 31.230 23.000 39.955 ; 
            RECT 24.200 22.160 24.500 40.555 ; 
            RECT 24.200 7.755 24.500 12.275 ; 
            RECT 25.700 37.835 26.000 41.755 ; 
            RECT 27.200 22.120 27.500 39.955 ; 
            RECT 93.200 8.355 93.500 12.275 ; 
            RECT 94.990 10.755 95.290 25.200 ; 
            RECT 97.980 16.080 98.280 45.355 ; 
            RECT 97.540 3.555 97.840 12.255 ; 
            RECT 97.100 16.080 97.400 40.555 ; 
            RECT 101.000 6.555 101.300 12.760 ; 
            RECT 100.560 16.585 100.860 43.555 ; 
            RECT 100.120 10.755 100.420 12.760 ; 
            RECT 104.020 16.080 104.320 45.355 ; 
            RECT 103.580 3.555 103.880 12.255 ; 
            RECT 103.140 16.080 103.440 40.555 ; 
            RECT 107.040 7.155 107.340 12.760 ; 
            RECT 106.600 16.585 106.900 44.155 ; 
            RECT 106.160 10.755 106.460 12.760 ; 
            RECT 110.060 16.080 110.360 45.355 ; 
            RECT 109.620 3.555 109.920 12.255 ; 
            RECT 109.180 16.080 109.480 40.555 ; 
            RECT 112.170 10.755 112.470 25.200 ; 
            RECT 115.160 16.080 115.460 45.955 ; 
            RECT 114.720 4.155 115.020 12.255 ; 
            RECT 114.280 16.080 114.580 40.555 ; 
            RECT 118.180 5.955 118.480 12.760 ; 
            RECT 117.740 16.585 118.040 42.955 ; 
            RECT 117.300 10.755 117.600 12.760 ; 
            RECT 121.200 16.080 121.500 42.355 ; 
            RECT 120.760 5.355 121.060 12.255 ; 
            RECT 120.320 16.080 120.620 40.555 ; 
            RECT 124.220 5.955 124.520 12.760 ; 
            RECT 123.780 16.585 124.080 42.955 ; 
            RECT 123.340 10.755 123.640 12.760 ; 
            RECT 127.240 16.080 127.540 45.955 ; 
            RECT 126.800 4.155 127.100 12.255 ; 
            RECT 126.360 16.080 126.660 40.555 ; 
            RECT 129.350 10.755 129.650 25.200 ; 
            RECT 132.340 16.080 132.640 45.355 ; 
            RECT 131.900 3.555 132.200 12.255 ; 
            RECT 131.460 16.080 131.760 40.555 ; 
            RECT 135.360 7.155 135.660 12.760 ; 
            RECT 134.920 16.585 135.220 44.155 ; 
            RECT 134.480 10.755 134.780 12.760 ; 
            RECT 138.380 16.080 138.680 45.355 ; 
            RECT 137.940 3.555 138.240 12.255 ; 
            RECT 137.500 16.080 137.800 40.555 ; 
            RECT 141.400 6.555 141.700 12.760 ; 
            RECT 140.960 16.585 141.260 43.555 ; 
            RECT 140.520 10.755 140.820 12.760 ; 
            RECT 144.420 16.080 144.720 45.355 ; 
            RECT 143.980 3.555 144.280 12.255 ; 
            RECT 143.540 16.080 143.840 40.555 ; 
            RECT 146.530 10.755 146.830 25.200 ; 
            RECT 149.520 14.080 149.820 44.755 ; 
            RECT 149.080 9.555 149.380 12.255 ; 
            RECT 148.640 14.080 148.940 40.555 ; 
            RECT 152.540 4.755 152.840 12.760 ; 
            RECT 152.100 14.585 152.400 48.955 ; 
            RECT 151.660 10.755 151.960 12.760 ; 
            RECT 155.560 14.080 155.860 43.555 ; 
            RECT 155.120 8.955 155.420 12.255 ; 
            RECT 154.680 14.080 154.980 40.555 ; 
            RECT 158.580 3.555 158.880 12.760 ; 
            RECT 158.140 14.585 158.440 41.155 ; 
            RECT 157.700 10.755 158.000 12.760 ; 
            RECT 160.690 24.910 160.990 40.555 ; 
            RECT 162.560 10.155 162.860 25.200 ; 
            RECT 165.090 12.675 165.390 44.755 ; 
            RECT 164.600 9.555 164.900 12.155 ; 
            RECT 164.110 12.675 164.410 41.755 ; 
            RECT 167.510 4.755 167.810 12.965 ; 
            RECT 167.020 13.485 167.320 48.955 ; 
            RECT 166.530 10.155 166.830 12.965 ; 
            RECT 169.930 12.675 170.230 43.555 ; 
            RECT 169.440 8.955 169.740 12.155 ; 
            RECT 168.950 12.675 169.250 41.755 ; 
            RECT 172.350 3.555 172.650 12.965 ; 
            RECT 171.860 13.485 172.160 41.155 ; 
            RECT 171.370 10.155 171.670 12.965 ; 
            RECT 173.900 24.910 174.200 41.755 ; 
            RECT 22.700 41.465 23.000 50.805 ; 
            RECT 24.740 41.465 25.040 50.785 ; 
            RECT 26.240 45.065 26.540 50.805 ; 
            RECT 28.280 39.665 28.580 50.785 ; 
            RECT 29.780 45.665 30.080 50.805 ; 
            RECT 31.820 39.665 32.120 50.785 ; 
            RECT 33.320 45.065 33.620 50.805 ; 
            RECT 35.360 39.665 35.660 50.785 ; 
            RECT 36.860 46.265 37.160 50.805 ; 
            RECT 38.900 39.665 39.200 50.785 ; 
            RECT 40.400 45.065 40.700 50.805 ; 
            RECT 42.440 39.665 42.740 50.785 ; 
            RECT 43.940 45.665 44.240 50.805 ; 
            RECT 45.980 39.665 46.280 50.785 ; 
            RECT 47.480 45.065 47.780 50.805 ; 
            RECT 49.520 39.665 49.820 50.785 ; 
            RECT 51.020 42.065 51.320 50.805 ; 
            RECT 53.060 39.665 53.360 50.785 ; 
            RECT 54.560 45.065 54.860 50.805 ; 
            RECT 56.600 39.665 56.900 50.785 ; 
            RECT 58.100 45.665 58.400 50.805 ; 
            RECT 60.140 39.665 60.440 50.785 ; 
            RECT 61.640 45.065 61.940 50.805 ; 
            RECT 63.680 39.665 63.980 50.785 ; 
            RECT 65.180 46.265 65.480 50.805 ; 
            RECT 67.220 39.665 67.520 50.785 ; 
            RECT 68.720 45.065 69.020 50.805 ; 
            RECT 70.760 39.665 71.060 50.785 ; 
            RECT 72.260 45.665 72.560 50.805 ; 
            RECT 74.300 39.665 74.600 50.785 ; 
            RECT 75.800 45.065 76.100 50.805 ; 
            RECT 77.840 39.665 78.140 50.785 ; 
            RECT 79.340 41.465 79.640 50.805 ; 
            RECT 81.380 41.465 81.680 50.785 ; 
            RECT 87.610 39.665 87.910 50.785 ; 
            RECT 87.610 74.370 87.910 134.210 ; 
            RECT 158.045 48.065 158.345 50.785 ; 
            RECT 158.045 67.070 158.345 133.610 ; 
            RECT 3.500 0.300 3.900 0.700 ; 
        LAYER Metal3 ;
            RECT 10.550 8.350 93.500 8.650 ; 
            RECT 14.550 7.150 135.660 7.450 ; 
            RECT 15.550 6.550 141.700 6.850 ; 
            RECT 16.550 5.950 124.520 6.250 ; 
            RECT 5.550 9.550 164.900 9.850 ; 
            RECT 7.550 8.950 169.740 9.250 ; 
            RECT 17.550 5.350 121.060 5.650 ; 
            RECT 18.550 4.750 167.810 5.050 ; 
            RECT 19.550 4.150 127.100 4.450 ; 
            RECT 20.550 3.550 172.650 3.850 ; 
            RECT 11.550 7.750 24.500 8.050 ; 
            RECT 2.550 10.750 158.000 11.050 ; 
            RECT 3.550 10.150 171.670 10.450 ; 
            RECT 12.550 47.460 108.950 47.760 ; 
            RECT 13.550 46.860 238.860 47.160 ; 
            RECT 4.550 49.260 267.755 49.560 ; 
            RECT 51.020 42.060 121.500 42.360 ; 
            RECT 14.550 46.260 65.480 46.560 ; 
            RECT 15.550 45.660 127.540 45.960 ; 
            RECT 16.550 45.060 144.720 45.360 ; 
            RECT 6.550 48.660 167.320 48.960 ; 
            RECT 8.550 40.860 172.160 41.160 ; 
            RECT 17.550 44.460 165.390 44.760 ; 
            RECT 18.550 43.860 135.220 44.160 ; 
            RECT 19.550 43.260 170.230 43.560 ; 
            RECT 20.550 42.660 124.080 42.960 ; 
            RECT 9.550 39.660 87.910 39.960 ; 
            RECT 11.550 48.060 158.345 48.360 ; 
            RECT 2.550 40.260 160.990 40.560 ; 
            RECT 3.550 41.460 174.200 41.760 ; 
            RECT 12.550 133.915 87.910 134.215 ; 
            RECT 13.550 133.315 158.345 133.615 ; 
            RECT 3.500 0.300 3.900 0.700 ; 
        LAYER Metal4 ;
            RECT 108.600 47.410 109.000 47.810 ; 
            RECT 137.495 49.210 137.895 49.610 ; 
            RECT 179.035 46.810 179.435 47.210 ; 
            RECT 207.930 49.210 208.330 49.610 ; 
            RECT 238.510 46.810 238.910 47.210 ; 
            RECT 267.405 49.210 267.805 49.610 ; 
            RECT 2.500 10.755 2.900 135.165 ; 
            RECT 3.500 0.355 3.900 135.165 ; 
            RECT 4.500 49.265 4.900 135.165 ; 
            RECT 5.500 9.555 5.900 135.165 ; 
            RECT 6.500 48.665 6.900 135.165 ; 
            RECT 7.500 8.955 7.900 135.165 ; 
            RECT 8.500 40.865 8.900 135.165 ; 
            RECT 9.500 39.665 9.900 135.165 ; 
            RECT 10.500 8.355 10.900 135.165 ; 
            RECT 11.500 7.755 11.900 135.165 ; 
            RECT 12.500 47.465 12.900 134.210 ; 
            RECT 13.500 46.865 13.900 133.610 ; 
            RECT 14.500 7.155 14.900 46.555 ; 
            RECT 15.500 6.555 15.900 45.955 ; 
            RECT 16.500 5.955 16.900 45.355 ; 
            RECT 17.500 5.355 17.900 44.755 ; 
            RECT 18.500 4.755 18.900 44.155 ; 
            RECT 19.500 4.155 19.900 43.555 ; 
            RECT 20.500 3.555 20.900 42.955 ; 
        LAYER Metal5 ;
            RECT 93.540 50.310 152.415 109.185 ; 
            RECT 163.975 50.310 222.850 109.185 ; 
            RECT 223.450 50.310 282.325 109.185 ; 
            RECT 108.490 47.300 109.110 47.920 ; 
            RECT 137.195 49.265 138.195 50.955 ; 
            RECT 178.925 46.700 179.545 47.320 ; 
            RECT 207.630 49.265 208.630 50.955 ; 
            RECT 238.400 46.700 239.020 47.320 ; 
            RECT 267.105 49.265 268.105 50.955 ; 
        LAYER TopMetal1 ;
            RECT 94.625 51.395 151.325 108.095 ; 
            RECT 165.060 51.395 221.760 108.095 ; 
            RECT 224.535 51.395 281.235 108.095 ; 
            RECT 107.800 46.980 109.800 52.895 ; 
            RECT 178.235 46.380 180.235 52.895 ; 
            RECT 237.710 46.380 239.710 52.895 ; 
    END 
END lna_bias 
END LIBRARY 

