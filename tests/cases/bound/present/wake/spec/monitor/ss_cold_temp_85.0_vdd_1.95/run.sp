* run at ss, 1.95 V, 85 C, res high, cap high
