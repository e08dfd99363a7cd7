* run at sf, 1.62 V, -40 C
.param vdd=1.62
.param vddd=1.98
