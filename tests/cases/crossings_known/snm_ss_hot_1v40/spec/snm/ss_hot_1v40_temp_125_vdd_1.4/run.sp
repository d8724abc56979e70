* run at ss, 1.4 V, 125 C, res high, cap high
.end
