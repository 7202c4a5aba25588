* Written by python -m manhattan.ctia.schedule; do not edit
* CTIA control lines: frames 6, power-up reset 1 us, stop 133 us, levels 0 and {vdd}
vpos_int pos_int 0 pwl(
+ 0 {vdd}  23000n {vdd}  23005n 0  44025n 0
+ 44030n {vdd}  67000n {vdd}  67005n 0  88025n 0
+ 88030n {vdd}  111000n {vdd}  111005n 0  132025n 0
+ 132030n {vdd}  133000n {vdd})
vpos_int_b pos_int_b 0 pwl(
+ 0 0  23000n 0  23005n {vdd}  44025n {vdd}
+ 44030n 0  67000n 0  67005n {vdd}  88025n {vdd}
+ 88030n 0  111000n 0  111005n {vdd}  132025n {vdd}
+ 132030n 0  133000n 0)
vneg_int neg_int 0 pwl(
+ 0 {vdd}  1000n {vdd}  1005n 0  22025n 0
+ 22030n {vdd}  45000n {vdd}  45005n 0  66025n 0
+ 66030n {vdd}  89000n {vdd}  89005n 0  110025n 0
+ 110030n {vdd}  133000n {vdd})
vneg_int_b neg_int_b 0 pwl(
+ 0 0  1000n 0  1005n {vdd}  22025n {vdd}
+ 22030n 0  45000n 0  45005n {vdd}  66025n {vdd}
+ 66030n 0  89000n 0  89005n {vdd}  110025n {vdd}
+ 110030n 0  133000n 0)
vsel1 sel1 0 pwl(
+ 0 {vdd}  11000n {vdd}  11005n 0  33025n 0
+ 33030n {vdd}  55000n {vdd}  55005n 0  77025n 0
+ 77030n {vdd}  99000n {vdd}  99005n 0  121025n 0
+ 121030n {vdd}  133000n {vdd})
vsel1_b sel1_b 0 pwl(
+ 0 0  11000n 0  11005n {vdd}  33025n {vdd}
+ 33030n 0  55000n 0  55005n {vdd}  77025n {vdd}
+ 77030n 0  99000n 0  99005n {vdd}  121025n {vdd}
+ 121030n 0  133000n 0)
vsel2 sel2 0 pwl(
+ 0 {vdd}  1000n {vdd}  1005n 0  11025n 0
+ 11030n {vdd}  33000n {vdd}  33005n 0  55025n 0
+ 55030n {vdd}  77000n {vdd}  77005n 0  99025n 0
+ 99030n {vdd}  121000n {vdd}  121005n 0  133000n 0)
vsel2_b sel2_b 0 pwl(
+ 0 0  1000n 0  1005n {vdd}  11025n {vdd}
+ 11030n 0  33000n 0  33005n {vdd}  55025n {vdd}
+ 55030n 0  77000n 0  77005n {vdd}  99025n {vdd}
+ 99030n 0  121000n 0  121005n {vdd}  133000n {vdd})
vpd_en pd_en 0 pwl(
+ 0 {vdd}  21000n {vdd}  21005n 0  22025n 0
+ 22030n {vdd}  43000n {vdd}  43005n 0  44025n 0
+ 44030n {vdd}  65000n {vdd}  65005n 0  66025n 0
+ 66030n {vdd}  87000n {vdd}  87005n 0  88025n 0
+ 88030n {vdd}  109000n {vdd}  109005n 0  110025n 0
+ 110030n {vdd}  131000n {vdd}  131005n 0  132025n 0
+ 132030n {vdd}  133000n {vdd})
vpd_en_b pd_en_b 0 pwl(
+ 0 0  21000n 0  21005n {vdd}  22025n {vdd}
+ 22030n 0  43000n 0  43005n {vdd}  44025n {vdd}
+ 44030n 0  65000n 0  65005n {vdd}  66025n {vdd}
+ 66030n 0  87000n 0  87005n {vdd}  88025n {vdd}
+ 88030n 0  109000n 0  109005n {vdd}  110025n {vdd}
+ 110030n 0  131000n 0  131005n {vdd}  132025n {vdd}
+ 132030n 0  133000n 0)
