* run at ss, 1.6 V, -40 C, res high, cap high
.end
