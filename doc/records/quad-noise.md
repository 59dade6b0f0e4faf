Made by 'make quad-noise' at commit df0ba0d on 2026-12-23.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
quad_noise tt: lo_swing_v=0.23915, nf_held_db=9.2837, switching_share=1.5139, nf_with_switching_db=9.9971
quad_noise slow_cold: lo_swing_v=0.27475, nf_held_db=8.3701, switching_share=0.9546, nf_with_switching_db=8.9351
quad_noise fast_hot: lo_swing_v=0.21294, nf_held_db=9.9604, switching_share=2.1643, nf_with_switching_db=10.818
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/quad_noise/spec
exit status 0

quad_noise tt, command.log:
LO 4.8 GHz at -5 dBm, RF 5 GHz at -30 dBm; 32 phases over one LO cycle, from the last 10 ns of the transient
phase  base (V)  hold (mA)  quad (V^2/Hz)  LO path (V^2/Hz)  IF side (V^2/Hz)  rest (V^2/Hz)
    0   -0.0991     -0.949      3.278e-18         9.613e-21         1.813e-18      1.961e-17
    1   -0.0521     -0.492      1.306e-17         9.553e-21         1.811e-18      8.492e-18
    2   -0.0021     -0.017      2.066e-17         9.515e-21          1.81e-18      4.169e-18
    3    0.0490      0.468      1.383e-17         9.519e-21          1.81e-18       7.87e-18
    4    0.0988      0.953       3.31e-18         9.555e-21         1.812e-18      1.937e-17
    5    0.1442      1.419      5.295e-19         9.569e-21         1.813e-18      2.703e-17
    6    0.1815      1.835      1.354e-19         9.555e-21         1.813e-18      2.904e-17
    7    0.2095      2.176      6.032e-20         9.538e-21         1.813e-18      2.951e-17
    8    0.2283      2.428       4.05e-20         9.524e-21         1.813e-18      2.964e-17
    9    0.2386      2.575      3.437e-20         9.517e-21         1.813e-18      2.968e-17
   10    0.2410      2.610      3.326e-20         9.515e-21         1.813e-18      2.968e-17
   11    0.2359      2.535      3.578e-20         9.519e-21         1.813e-18      2.967e-17
   12    0.2232      2.357      4.456e-20         9.528e-21         1.813e-18      2.961e-17
   13    0.2028      2.091      7.164e-20         9.542e-21         1.813e-18      2.943e-17
   14    0.1745      1.754      1.711e-19         9.559e-21         1.813e-18      2.883e-17
   15    0.1386      1.361        6.6e-19         9.569e-21         1.813e-18      2.648e-17
   16    0.0963      0.928       3.64e-18         9.554e-21         1.812e-18      1.875e-17
   17    0.0498      0.476      1.361e-17         9.519e-21          1.81e-18      8.017e-18
   18    0.0013      0.015      2.067e-17         9.514e-21          1.81e-18      4.162e-18
   19   -0.0477     -0.450      1.414e-17         9.549e-21         1.811e-18      7.752e-18
   20   -0.0950     -0.909      3.823e-18         9.608e-21         1.812e-18      1.861e-17
   21   -0.1378     -1.344      6.831e-19         9.646e-21         1.814e-18       2.66e-17
   22   -0.1732     -1.730      1.795e-19         9.652e-21         1.814e-18      2.901e-17
   23   -0.1999     -2.046      7.742e-20         9.649e-21         1.814e-18      2.963e-17
   24   -0.2184     -2.281      4.922e-20         9.645e-21         1.814e-18      2.981e-17
   25   -0.2291     -2.428      3.992e-20         9.643e-21         1.814e-18      2.987e-17
   26   -0.2328     -2.480      3.753e-20         9.642e-21         1.814e-18      2.989e-17
   27   -0.2296     -2.435      3.958e-20         9.643e-21         1.814e-18      2.988e-17
   28   -0.2193     -2.294      4.823e-20         9.645e-21         1.814e-18      2.982e-17
   29   -0.2014     -2.064      7.444e-20         9.649e-21         1.814e-18      2.965e-17
   30   -0.1752     -1.753      1.671e-19         9.652e-21         1.814e-18      2.909e-17
   31   -0.1408     -1.376      6.047e-19         9.647e-21         1.814e-18      2.693e-17
