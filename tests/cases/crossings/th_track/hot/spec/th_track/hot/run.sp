* run at fs, 1.62 V, 85 C
.param vdd=1.62
.param vddd=1.62
