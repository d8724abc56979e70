* run at fs, 1.95 V, 125 C, res low, cap low
.end
