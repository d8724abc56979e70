* run at sf, 1.4 V, -40 C, res high, cap high
.end
