* run at ss, 1.4 V, 85 C, res high, cap high
