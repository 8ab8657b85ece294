* run at ff, 1.4 V, 85 C, res low, cap low
