* run at tt, 1.6 V, 27 C
.end
