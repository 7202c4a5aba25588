* run at ss, 1.14 V, -40 C, res wcs, cap wcs, hbt wcs
.end
