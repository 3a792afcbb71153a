VERSION 5.8 ; 
MACRO lna_bias
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 285.525 BY 154.645 ;
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 2.500 152.645 2.900 154.645 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 3.500 152.645 3.900 154.645 ; 
        END 
    END vss 
    PIN gnd_dec 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 4.500 152.645 4.900 154.645 ; 
        END 
    END gnd_dec 
    PIN t0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 5.500 152.645 5.900 154.645 ; 
        END 
    END t0 
    PIN t1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 6.500 152.645 6.900 154.645 ; 
        END 
    END t1 
    PIN t2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 7.500 152.645 7.900 154.645 ; 
        END 
    END t2 
    PIN t3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 8.500 152.645 8.900 154.645 ; 
        END 
    END t3 
    PIN vb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 9.500 152.645 9.900 154.645 ; 
        END 
    END vb 
    PIN bref 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 10.500 152.645 10.900 154.645 ; 
        END 
    END bref 
    PIN vcas 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 11.500 152.645 11.900 154.645 ; 
        END 
    END vcas 
    OBS 
        LAYER Metal1 ;
            RECT 23.620 5.980 24.080 25.525 ; 
            RECT 25.120 5.980 25.580 16.455 ; 
            RECT 26.620 5.980 27.080 32.130 ; 
            RECT 28.120 5.980 28.580 16.415 ; 
            RECT 29.620 5.980 30.080 16.415 ; 
            RECT 31.120 5.980 31.580 16.415 ; 
            RECT 32.620 5.980 33.080 16.415 ; 
            RECT 34.120 5.980 34.580 16.415 ; 
            RECT 35.620 5.980 36.080 16.415 ; 
            RECT 37.120 5.980 37.580 16.415 ; 
            RECT 38.620 5.980 39.080 16.415 ; 
            RECT 40.120 5.980 40.580 16.415 ; 
            RECT 41.620 5.980 42.080 16.415 ; 
            RECT 43.120 5.980 43.580 16.415 ; 
            RECT 44.620 5.980 45.080 16.415 ; 
            RECT 46.120 5.980 46.580 16.415 ; 
            RECT 47.620 5.980 48.080 16.415 ; 
            RECT 49.120 5.980 49.580 16.415 ; 
            RECT 50.620 5.980 51.080 16.415 ; 
            RECT 52.120 5.980 52.580 16.415 ; 
            RECT 53.620 5.980 54.080 16.415 ; 
            RECT 55.120 5.980 55.580 16.415 ; 
            RECT 56.620 5.980 57.080 16.415 ; 
            RECT 58.120 5.980 58.580 16.415 ; 
            RECT 59.620 5.980 60.080 16.415 ; 
            RECT 61.120 5.980 61.580 16.415 ; 
            RECT 62.620 5.980 63.080 16.415 ; 
            RECT 64.120 5.980 64.580 16.415 ; 
            RECT 65.620 5.980 66.080 16.415 ; 
            RECT 67.120 5.980 67.580 16.415 ; 
            RECT 68.620 5.980 69.080 16.415 ; 
            RECT 70.120 5.980 70.580 16.415 ; 
            RECT 71.620 5.980 72.080 16.415 ; 
            RECT 73.120 5.980 73.580 16.415 ; 
            RECT 74.620 5.980 75.080 16.415 ; 
            RECT 76.120 5.980 76.580 16.415 ; 
            RECT 77.620 5.980 78.080 16.415 ; 
            RECT 79.120 5.980 79.580 16.415 ; 
            RECT 80.620 5.980 81.080 16.415 ; 
            RECT 82.120 5.980 82.580 16.415 ; 
            RECT 83.620 5.980 84.080 16.415 ; 
            RECT 85.120 5.980 85.580 16.415 ; 
            RECT 86.620 5.980 87.080 16.415 ; 
            RECT 88.120 5.980 88.580 16.415 ; 
            RECT 89.620 5.980 90.080 16.415 ; 
            RECT 91.120 5.980 91.580 16.415 ; 
            RECT 92.620 5.980 93.080 16.415 ; 
            RECT 94.120 5.980 94.580 16.415 ; 
            RECT 23.510 38.860 24.350 39.800 ; 
            RECT 25.400 38.830 26.540 40.270 ; 
            RECT 27.820 38.830 28.960 40.270 ; 
            RECT 30.240 38.830 31.380 40.270 ; 
            RECT 32.660 38.830 33.800 40.270 ; 
            RECT 34.850 38.860 35.690 39.800 ; 
            RECT 23.720 52.100 24.560 53.040 ; 
            RECT 26.170 50.570 27.210 53.010 ; 
            RECT 29.190 50.570 30.230 53.010 ; 
            RECT 32.210 50.570 33.250 53.010 ; 
            RECT 35.230 50.570 36.270 53.010 ; 
            RECT 37.880 52.100 38.720 53.040 ; 
            RECT 40.330 50.570 41.370 55.010 ; 
            RECT 43.350 50.570 44.390 55.010 ; 
            RECT 46.370 50.570 47.410 55.010 ; 
            RECT 49.390 50.570 50.430 55.010 ; 
            RECT 52.410 50.570 53.450 55.010 ; 
            RECT 55.060 52.100 55.900 53.040 ; 
            RECT 57.510 50.570 58.550 55.010 ; 
            RECT 60.530 50.570 61.570 55.010 ; 
            RECT 63.550 50.570 64.590 55.010 ; 
            RECT 66.570 50.570 67.610 55.010 ; 
            RECT 69.590 50.570 70.630 55.010 ; 
            RECT 72.240 52.100 73.080 53.040 ; 
            RECT 74.690 50.570 75.730 55.010 ; 
            RECT 77.710 50.570 78.750 55.010 ; 
            RECT 80.730 50.570 81.770 55.010 ; 
            RECT 83.750 50.570 84.790 55.010 ; 
            RECT 86.770 50.570 87.810 55.010 ; 
            RECT 89.420 52.100 90.260 53.040 ; 
            RECT 23.620 67.970 26.120 68.290 ; 
            RECT 27.160 67.970 29.660 68.290 ; 
            RECT 30.700 67.970 33.200 68.290 ; 
            RECT 34.240 67.970 36.740 68.290 ; 
            RECT 37.780 67.970 40.280 68.290 ; 
            RECT 41.320 67.970 43.820 68.290 ; 
            RECT 44.860 67.970 47.360 68.290 ; 
            RECT 48.400 67.970 50.900 68.290 ; 
            RECT 51.940 67.970 54.440 68.290 ; 
            RECT 55.480 67.970 57.980 68.290 ; 
            RECT 59.020 67.970 61.520 68.290 ; 
            RECT 62.560 67.970 65.060 68.290 ; 
            RECT 66.100 67.970 68.600 68.290 ; 
            RECT 69.640 67.970 72.140 68.290 ; 
            RECT 73.180 67.970 75.680 68.290 ; 
            RECT 76.720 67.970 79.220 68.290 ; 
            RECT 80.260 67.970 82.760 68.290 ; 
            RECT 83.780 67.990 93.740 92.125 ; 
            RECT 154.215 67.990 164.175 84.825 ; 
            RECT 25.120 5.980 27.080 6.280 ; 
            RECT 28.120 5.980 30.080 6.280 ; 
            RECT 29.620 16.115 31.580 16.415 ; 
            RECT 31.120 5.980 33.080 6.280 ; 
            RECT 32.620 16.115 34.580 16.415 ; 
            RECT 34.120 5.980 36.080 6.280 ; 
            RECT 35.620 16.115 37.580 16.415 ; 
            RECT 37.120 5.980 39.080 6.280 ; 
            RECT 38.620 16.115 40.580 16.415 ; 
            RECT 40.120 5.980 42.080 6.280 ; 
            RECT 41.620 16.115 43.580 16.415 ; 
            RECT 43.120 5.980 45.080 6.280 ; 
            RECT 44.620 16.115 46.580 16.415 ; 
            RECT 46.120 5.980 48.080 6.280 ; 
            RECT 47.620 16.115 49.580 16.415 ; 
            RECT 49.120 5.980 51.080 6.280 ; 
            RECT 50.620 16.115 52.580 16.415 ; 
            RECT 52.120 5.980 54.080 6.280 ; 
            RECT 53.620 16.115 55.580 16.415 ; 
            RECT 55.120 5.980 57.080 6.280 ; 
            RECT 56.620 16.115 58.580 16.415 ; 
            RECT 58.120 5.980 60.080 6.280 ; 
            RECT 59.620 16.115 61.580 16.415 ; 
            RECT 61.120 5.980 63.080 6.280 ; 
            RECT 62.620 16.115 64.580 16.415 ; 
            RECT 64.120 5.980 66.080 6.280 ; 
            RECT 65.620 16.115 67.580 16.415 ; 
            RECT 67.120 5.980 69.080 6.280 ; 
            RECT 68.620 16.115 70.580 16.415 ; 
            RECT 70.120 5.980 72.080 6.280 ; 
            RECT 71.620 16.115 73.580 16.415 ; 
            RECT 73.120 5.980 75.080 6.280 ; 
            RECT 74.620 16.115 76.580 16.415 ; 
            RECT 76.120 5.980 78.080 6.280 ; 
            RECT 77.620 16.115 79.580 16.415 ; 
            RECT 79.120 5.980 81.080 6.280 ; 
            RECT 80.620 16.115 82.580 16.415 ; 
            RECT 82.120 5.980 84.080 6.280 ; 
            RECT 83.620 16.115 85.580 16.415 ; 
            RECT 85.120 5.980 87.080 6.280 ; 
            RECT 86.620 16.115 88.580 16.415 ; 
            RECT 88.120 5.980 90.080 6.280 ; 
            RECT 89.620 16.115 91.580 16.415 ; 
            RECT 91.120 5.980 93.080 6.280 ; 
            RECT 92.620 16.115 94.580 16.415 ; 
            RECT 23.705 5.985 23.995 6.275 ; 
            RECT 23.705 25.230 23.995 25.520 ; 
            RECT 25.205 16.160 25.495 16.450 ; 
            RECT 25.205 5.985 25.495 6.275 ; 
            RECT 26.705 31.835 26.995 32.125 ; 
            RECT 28.205 16.120 28.495 16.410 ; 
            RECT 94.205 5.985 94.495 6.275 ; 
            RECT 23.785 39.185 24.075 39.475 ; 
            RECT 26.315 39.185 26.605 39.475 ; 
            RECT 25.825 39.995 26.115 40.285 ; 
            RECT 25.335 39.185 25.625 39.475 ; 
            RECT 28.735 39.185 29.025 39.475 ; 
            RECT 28.245 39.995 28.535 40.285 ; 
            RECT 27.755 39.185 28.045 39.475 ; 
            RECT 31.155 39.185 31.445 39.475 ; 
            RECT 30.665 39.995 30.955 40.285 ; 
            RECT 30.175 39.185 30.465 39.475 ; 
            RECT 33.575 39.185 33.865 39.475 ; 
            RECT 33.085 39.995 33.375 40.285 ; 
            RECT 32.595 39.185 32.885 39.475 ; 
            RECT 35.125 39.185 35.415 39.475 ; 
            RECT 23.995 52.425 24.285 52.715 ; 
            RECT 26.985 50.620 27.275 50.910 ; 
            RECT 26.545 52.735 26.835 53.025 ; 
            RECT 26.105 50.620 26.395 50.910 ; 
            RECT 30.005 50.620 30.295 50.910 ; 
            RECT 29.565 52.735 29.855 53.025 ; 
            RECT 29.125 50.620 29.415 50.910 ; 
            RECT 33.025 50.620 33.315 50.910 ; 
            RECT 32.585 52.735 32.875 53.025 ; 
            RECT 32.145 50.620 32.435 50.910 ; 
            RECT 36.045 50.620 36.335 50.910 ; 
            RECT 35.605 52.735 35.895 53.025 ; 
            RECT 35.165 50.620 35.455 50.910 ; 
            RECT 38.155 52.425 38.445 52.715 ; 
            RECT 41.145 50.620 41.435 50.910 ; 
            RECT 40.705 54.735 40.995 55.025 ; 
            RECT 40.265 50.620 40.555 50.910 ; 
            RECT 44.165 50.620 44.455 50.910 ; 
            RECT 43.725 54.735 44.015 55.025 ; 
            RECT 43.285 50.620 43.575 50.910 ; 
            RECT 47.185 50.620 47.475 50.910 ; 
            RECT 46.745 54.735 47.035 55.025 ; 
            RECT 46.305 50.620 46.595 50.910 ; 
            RECT 50.205 50.620 50.495 50.910 ; 
            RECT 49.765 54.735 50.055 55.025 ; 
            RECT 49.325 50.620 49.615 50.910 ; 
            RECT 53.225 50.620 53.515 50.910 ; 
            RECT 52.785 54.735 53.075 55.025 ; 
            RECT 52.345 50.620 52.635 50.910 ; 
            RECT 55.335 52.425 55.625 52.715 ; 
            RECT 58.325 50.620 58.615 50.910 ; 
            RECT 57.885 54.735 58.175 55.025 ; 
            RECT 57.445 50.620 57.735 50.910 ; 
            RECT 61.345 50.620 61.635 50.910 ; 
            RECT 60.905 54.735 61.195 55.025 ; 
            RECT 60.465 50.620 60.755 50.910 ; 
            RECT 64.365 50.620 64.655 50.910 ; 
            RECT 63.925 54.735 64.215 55.025 ; 
            RECT 63.485 50.620 63.775 50.910 ; 
            RECT 67.385 50.620 67.675 50.910 ; 
            RECT 66.945 54.735 67.235 55.025 ; 
            RECT 66.505 50.620 66.795 50.910 ; 
            RECT 70.405 50.620 70.695 50.910 ; 
            RECT 69.965 54.735 70.255 55.025 ; 
            RECT 69.525 50.620 69.815 50.910 ; 
            RECT 72.515 52.425 72.805 52.715 ; 
            RECT 75.505 50.620 75.795 50.910 ; 
            RECT 75.065 54.735 75.355 55.025 ; 
            RECT 74.625 50.620 74.915 50.910 ; 
            RECT 78.525 50.620 78.815 50.910 ; 
            RECT 78.085 54.735 78.375 55.025 ; 
            RECT 77.645 50.620 77.935 50.910 ; 
            RECT 81.545 50.620 81.835 50.910 ; 
            RECT 81.105 54.735 81.395 55.025 ; 
            RECT 80.665 50.620 80.955 50.910 ; 
            RECT 84.565 50.620 84.855 50.910 ; 
            RECT 84.125 54.735 84.415 55.025 ; 
            RECT 83.685 50.620 83.975 50.910 ; 
            RECT 87.585 50.620 87.875 50.910 ; 
            RECT 87.145 54.735 87.435 55.025 ; 
            RECT 86.705 50.620 86.995 50.910 ; 
            RECT 89.695 52.425 89.985 52.715 ; 
            RECT 23.705 67.995 23.995 68.285 ; 
            RECT 25.745 67.975 26.035 68.265 ; 
            RECT 27.245 67.995 27.535 68.285 ; 
            RECT 29.285 67.975 29.575 68.265 ; 
            RECT 30.785 67.995 31.075 68.285 ; 
            RECT 32.825 67.975 33.115 68.265 ; 
            RECT 34.325 67.995 34.615 68.285 ; 
            RECT 36.365 67.975 36.655 68.265 ; 
            RECT 37.865 67.995 38.155 68.285 ; 
            RECT 39.905 67.975 40.195 68.265 ; 
            RECT 41.405 67.995 41.695 68.285 ; 
            RECT 43.445 67.975 43.735 68.265 ; 
            RECT 44.945 67.995 45.235 68.285 ; 
            RECT 46.985 67.975 47.275 68.265 ; 
            RECT 48.485 67.995 48.775 68.285 ; 
            RECT 50.525 67.975 50.815 68.265 ; 
            RECT 52.025 67.995 52.315 68.285 ; 
            RECT 54.065 67.975 54.355 68.265 ; 
            RECT 55.565 67.995 55.855 68.285 ; 
            RECT 57.605 67.975 57.895 68.265 ; 
            RECT 59.105 67.995 59.395 68.285 ; 
            RECT 61.145 67.975 61.435 68.265 ; 
            RECT 62.645 67.995 62.935 68.285 ; 
            RECT 64.685 67.975 64.975 68.265 ; 
            RECT 66.185 67.995 66.475 68.285 ; 
            RECT 68.225 67.975 68.515 68.265 ; 
            RECT 69.725 67.995 70.015 68.285 ; 
            RECT 71.765 67.975 72.055 68.265 ; 
            RECT 73.265 67.995 73.555 68.285 ; 
            RECT 75.305 67.975 75.595 68.265 ; 
            RECT 76.805 67.995 77.095 68.285 ; 
            RECT 78.845 67.975 79.135 68.265 ; 
            RECT 80.345 67.995 80.635 68.285 ; 
            RECT 82.385 67.975 82.675 68.265 ; 
            RECT 88.615 67.975 88.905 68.265 ; 
            RECT 88.615 91.850 88.905 92.140 ; 
            RECT 159.050 67.975 159.340 68.265 ; 
            RECT 159.050 84.550 159.340 84.840 ; 
            RECT 0.000 0.000 285.525 1.000 ; 
            RECT 0.000 153.645 285.525 154.645 ; 
            RECT 0.000 1.000 1.000 153.645 ; 
            RECT 284.525 1.000 285.525 153.645 ; 
        LAYER Metal2 ;
            RECT 23.700 4.755 24.000 6.275 ; 
            RECT 23.700 25.230 24.000 33.955 ; 
            RECT 25.200 16.160 25.500 34.555 ; 
            RECT 25.200 3.555 25.500 6.275 ; 
            RECT 26.700 31.835 27.000 35.155 ; 
            RECT 28.200 16.120 28.500 33.955 ; 
            RECT 94.200 4.155 94.500 6.275 ; 
            RECT 23.780 34.865 24.080 39.475 ; 
            RECT 26.310 37.265 26.610 39.475 ; 
            RECT 25.820 39.995 26.120 42.595 ; 
            RECT 25.330 34.865 25.630 39.475 ; 
            RECT 28.730 36.665 29.030 39.475 ; 
            RECT 28.240 39.995 28.540 48.595 ; 
            RECT 27.750 34.865 28.050 39.475 ; 
            RECT 31.150 36.065 31.450 39.475 ; 
            RECT 30.660 39.995 30.960 47.995 ; 
            RECT 30.170 34.865 30.470 39.475 ; 
            RECT 33.570 35.465 33.870 39.475 ; 
            RECT 33.080 39.995 33.380 41.995 ; 
            RECT 32.590 34.865 32.890 39.475 ; 
            RECT 35.120 34.865 35.420 39.475 ; 
            RECT 23.990 48.905 24.290 52.715 ; 
            RECT 26.980 44.705 27.280 50.910 ; 
            RECT 26.540 52.735 26.840 65.835 ; 
            RECT 26.100 48.905 26.400 50.910 ; 
            RECT 30.000 44.105 30.300 50.910 ; 
            RECT 29.560 52.735 29.860 58.635 ; 
            RECT 29.120 48.905 29.420 50.910 ; 
            RECT 33.020 43.505 33.320 50.910 ; 
            RECT 32.580 52.735 32.880 58.035 ; 
            RECT 32.140 48.905 32.440 50.910 ; 
            RECT 36.040 42.905 36.340 50.910 ; 
            RECT 35.600 52.735 35.900 65.235 ; 
            RECT 35.160 48.905 35.460 50.910 ; 
            RECT 38.150 48.905 38.450 52.715 ; 
            RECT 41.140 45.305 41.440 50.910 ; 
            RECT 40.700 54.735 41.000 56.835 ; 
            RECT 40.260 48.905 40.560 50.910 ; 
            RECT 44.160 45.905 44.460 50.910 ; 
            RECT 43.720 54.735 44.020 57.435 ; 
            RECT 43.280 48.905 43.580 50.910 ; 
            RECT 47.180 45.305 47.480 50.910 ; 
            RECT 46.740 54.735 47.040 56.835 ; 
            RECT 46.300 48.905 46.600 50.910 ; 
            RECT 50.200 46.505 50.500 50.910 ; 
            RECT 49.760 54.735 50.060 59.235 ; 
            RECT 49.320 48.905 49.620 50.910 ; 
            RECT 53.220 45.305 53.520 50.910 ; 
            RECT 52.780 54.735 53.080 56.835 ; 
            RECT 52.340 48.905 52.640 50.910 ; 
            RECT 55.330 48.905 55.630 52.715 ; 
            RECT 58.320 45.905 58.620 50.910 ; 
            RECT 57.880 54.735 58.180 57.435 ; 
            RECT 57.440 48.905 57.740 50.910 ; 
            RECT 61.340 45.305 61.640 50.910 ; 
            RECT 60.900 54.735 61.200 56.835 ; 
            RECT 60.460 48.905 60.760 50.910 ; 
            RECT 64.360 47.105 64.660 50.910 ; 
            RECT 63.920 54.735 64.220 59.835 ; 
            RECT 63.480 48.905 63.780 50.910 ; 
            RECT 67.380 45.305 67.680 50.910 ; 
            RECT 66.940 54.735 67.240 56.835 ; 
            RECT 66.500 48.905 66.800 50.910 ; 
            RECT 70.400 45.905 70.700 50.910 ; 
            RECT 69.960 54.735 70.260 57.435 ; 
            RECT 69.520 48.905 69.820 50.910 ; 
            RECT 72.510 48.905 72.810 52.715 ; 
            RECT 75.500 45.305 75.800 50.910 ; 
            RECT 75.060 54.735 75.360 56.835 ; 
            RECT 74.620 48.905 74.920 50.910 ; 
            RECT 78.520 46.505 78.820 50.910 ; 
            RECT 78.080 54.735 78.380 59.235 ; 
            RECT 77.640 48.905 77.940 50.910 ; 
            RECT 81.540 45.305 81.840 50.910 ; 
            RECT 81.100 54.735 81.400 56.835 ; 
            RECT 80.660 48.905 80.960 50.910 ; 
            RECT 84.560 45.905 84.860 50.910 ; 
            RECT 84.120 54.735 84.420 57.435 ; 
            RECT 83.680 48.905 83.980 50.910 ; 
            RECT 87.580 45.305 87.880 50.910 ; 
            RECT 87.140 54.735 87.440 56.835 ; 
            RECT 86.700 48.905 87.000 50.910 ; 
            RECT 89.690 48.905 89.990 52.715 ; 
            RECT 23.700 66.745 24.000 68.285 ; 
            RECT 25.740 66.745 26.040 68.265 ; 
            RECT 27.240 60.145 27.540 68.285 ; 
            RECT 29.280 64.345 29.580 68.265 ; 
            RECT 30.780 60.745 31.080 68.285 ; 
            RECT 32.820 64.345 33.120 68.265 ; 
            RECT 34.320 60.145 34.620 68.285 ; 
            RECT 36.360 64.345 36.660 68.265 ; 
            RECT 37.860 61.345 38.160 68.285 ; 
            RECT 39.900 64.345 40.200 68.265 ; 
            RECT 41.400 60.145 41.700 68.285 ; 
            RECT 43.440 64.345 43.740 68.265 ; 
            RECT 44.940 60.745 45.240 68.285 ; 
            RECT 46.980 64.345 47.280 68.265 ; 
            RECT 48.480 60.145 48.780 68.285 ; 
            RECT 50.520 64.345 50.820 68.265 ; 
            RECT 52.020 61.945 52.320 68.285 ; 
            RECT 54.060 64.345 54.360 68.265 ; 
            RECT 55.560 60.145 55.860 68.285 ; 
            RECT 57.600 64.345 57.900 68.265 ; 
            RECT 59.100 60.745 59.400 68.285 ; 
            RECT 61.140 64.345 61.440 68.265 ; 
            RECT 62.640 60.145 62.940 68.285 ; 
            RECT 64.680 64.345 64.980 68.265 ; 
            RECT 66.180 61.345 66.480 68.285 ; 
            RECT 68.220 64.345 68.520 68.265 ; 
            RECT 69.720 60.145 70.020 68.285 ; 
            RECT 71.760 64.345 72.060 68.265 ; 
            RECT 73.260 60.745 73.560 68.285 ; 
            RECT 75.300 64.345 75.600 68.265 ; 
            RECT 76.800 60.145 77.100 68.285 ; 
            RECT 78.840 64.345 79.140 68.265 ; 
            RECT 80.340 66.745 80.640 68.285 ; 
            RECT 82.380 66.745 82.680 68.265 ; 
            RECT 88.610 64.345 88.910 68.265 ; 
            RECT 88.610 91.850 88.910 151.690 ; 
            RECT 159.045 63.745 159.345 68.265 ; 
            RECT 159.045 84.550 159.345 151.090 ; 
            RECT 3.500 0.300 3.900 0.700 ; 
        LAYER Metal3 ;
            RECT 10.550 4.150 94.500 4.450 ; 
            RECT 11.550 3.550 25.500 3.850 ; 
            RECT 2.550 4.750 24.000 5.050 ; 
            RECT 18.550 37.260 26.610 37.560 ; 
            RECT 19.550 36.660 29.030 36.960 ; 
            RECT 20.550 36.060 31.450 36.360 ; 
            RECT 21.550 35.460 33.870 35.760 ; 
            RECT 9.550 33.660 28.500 33.960 ; 
            RECT 2.550 34.260 25.500 34.560 ; 
            RECT 3.550 34.860 35.420 35.160 ; 
            RECT 14.550 47.100 64.660 47.400 ; 
            RECT 15.550 46.500 78.820 46.800 ; 
            RECT 16.550 45.900 84.860 46.200 ; 
            RECT 17.550 45.300 87.880 45.600 ; 
            RECT 5.550 42.300 26.120 42.600 ; 
            RECT 6.550 48.300 28.540 48.600 ; 
            RECT 7.550 47.700 30.960 48.000 ; 
            RECT 8.550 41.700 33.380 42.000 ; 
            RECT 18.550 44.700 27.280 45.000 ; 
            RECT 19.550 44.100 30.300 44.400 ; 
            RECT 20.550 43.500 33.320 43.800 ; 
            RECT 21.550 42.900 36.340 43.200 ; 
            RECT 2.550 48.900 89.990 49.200 ; 
            RECT 12.550 63.140 109.950 63.440 ; 
            RECT 13.550 62.540 239.860 62.840 ; 
            RECT 4.550 66.140 268.755 66.440 ; 
            RECT 14.550 61.940 52.320 62.240 ; 
            RECT 15.550 61.340 66.480 61.640 ; 
            RECT 16.550 60.740 73.560 61.040 ; 
            RECT 17.550 60.140 77.100 60.440 ; 
            RECT 5.550 65.540 26.840 65.840 ; 
            RECT 6.550 58.340 29.860 58.640 ; 
            RECT 7.550 57.740 32.880 58.040 ; 
            RECT 8.550 64.940 35.900 65.240 ; 
            RECT 18.550 59.540 64.220 59.840 ; 
            RECT 19.550 58.940 78.380 59.240 ; 
            RECT 20.550 57.140 84.420 57.440 ; 
            RECT 21.550 56.540 87.440 56.840 ; 
            RECT 9.550 64.340 88.910 64.640 ; 
            RECT 11.550 63.740 159.345 64.040 ; 
            RECT 3.550 66.740 82.680 67.040 ; 
            RECT 12.550 151.395 88.910 151.695 ; 
            RECT 13.550 150.795 159.345 151.095 ; 
            RECT 3.500 0.300 3.900 0.700 ; 
        LAYER Metal4 ;
            RECT 109.600 63.090 110.000 63.490 ; 
            RECT 138.495 66.090 138.895 66.490 ; 
            RECT 180.035 62.490 180.435 62.890 ; 
            RECT 208.930 66.090 209.330 66.490 ; 
            RECT 239.510 62.490 239.910 62.890 ; 
            RECT 268.405 66.090 268.805 66.490 ; 
            RECT 2.500 4.755 2.900 152.645 ; 
            RECT 3.500 0.355 3.900 152.645 ; 
            RECT 4.500 66.145 4.900 152.645 ; 
            RECT 5.500 42.305 5.900 152.645 ; 
            RECT 6.500 48.305 6.900 152.645 ; 
            RECT 7.500 47.705 7.900 152.645 ; 
            RECT 8.500 41.705 8.900 152.645 ; 
            RECT 9.500 33.665 9.900 152.645 ; 
            RECT 10.500 4.155 10.900 152.645 ; 
            RECT 11.500 3.555 11.900 152.645 ; 
            RECT 12.500 63.145 12.900 151.690 ; 
            RECT 13.500 62.545 13.900 151.090 ; 
            RECT 14.500 47.105 14.900 62.235 ; 
            RECT 15.500 46.505 15.900 61.635 ; 
            RECT 16.500 45.905 16.900 61.035 ; 
            RECT 17.500 45.305 17.900 60.435 ; 
            RECT 18.500 37.265 18.900 59.835 ; 
            RECT 19.500 36.665 19.900 59.235 ; 
            RECT 20.500 36.065 20.900 57.435 ; 
            RECT 21.500 35.465 21.900 56.835 ; 
        LAYER Metal5 ;
            RECT 94.540 67.790 153.415 126.665 ; 
            RECT 164.975 67.790 223.850 126.665 ; 
            RECT 224.450 67.790 283.325 126.665 ; 
            RECT 109.490 62.980 110.110 63.600 ; 
            RECT 138.195 66.145 139.195 68.435 ; 
            RECT 179.925 62.380 180.545 63.000 ; 
            RECT 208.630 66.145 209.630 68.435 ; 
            RECT 239.400 62.380 240.020 63.000 ; 
            RECT 268.105 66.145 269.105 68.435 ; 
        LAYER TopMetal1 ;
            RECT 95.625 68.875 152.325 125.575 ; 
            RECT 166.060 68.875 222.760 125.575 ; 
            RECT 225.535 68.875 282.235 125.575 ; 
            RECT 108.800 62.660 110.800 70.375 ; 
            RECT 179.235 62.060 181.235 70.375 ; 
            RECT 238.710 62.060 240.710 70.375 ; 
    END 
END lna_bias 
END LIBRARY 

