* run at ss, 1.51 V, -40 C, res high, cap high
.end
