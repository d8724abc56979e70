* run at ff, 1.95 V, -40 C, res low, cap low
.end
