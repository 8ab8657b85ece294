* run at ss, 1.95 V, 0 C, res high, cap high