held_pos: base 0.3511 V, quad 2.164e-20 V^2/Hz, LO path 9.136e-21 V^2/Hz, IF side 1.813e-18 V^2/Hz
held_neg: base -0.3494 V, quad 2.164e-20 V^2/Hz, LO path 9.652e-21 V^2/Hz, IF side 1.814e-18 V^2/Hz
conversion gain from the transient: 1.64 dB (IF over source EMF)
quad base drive: 0.2391 V peak differential, -0.2328 to 0.2410 V
switching share: quad HBTs 1.514, LO path through the quad 7.936e-05; every other phase alone gives 1.497
IF side over the cycle: -6.18e-22 V^2/Hz against the held 1.813e-18 V^2/Hz, not counted
estimates from .noise: the held figure with the quad held switched, the switching share from the quad held at each LO phase, averaged quasi-statically
left out: folding of RF-side noise from the LO harmonics, correlation between the phases (cyclostationary), and settling at the quad emitters within an LO cycle; the LO path through the quad is included
lo_swing_v = 0.239146   (V, quad base drive peak differential)
nf_held_db = 9.2837   (dB, DSB estimate, quad held switched)
switching_share = 1.51391   (noise factor share, estimate)
nf_with_switching_db = 9.99713   (dB, DSB estimate with the switching share)

quad_noise slow_cold, command.log:
LO 4.8 GHz at -5 dBm, RF 5 GHz at -30 dBm; 32 phases over one LO cycle, from the last 10 ns of the transient
phase  base (V)  hold (mA)  quad (V^2/Hz)  LO path (V^2/Hz)  IF side (V^2/Hz)  rest (V^2/Hz)
    0   -0.1235     -0.959      5.753e-19         7.843e-21         1.417e-18      2.361e-17
    1   -0.0693     -0.530      8.099e-18         7.706e-21         1.416e-18      1.051e-17
    2   -0.0115     -0.085      2.079e-17         7.608e-21         1.414e-18      3.488e-18
    3    0.0478      0.369      1.422e-17         7.589e-21         1.415e-18      6.211e-18
    4    0.1060      0.824      1.496e-18         7.661e-21         1.417e-18      2.036e-17
    5    0.1594      1.265      1.016e-19         7.658e-21         1.417e-18      2.608e-17
    6    0.2036      1.663      2.876e-20         7.614e-21         1.417e-18      2.663e-17
    7    0.2369      1.997      2.147e-20         7.573e-21         1.417e-18      2.669e-17
    8    0.2597      2.254      2.026e-20         7.544e-21         1.417e-18       2.67e-17
    9    0.2729      2.417      1.998e-20         7.526e-21         1.417e-18       2.67e-17
   10    0.2771      2.473      1.992e-20          7.52e-21         1.417e-18       2.67e-17
   11    0.2730      2.418      1.997e-20         7.526e-21         1.417e-18       2.67e-17
   12    0.2605      2.263      2.024e-20         7.543e-21         1.417e-18       2.67e-17
   13    0.2392      2.022      2.127e-20         7.571e-21         1.417e-18      2.669e-17
   14    0.2086      1.712      2.676e-20         7.608e-21         1.417e-18      2.664e-17
   15    0.1688      1.347      7.051e-20          7.65e-21         1.417e-18      2.631e-17
   16    0.1206      0.942      6.739e-19         7.671e-21         1.417e-18       2.31e-17
   17    0.0666      0.514       8.87e-18         7.604e-21         1.415e-18      9.779e-18
   18    0.0103      0.081      2.087e-17         7.592e-21         1.414e-18      3.455e-18
   19   -0.0466     -0.355      1.453e-17         7.656e-21         1.415e-18      6.081e-18
   20   -0.1020     -0.787      1.855e-18         7.799e-21         1.417e-18       1.95e-17
   21   -0.1524     -1.199      1.374e-19         7.869e-21         1.418e-18      2.594e-17
   22   -0.1942     -1.567      3.406e-20         7.879e-21         1.418e-18      2.668e-17
   23   -0.2260     -1.874      2.271e-20          7.88e-21         1.418e-18      2.677e-17
   24   -0.2480     -2.109      2.071e-20          7.88e-21         1.418e-18      2.679e-17
   25   -0.2613     -2.263      2.021e-20         7.881e-21         1.418e-18      2.679e-17
   26   -0.2667     -2.329      2.008e-20         7.881e-21         1.418e-18      2.679e-17
   27   -0.2646     -2.303      2.013e-20         7.881e-21         1.418e-18      2.679e-17
   28   -0.2548     -2.186      2.042e-20          7.88e-21         1.418e-18      2.679e-17
   29   -0.2364     -1.983       2.15e-20          7.88e-21         1.418e-18      2.678e-17
   30   -0.2085     -1.701      2.682e-20         7.879e-21         1.418e-18      2.674e-17
   31   -0.1707     -1.356      6.603e-20         7.875e-21         1.418e-18      2.644e-17
