* run at ff, 1.26 V, -40 C
.end
