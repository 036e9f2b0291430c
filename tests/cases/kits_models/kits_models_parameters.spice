* corner parameters
.param case_tox = 4.1e-9
+ case_vth = 0.45
.param case_mobility = 1.1
