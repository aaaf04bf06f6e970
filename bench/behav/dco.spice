* Behavioural DCO for loop bring-up

.subckt dco_behav vdd vss en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine_therm0 fine_therm1 fine_therm2 fine_therm3 fine_therm4 fine_therm5 fine_therm6 fine_therm7 fine_therm8 fine_therm9 fine_therm10 fine_therm11 fine_therm12 fine_therm13 fine_therm14
+ fine_bin0 fine_bin1 fine_bin2 fine_bin3
+ kick_slow0 kick_slow1 kick_slow2 kick_slow3 kick_slow4 kick_slow5 kick_slow6 kick_slow7
+ kick_fast0 kick_fast1 kick_fast2 kick_fast3 kick_fast4 kick_fast5 kick_fast6 kick_fast7 out
* period in ns; a high control line adds its capacitance, and a kick code is about a twelfth of a fine LSB
bperiod period 0 v = 0.588 + 0.0313*(1*v(coarse0) + 2*v(coarse1) + 4*v(coarse2) + 8*v(coarse3) + 16*v(coarse4) + 32*v(coarse5))/v(vdd)
+ + 0.0004*(16*v(fine_therm0) + 16*v(fine_therm1) + 16*v(fine_therm2) + 16*v(fine_therm3) + 16*v(fine_therm4) + 16*v(fine_therm5) + 16*v(fine_therm6) + 16*v(fine_therm7) + 16*v(fine_therm8) + 16*v(fine_therm9) + 16*v(fine_therm10) + 16*v(fine_therm11) + 16*v(fine_therm12) + 16*v(fine_therm13) + 16*v(fine_therm14) + 1*v(fine_bin0) + 2*v(fine_bin1) + 4*v(fine_bin2) + 8*v(fine_bin3))/v(vdd)
+ + 0.000035*(1*v(kick_slow0) + 2*v(kick_slow1) + 4*v(kick_slow2) + 8*v(kick_slow3) + 16*v(kick_slow4) + 32*v(kick_slow5) + 64*v(kick_slow6) + 128*v(kick_slow7) + 1*v(kick_fast0) + 2*v(kick_fast1) + 4*v(kick_fast2) + 8*v(kick_fast3) + 16*v(kick_fast4) + 32*v(kick_fast5) + 64*v(kick_fast6) + 128*v(kick_fast7) - 255*v(vdd))/v(vdd)
aosc period osc_d osc
.model osc d_osc cntl_array=[0.450 0.455 0.460 0.465 0.470 0.475 0.480 0.485 0.490 0.495 0.500 0.505 0.510 0.515 0.520 0.525 0.530 0.535 0.540 0.545 0.550 0.555 0.560 0.565 0.570 0.575 0.580 0.585 0.590 0.595 0.600 0.605 0.610 0.615 0.620 0.625 0.630 0.635 0.640 0.645 0.650 0.655 0.660 0.665 0.670 0.675 0.680 0.685 0.690 0.695 0.700 0.705 0.710 0.715 0.720 0.725 0.730 0.735 0.740 0.745 0.750 0.755 0.760 0.765 0.770 0.775 0.780 0.785 0.790 0.795 0.800 0.805 0.810 0.815 0.820 0.825 0.830 0.835 0.840 0.845 0.850 0.855 0.860 0.865 0.870 0.875 0.880 0.885 0.890 0.895 0.900 0.905 0.910 0.915 0.920 0.925 0.930 0.935 0.940 0.945 0.950 0.955 0.960 0.965 0.970 0.975 0.980 0.985 0.990 0.995 1.000 1.005 1.010 1.015 1.020 1.025 1.030 1.035 1.040 1.045 1.050 1.055 1.060 1.065 1.070 1.075 1.080 1.085 1.090 1.095 1.100 1.105 1.110 1.115 1.120 1.125 1.130 1.135 1.140 1.145 1.150 1.155 1.160 1.165 1.170 1.175 1.180 1.185 1.190 1.195 1.200 1.205 1.210 1.215 1.220 1.225 1.230 1.235 1.240 1.245 1.250 1.255 1.260 1.265 1.270 1.275 1.280 1.285 1.290 1.295 1.300 1.305 1.310 1.315 1.320 1.325 1.330 1.335 1.340 1.345 1.350 1.355 1.360 1.365 1.370 1.375 1.380 1.385 1.390 1.395 1.400 1.405 1.410 1.415 1.420 1.425 1.430 1.435 1.440 1.445 1.450 1.455 1.460 1.465 1.470 1.475 1.480 1.485 1.490 1.495 1.500 1.505 1.510 1.515 1.520 1.525 1.530 1.535 1.540 1.545 1.550 1.555 1.560 1.565 1.570 1.575 1.580 1.585 1.590 1.595 1.600 1.605 1.610 1.615 1.620 1.625 1.630 1.635 1.640 1.645 1.650 1.655 1.660 1.665 1.670 1.675 1.680 1.685 1.690 1.695 1.700 1.705 1.710 1.715 1.720 1.725 1.730 1.735 1.740 1.745 1.750 1.755 1.760 1.765 1.770 1.775 1.780 1.785 1.790 1.795 1.800 1.805 1.810 1.815 1.820 1.825 1.830 1.835 1.840 1.845 1.850 1.855 1.860 1.865 1.870 1.875 1.880 1.885 1.890 1.895 1.900 1.905 1.910 1.915 1.920 1.925 1.930 1.935 1.940 1.945 1.950 1.955 1.960 1.965 1.970 1.975 1.980 1.985 1.990 1.995 2.000 2.005 2.010 2.015 2.020 2.025 2.030 2.035 2.040 2.045 2.050 2.055 2.060 2.065 2.070 2.075 2.080 2.085 2.090 2.095 2.100 2.105 2.110 2.115 2.120 2.125 2.130 2.135 2.140 2.145 2.150 2.155 2.160 2.165 2.170 2.175 2.180 2.185 2.190 2.195 2.200 2.205 2.210 2.215 2.220 2.225 2.230 2.235 2.240 2.245 2.250 2.255 2.260 2.265 2.270 2.275 2.280 2.285 2.290 2.295 2.300 2.305 2.310 2.315 2.320 2.325 2.330 2.335 2.340 2.345 2.350 2.355 2.360 2.365 2.370 2.375 2.380 2.385 2.390 2.395 2.400 2.405 2.410 2.415 2.420 2.425 2.430 2.435 2.440 2.445 2.450 2.455 2.460 2.465 2.470 2.475 2.480 2.485 2.490 2.495 2.500 2.505 2.510 2.515 2.520 2.525 2.530 2.535 2.540 2.545 2.550 2.555 2.560 2.565 2.570 2.575 2.580 2.585 2.590 2.595 2.600 2.605 2.610 2.615 2.620 2.625 2.630 2.635 2.640 2.645 2.650 2.655 2.660 2.665 2.670 2.675 2.680 2.685 2.690 2.695 2.700 2.705 2.710 2.715 2.720 2.725 2.730 2.735 2.740 2.745 2.750 2.755 2.760 2.765 2.770 2.775 2.780 2.785 2.790 2.795 2.800 2.805 2.810 2.815 2.820 2.825 2.830 2.835 2.840 2.845 2.850 2.855 2.860 2.865 2.870 2.875 2.880 2.885 2.890 2.895 2.900 2.905 2.910 2.915 2.920 2.925 2.930 2.935 2.940 2.945 2.950 2.955 2.960 2.965 2.970 2.975 2.980 2.985 2.990 2.995 3.000 3.005 3.010 3.015 3.020 3.025 3.030 3.035 3.040 3.045 3.050 3.055 3.060 3.065 3.070 3.075 3.080 3.085 3.090 3.095 3.100 3.105 3.110 3.115 3.120 3.125 3.130 3.135 3.140 3.145 3.150 3.155 3.160 3.165 3.170 3.175 3.180 3.185 3.190 3.195]
+ freq_array=[2.222222e+09 2.197802e+09 2.173913e+09 2.150538e+09 2.127660e+09 2.105263e+09 2.083333e+09 2.061856e+09 2.040816e+09 2.020202e+09 2.000000e+09 1.980198e+09 1.960784e+09 1.941748e+09 1.923077e+09 1.904762e+09 1.886792e+09 1.869159e+09 1.851852e+09 1.834862e+09 1.818182e+09 1.801802e+09 1.785714e+09 1.769912e+09 1.754386e+09 1.739130e+09 1.724138e+09 1.709402e+09 1.694915e+09 1.680672e+09 1.666667e+09 1.652893e+09 1.639344e+09 1.626016e+09 1.612903e+09 1.600000e+09 1.587302e+09 1.574803e+09 1.562500e+09 1.550388e+09 1.538462e+09 1.526718e+09 1.515152e+09 1.503759e+09 1.492537e+09 1.481481e+09 1.470588e+09 1.459854e+09 1.449275e+09 1.438849e+09 1.428571e+09 1.418440e+09 1.408451e+09 1.398601e+09 1.388889e+09 1.379310e+09 1.369863e+09 1.360544e+09 1.351351e+09 1.342282e+09 1.333333e+09 1.324503e+09 1.315789e+09 1.307190e+09 1.298701e+09 1.290323e+09 1.282051e+09 1.273885e+09 1.265823e+09 1.257862e+09 1.250000e+09 1.242236e+09 1.234568e+09 1.226994e+09 1.219512e+09 1.212121e+09 1.204819e+09 1.197605e+09 1.190476e+09 1.183432e+09 1.176471e+09 1.169591e+09 1.162791e+09 1.156069e+09 1.149425e+09 1.142857e+09 1.136364e+09 1.129944e+09 1.123596e+09 1.117318e+09 1.111111e+09 1.104972e+09 1.098901e+09 1.092896e+09 1.086957e+09 1.081081e+09 1.075269e+09 1.069519e+09 1.063830e+09 1.058201e+09 1.052632e+09 1.047120e+09 1.041667e+09 1.036269e+09 1.030928e+09 1.025641e+09 1.020408e+09 1.015228e+09 1.010101e+09 1.005025e+09 1.000000e+09 9.950249e+08 9.900990e+08 9.852217e+08 9.803922e+08 9.756098e+08 9.708738e+08 9.661836e+08 9.615385e+08 9.569378e+08 9.523810e+08 9.478673e+08 9.433962e+08 9.389671e+08 9.345794e+08 9.302326e+08 9.259259e+08 9.216590e+08 9.174312e+08 9.132420e+08 9.090909e+08 9.049774e+08 9.009009e+08 8.968610e+08 8.928571e+08 8.888889e+08 8.849558e+08 8.810573e+08 8.771930e+08 8.733624e+08 8.695652e+08 8.658009e+08 8.620690e+08 8.583691e+08 8.547009e+08 8.510638e+08 8.474576e+08 8.438819e+08 8.403361e+08 8.368201e+08 8.333333e+08 8.298755e+08 8.264463e+08 8.230453e+08 8.196721e+08 8.163265e+08 8.130081e+08 8.097166e+08 8.064516e+08 8.032129e+08 8.000000e+08 7.968127e+08 7.936508e+08 7.905138e+08 7.874016e+08 7.843137e+08 7.812500e+08 7.782101e+08 7.751938e+08 7.722008e+08 7.692308e+08 7.662835e+08 7.633588e+08 7.604563e+08 7.575758e+08 7.547170e+08 7.518797e+08 7.490637e+08 7.462687e+08 7.434944e+08 7.407407e+08 7.380074e+08 7.352941e+08 7.326007e+08 7.299270e+08 7.272727e+08 7.246377e+08 7.220217e+08 7.194245e+08 7.168459e+08 7.142857e+08 7.117438e+08 7.092199e+08 7.067138e+08 7.042254e+08 7.017544e+08 6.993007e+08 6.968641e+08 6.944444e+08 6.920415e+08 6.896552e+08 6.872852e+08 6.849315e+08 6.825939e+08 6.802721e+08 6.779661e+08 6.756757e+08 6.734007e+08 6.711409e+08 6.688963e+08 6.666667e+08 6.644518e+08 6.622517e+08 6.600660e+08 6.578947e+08 6.557377e+08 6.535948e+08 6.514658e+08 6.493506e+08 6.472492e+08 6.451613e+08 6.430868e+08 6.410256e+08 6.389776e+08 6.369427e+08 6.349206e+08 6.329114e+08 6.309148e+08 6.289308e+08 6.269592e+08 6.250000e+08 6.230530e+08 6.211180e+08 6.191950e+08 6.172840e+08 6.153846e+08 6.134969e+08 6.116208e+08 6.097561e+08 6.079027e+08 6.060606e+08 6.042296e+08 6.024096e+08 6.006006e+08 5.988024e+08 5.970149e+08 5.952381e+08 5.934718e+08 5.917160e+08 5.899705e+08 5.882353e+08 5.865103e+08 5.847953e+08 5.830904e+08 5.813953e+08 5.797101e+08 5.780347e+08 5.763689e+08 5.747126e+08 5.730659e+08 5.714286e+08 5.698006e+08 5.681818e+08 5.665722e+08 5.649718e+08 5.633803e+08 5.617978e+08 5.602241e+08 5.586592e+08 5.571031e+08 5.555556e+08 5.540166e+08 5.524862e+08 5.509642e+08 5.494505e+08 5.479452e+08 5.464481e+08 5.449591e+08 5.434783e+08 5.420054e+08 5.405405e+08 5.390836e+08 5.376344e+08 5.361930e+08 5.347594e+08 5.333333e+08 5.319149e+08 5.305040e+08 5.291005e+08 5.277045e+08 5.263158e+08 5.249344e+08 5.235602e+08 5.221932e+08 5.208333e+08 5.194805e+08 5.181347e+08 5.167959e+08 5.154639e+08 5.141388e+08 5.128205e+08 5.115090e+08 5.102041e+08 5.089059e+08 5.076142e+08 5.063291e+08 5.050505e+08 5.037783e+08 5.025126e+08 5.012531e+08 5.000000e+08 4.987531e+08 4.975124e+08 4.962779e+08 4.950495e+08 4.938272e+08 4.926108e+08 4.914005e+08 4.901961e+08 4.889976e+08 4.878049e+08 4.866180e+08 4.854369e+08 4.842615e+08 4.830918e+08 4.819277e+08 4.807692e+08 4.796163e+08 4.784689e+08 4.773270e+08 4.761905e+08 4.750594e+08 4.739336e+08 4.728132e+08 4.716981e+08 4.705882e+08 4.694836e+08 4.683841e+08 4.672897e+08 4.662005e+08 4.651163e+08 4.640371e+08 4.629630e+08 4.618938e+08 4.608295e+08 4.597701e+08 4.587156e+08 4.576659e+08 4.566210e+08 4.555809e+08 4.545455e+08 4.535147e+08 4.524887e+08 4.514673e+08 4.504505e+08 4.494382e+08 4.484305e+08 4.474273e+08 4.464286e+08 4.454343e+08 4.444444e+08 4.434590e+08 4.424779e+08 4.415011e+08 4.405286e+08 4.395604e+08 4.385965e+08 4.376368e+08 4.366812e+08 4.357298e+08 4.347826e+08 4.338395e+08 4.329004e+08 4.319654e+08 4.310345e+08 4.301075e+08 4.291845e+08 4.282655e+08 4.273504e+08 4.264392e+08 4.255319e+08 4.246285e+08 4.237288e+08 4.228330e+08 4.219409e+08 4.210526e+08 4.201681e+08 4.192872e+08 4.184100e+08 4.175365e+08 4.166667e+08 4.158004e+08 4.149378e+08 4.140787e+08 4.132231e+08 4.123711e+08 4.115226e+08 4.106776e+08 4.098361e+08 4.089980e+08 4.081633e+08 4.073320e+08 4.065041e+08 4.056795e+08 4.048583e+08 4.040404e+08 4.032258e+08 4.024145e+08 4.016064e+08 4.008016e+08 4.000000e+08 3.992016e+08 3.984064e+08 3.976143e+08 3.968254e+08 3.960396e+08 3.952569e+08 3.944773e+08 3.937008e+08 3.929273e+08 3.921569e+08 3.913894e+08 3.906250e+08 3.898635e+08 3.891051e+08 3.883495e+08 3.875969e+08 3.868472e+08 3.861004e+08 3.853565e+08 3.846154e+08 3.838772e+08 3.831418e+08 3.824092e+08 3.816794e+08 3.809524e+08 3.802281e+08 3.795066e+08 3.787879e+08 3.780718e+08 3.773585e+08 3.766478e+08 3.759398e+08 3.752345e+08 3.745318e+08 3.738318e+08 3.731343e+08 3.724395e+08 3.717472e+08 3.710575e+08 3.703704e+08 3.696858e+08 3.690037e+08 3.683241e+08 3.676471e+08 3.669725e+08 3.663004e+08 3.656307e+08 3.649635e+08 3.642987e+08 3.636364e+08 3.629764e+08 3.623188e+08 3.616637e+08 3.610108e+08 3.603604e+08 3.597122e+08 3.590664e+08 3.584229e+08 3.577818e+08 3.571429e+08 3.565062e+08 3.558719e+08 3.552398e+08 3.546099e+08 3.539823e+08 3.533569e+08 3.527337e+08 3.521127e+08 3.514938e+08 3.508772e+08 3.502627e+08 3.496503e+08 3.490401e+08 3.484321e+08 3.478261e+08 3.472222e+08 3.466205e+08 3.460208e+08 3.454231e+08 3.448276e+08 3.442341e+08 3.436426e+08 3.430532e+08 3.424658e+08 3.418803e+08 3.412969e+08 3.407155e+08 3.401361e+08 3.395586e+08 3.389831e+08 3.384095e+08 3.378378e+08 3.372681e+08 3.367003e+08 3.361345e+08 3.355705e+08 3.350084e+08 3.344482e+08 3.338898e+08 3.333333e+08 3.327787e+08 3.322259e+08 3.316750e+08 3.311258e+08 3.305785e+08 3.300330e+08 3.294893e+08 3.289474e+08 3.284072e+08 3.278689e+08 3.273322e+08 3.267974e+08 3.262643e+08 3.257329e+08 3.252033e+08 3.246753e+08 3.241491e+08 3.236246e+08 3.231018e+08 3.225806e+08 3.220612e+08 3.215434e+08 3.210273e+08 3.205128e+08 3.200000e+08 3.194888e+08 3.189793e+08 3.184713e+08 3.179650e+08 3.174603e+08 3.169572e+08 3.164557e+08 3.159558e+08 3.154574e+08 3.149606e+08 3.144654e+08 3.139717e+08 3.134796e+08 3.129890e+08]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
aout [osc_d] [out] drive
.model drive dac_bridge out_low=0 out_high=1.8 t_rise=40p t_fall=40p
.ends dco_behav
