* run at ff, 1.95 V, 0 C, res low, cap low
