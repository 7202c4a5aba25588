* Behavioural stand-ins for the ota_loop bench

* Hold the bias nodes and give the 250 nA reference a path
* The cell draws the reference through rbp and idd besides it.
.subckt standin_bias vbn vbp vcn vcp vdd vss idd=0.5u
isupply vdd vss {idd}
rbp vbp vdd 1meg
rbn vbn vss 1meg
rcn vcn vss 1meg
rcp vcp vdd 1meg
.ends

* Model the OTA with two poles and a piecewise-linear DC transfer
.subckt standin_ota inp inn out vdd vss gain=2000 half=0.15 slope_low=200 slope_high=500
+ ro=60meg ri=60meg cin=50f f2=20meg idd=1.5u offset=0

* Draw the supply current
isupply vdd vss {idd}

* Shape the DC transfer
* The output is 0.57 V where the input cancels the offset, has slope gain within
* 0.57 +/- half V, slope_low below and slope_high above, and rests at 0.05 V and 1.15 V.
btransfer core vss v=pwl(v(inp,inn)+{offset}, -100, 0.05, {-half/gain-(0.52-half)/slope_low}, 0.05,
+ {-half/gain}, {0.57-half}, {half/gain}, {0.57+half},
+ {half/gain+(0.58-half)/slope_high}, 1.15, 100, 1.15)

* Place the non-dominant pole
* Numparam knows no pi, so 2 pi is written out.
rpole core pole 1k
cpole pole vss {1/(6.283185307179586*1k*f2)}

* Drive the output at unity DC gain
gout vss out pole vss {1/ro}
rout out vss {ro}

* Load the inputs
* Returning rin to inp loads the loop in AC but carries no DC current at the unity-feedback
* point, where out equals inp. It also makes the Tian probe's current injection matter.
rin inn inp {ri}
cin inn vss {cin}
.ends
