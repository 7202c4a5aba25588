* run at ss, 1.14 V, 85 C
.end
