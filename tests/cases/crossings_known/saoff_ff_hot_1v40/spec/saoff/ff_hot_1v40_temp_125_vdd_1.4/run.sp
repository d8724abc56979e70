* run at ff, 1.4 V, 125 C, res low, cap low
.end
