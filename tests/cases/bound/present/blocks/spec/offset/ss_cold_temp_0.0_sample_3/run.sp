* run at ss, 1.4 V, 0 C, res high, cap high
