* run at ff, 1.26 V, -40 C, res bcs, cap bcs, hbt bcs
.end
