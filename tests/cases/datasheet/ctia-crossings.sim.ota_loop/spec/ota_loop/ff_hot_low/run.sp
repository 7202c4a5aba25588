* run at ff, 1.14 V, 85 C, res bcs, cap bcs, hbt bcs
.end
