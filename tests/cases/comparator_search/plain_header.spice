* Supply of the fake comparator
.param vdd=1.8
