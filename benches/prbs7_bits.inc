* ==============================================================================
* prbs7_bits.inc                                   PRBS7 bit pattern, generated
* ==============================================================================
* Written by python3 -m benches.prbs7; edit the generator, not this file.

.param unit_interval = 1.25e-09
.param pattern_start = 2e-08
.param pattern_stop  = 2.0375e-07
.param compare_start = 4e-08

vbit bit 0 pwl(
+ 0 0
+ 2.125e-08 0
+ 2.13e-08 1
+ 2.5e-08 1
+ 2.505e-08 0
+ 2.75e-08 0
+ 2.755e-08 1
+ 3e-08 1
+ 3.005e-08 0
+ 3.25e-08 0
+ 3.255e-08 1
+ 3.375e-08 1
+ 3.38e-08 0
+ 3.5e-08 0
+ 3.505e-08 1
+ 3.625e-08 1
+ 3.63e-08 0
+ 3.75e-08 0
+ 3.755e-08 1
+ 3.875e-08 1
+ 3.88e-08 0
+ 4e-08 0
+ 4.005e-08 1
+ 4.875e-08 1
+ 4.88e-08 0
+ 5.625e-08 0
+ 5.63e-08 1
+ 5.75e-08 1
+ 5.755e-08 0
+ 6.375e-08 0
+ 6.38e-08 1
+ 6.625e-08 1
+ 6.63e-08 0
+ 7.125e-08 0
+ 7.13e-08 1
+ 7.25e-08 1
+ 7.255e-08 0
+ 7.375e-08 0
+ 7.38e-08 1
+ 7.5e-08 1
+ 7.505e-08 0
+ 7.875e-08 0
+ 7.88e-08 1
+ 8.375e-08 1
+ 8.38e-08 0
+ 8.625e-08 0
+ 8.63e-08 1
+ 8.75e-08 1
+ 8.755e-08 0
+ 9.125e-08 0
+ 9.13e-08 1
+ 9.25e-08 1
+ 9.255e-08 0
+ 9.375e-08 0
+ 9.38e-08 1
+ 9.625e-08 1
+ 9.63e-08 0
+ 9.875e-08 0
+ 9.88e-08 1
+ 1.025e-07 1
+ 1.0255e-07 0
+ 1.0375e-07 0
+ 1.038e-07 1
+ 1.05e-07 1
+ 1.0505e-07 0
+ 1.0625e-07 0
+ 1.063e-07 1
+ 1.075e-07 1
+ 1.0755e-07 0
+ 1.1e-07 0
+ 1.1005e-07 1
+ 1.1625e-07 1
+ 1.163e-07 0
+ 1.175e-07 0
+ 1.1755e-07 1
+ 1.1875e-07 1
+ 1.188e-07 0
+ 1.2375e-07 0
+ 1.238e-07 1
+ 1.275e-07 1
+ 1.2755e-07 0
+ 1.3125e-07 0
+ 1.313e-07 1
+ 1.325e-07 1
+ 1.3255e-07 0
+ 1.35e-07 0
+ 1.3505e-07 1
+ 1.3625e-07 1
+ 1.363e-07 0
+ 1.3875e-07 0
+ 1.388e-07 1
+ 1.4125e-07 1
+ 1.413e-07 0
+ 1.425e-07 0
+ 1.4255e-07 1
+ 1.45e-07 1
+ 1.4505e-07 0
+ 1.4625e-07 0
+ 1.463e-07 1
+ 1.475e-07 1
+ 1.4755e-07 0
+ 1.4875e-07 0
+ 1.488e-07 1
+ 1.5125e-07 1
+ 1.513e-07 0
+ 1.525e-07 0
+ 1.5255e-07 1
+ 1.575e-07 1
+ 1.5755e-07 0
+ 1.5875e-07 0
+ 1.588e-07 1
+ 1.6125e-07 1
+ 1.613e-07 0
+ 1.65e-07 0
+ 1.6505e-07 1
+ 1.675e-07 1
+ 1.6755e-07 0
+ 1.6875e-07 0
+ 1.688e-07 1
+ 1.7e-07 1
+ 1.7005e-07 0
+ 1.725e-07 0
+ 1.7255e-07 1
+ 1.7375e-07 1
+ 1.738e-07 0
+ 1.75e-07 0
+ 1.7505e-07 1
+ 1.7875e-07 1
+ 1.788e-07 0
+ 1.8e-07 0
+ 1.8005e-07 1
+ 1.8375e-07 1
+ 1.838e-07 0
+ 1.8625e-07 0
+ 1.863e-07 1
+ 1.8875e-07 1
+ 1.888e-07 0
+ 1.9125e-07 0
+ 1.913e-07 1
+ 1.925e-07 1
+ 1.9255e-07 0
+ 1.9375e-07 0
+ 1.938e-07 1
+ 1.95e-07 1
+ 1.9505e-07 0
+ 1.9625e-07 0
+ 1.963e-07 1
+ 1.975e-07 1
+ 1.9755e-07 0
+ 1.9875e-07 0
+ 1.988e-07 1
+ 2.0375e-07 1
+ )