held_pos: base 0.3656 V, quad 1.96e-20 V^2/Hz, LO path 6.931e-21 V^2/Hz, IF side 1.417e-18 V^2/Hz
held_neg: base -0.3631 V, quad 1.959e-20 V^2/Hz, LO path 7.94e-21 V^2/Hz, IF side 1.418e-18 V^2/Hz
conversion gain from the transient: 2.75 dB (IF over source EMF)
quad base drive: 0.2748 V peak differential, -0.2666 to 0.2771 V
switching share: quad HBTs 0.9545, LO path through the quad 9.1e-05; every other phase alone gives 0.9571
IF side over the cycle: -3.25e-22 V^2/Hz against the held 1.417e-18 V^2/Hz, not counted
estimates from .noise: the held figure with the quad held switched, the switching share from the quad held at each LO phase, averaged quasi-statically
left out: folding of RF-side noise from the LO harmonics, correlation between the phases (cyclostationary), and settling at the quad emitters within an LO cycle; the LO path through the quad is included
lo_swing_v = 0.274753   (V, quad base drive peak differential)
nf_held_db = 8.37014   (dB, DSB estimate, quad held switched)
switching_share = 0.9546   (noise factor share, estimate)
nf_with_switching_db = 8.93512   (dB, DSB estimate with the switching share)

