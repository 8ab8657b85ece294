* run at ff, 1.95 V, 85 C, res low, cap low
