* threshold mismatch coefficients in the kit's notation, values made up for the test
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 1.000e-02 ;  test value
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 2.000e-02 ;  test value