quad_noise fast_hot, command.log:
LO 4.8 GHz at -5 dBm, RF 5 GHz at -30 dBm; 32 phases over one LO cycle, from the last 10 ns of the transient
phase  base (V)  hold (mA)  quad (V^2/Hz)  LO path (V^2/Hz)  IF side (V^2/Hz)  rest (V^2/Hz)
    0   -0.0812     -0.935      6.836e-18         1.139e-20         2.117e-18      1.577e-17
    1   -0.0392     -0.446      1.543e-17         1.137e-20         2.115e-18      7.469e-18
    2    0.0053      0.063      1.943e-17         1.135e-20         2.114e-18      4.843e-18
    3    0.0504      0.581      1.316e-17         1.136e-20         2.115e-18      9.082e-18
    4    0.0940      1.095      4.764e-18         1.138e-20         2.117e-18       1.86e-17
    5    0.1332      1.580      1.337e-18         1.139e-20         2.118e-18      2.616e-17
    6    0.1653      2.007      4.617e-19         1.138e-20         2.118e-18       2.94e-17
    7    0.1893      2.350      2.192e-19         1.137e-20         2.118e-18      3.055e-17
    8    0.2051      2.593      1.382e-19         1.136e-20         2.118e-18      3.098e-17
    9    0.2134      2.727      1.101e-19         1.136e-20         2.118e-18      3.114e-17
   10    0.2145      2.744       1.07e-19         1.136e-20         2.118e-18      3.115e-17
   11    0.2086      2.648      1.256e-19         1.136e-20         2.118e-18      3.105e-17
   12    0.1958      2.448      1.806e-19         1.137e-20         2.118e-18      3.075e-17
   13    0.1761      2.158      3.277e-19         1.138e-20         2.118e-18      3.001e-17
   14    0.1496      1.794      7.714e-19         1.138e-20         2.118e-18      2.812e-17
   15    0.1168      1.373      2.318e-18         1.139e-20         2.117e-18      2.346e-17
   16    0.0788      0.913      7.263e-18         1.137e-20         2.116e-18      1.501e-17
   17    0.0375      0.431      1.575e-17         1.136e-20         2.115e-18      7.142e-18
   18   -0.0057     -0.062      1.942e-17         1.135e-20         2.114e-18      4.865e-18
   19   -0.0490     -0.559      1.346e-17         1.137e-20         2.115e-18      8.971e-18
   20   -0.0905     -1.046       5.29e-18          1.14e-20         2.117e-18      1.799e-17
   21   -0.1275     -1.501      1.619e-18         1.141e-20         2.118e-18      2.561e-17
   22   -0.1581     -1.899      5.839e-19         1.142e-20         2.119e-18      2.919e-17
   23   -0.1812     -2.221      2.803e-19         1.142e-20         2.119e-18      3.057e-17
   24   -0.1970     -2.455      1.748e-19         1.142e-20         2.119e-18      3.112e-17
   25   -0.2058     -2.593      1.357e-19         1.142e-20         2.119e-18      3.133e-17
   26   -0.2081     -2.630      1.272e-19         1.142e-20         2.119e-18      3.137e-17
   27   -0.2040     -2.565      1.427e-19         1.142e-20         2.119e-18      3.129e-17
   28   -0.1933     -2.399      1.947e-19         1.142e-20         2.119e-18      3.101e-17
   29   -0.1756     -2.141      3.333e-19         1.142e-20         2.119e-18      3.031e-17
   30   -0.1507     -1.801       7.44e-19         1.142e-20         2.119e-18      2.854e-17
   31   -0.1189     -1.392      2.161e-18         1.141e-20         2.118e-18      2.413e-17
held_pos: base 0.3445 V, quad 1.846e-20 V^2/Hz, LO path 1.106e-20 V^2/Hz, IF side 2.119e-18 V^2/Hz
held_neg: base -0.3431 V, quad 1.853e-20 V^2/Hz, LO path 1.143e-20 V^2/Hz, IF side 2.119e-18 V^2/Hz
conversion gain from the transient: 0.78 dB (IF over source EMF)
quad base drive: 0.2129 V peak differential, -0.2081 to 0.2144 V
switching share: quad HBTs 2.164, LO path through the quad 7.429e-05; every other phase alone gives 2.157
IF side over the cycle: -9.38e-22 V^2/Hz against the held 2.119e-18 V^2/Hz, not counted
estimates from .noise: the held figure with the quad held switched, the switching share from the quad held at each LO phase, averaged quasi-statically
left out: folding of RF-side noise from the LO harmonics, correlation between the phases (cyclostationary), and settling at the quad emitters within an LO cycle; the LO path through the quad is included
lo_swing_v = 0.212941   (V, quad base drive peak differential)
nf_held_db = 9.96039   (dB, DSB estimate, quad held switched)
switching_share = 2.16426   (noise factor share, estimate)
nf_with_switching_db = 10.8183   (dB, DSB estimate with the switching share)
```
