* Written by python -m manhattan.ctia.transfer; do not edit
* CTIA transfer sequence: 105 frames, nominal full scale 6.044 nA on 201.46 fF

* Set the nominal full scale and the end differences that calibration replaces
.param ipd_full=6.044e-09 ipd_high=6.044e-09 ipd_low=-6.044e-09
.param ipd_level={max(0, -(ipd_high + ipd_low))}
.csparam tr_full=6.044e-09
.csparam tr_ideal=49637645.2
.csparam tr_swing=0.3
.csparam tr_guard=0.25

* Give the stops of the three runs and the readout samples of calibration and ends
.csparam tr_stop_calibration=0.000132
.csparam tr_stop_ends=0.000264
.csparam tr_stop_sweep=0.00231
.csparam tr_read2=4.39e-05
.csparam tr_read3=6.59e-05
.csparam tr_read5=0.0001099
.csparam tr_read6=0.0001319
.csparam tr_read8=0.0001759
.csparam tr_read9=0.0001979
.csparam tr_read11=0.0002419
.csparam tr_read12=0.0002639

* CTIA control lines: frames 105, power-up reset 1 us, stop 2311 us, levels 0 and {vdd}
vpos_int pos_int 0 pwl(
+ 0 {vdd}  23000n {vdd}  23005n 0  44025n 0
+ 44030n {vdd}  67000n {vdd}  67005n 0  88025n 0
+ 88030n {vdd}  111000n {vdd}  111005n 0  132025n 0
+ 132030n {vdd}  155000n {vdd}  155005n 0  176025n 0
+ 176030n {vdd}  199000n {vdd}  199005n 0  220025n 0
+ 220030n {vdd}  243000n {vdd}  243005n 0  264025n 0
+ 264030n {vdd}  287000n {vdd}  287005n 0  308025n 0
+ 308030n {vdd}  331000n {vdd}  331005n 0  352025n 0
+ 352030n {vdd}  375000n {vdd}  375005n 0  396025n 0
+ 396030n {vdd}  419000n {vdd}  419005n 0  440025n 0
+ 440030n {vdd}  463000n {vdd}  463005n 0  484025n 0
+ 484030n {vdd}  507000n {vdd}  507005n 0  528025n 0
+ 528030n {vdd}  551000n {vdd}  551005n 0  572025n 0
+ 572030n {vdd}  595000n {vdd}  595005n 0  616025n 0
+ 616030n {vdd}  639000n {vdd}  639005n 0  660025n 0
+ 660030n {vdd}  683000n {vdd}  683005n 0  704025n 0
+ 704030n {vdd}  727000n {vdd}  727005n 0  748025n 0
+ 748030n {vdd}  771000n {vdd}  771005n 0  792025n 0
+ 792030n {vdd}  815000n {vdd}  815005n 0  836025n 0
+ 836030n {vdd}  859000n {vdd}  859005n 0  880025n 0
+ 880030n {vdd}  903000n {vdd}  903005n 0  924025n 0
+ 924030n {vdd}  947000n {vdd}  947005n 0  968025n 0
+ 968030n {vdd}  991000n {vdd}  991005n 0  1012025n 0
+ 1012030n {vdd}  1035000n {vdd}  1035005n 0  1056025n 0
+ 1056030n {vdd}  1079000n {vdd}  1079005n 0  1100025n 0
+ 1100030n {vdd}  1123000n {vdd}  1123005n 0  1144025n 0
+ 1144030n {vdd}  1167000n {vdd}  1167005n 0  1188025n 0
+ 1188030n {vdd}  1211000n {vdd}  1211005n 0  1232025n 0
+ 1232030n {vdd}  1255000n {vdd}  1255005n 0  1276025n 0
+ 1276030n {vdd}  1299000n {vdd}  1299005n 0  1320025n 0
+ 1320030n {vdd}  1343000n {vdd}  1343005n 0  1364025n 0
+ 1364030n {vdd}  1387000n {vdd}  1387005n 0  1408025n 0
+ 1408030n {vdd}  1431000n {vdd}  1431005n 0  1452025n 0
+ 1452030n {vdd}  1475000n {vdd}  1475005n 0  1496025n 0
+ 1496030n {vdd}  1519000n {vdd}  1519005n 0  1540025n 0
+ 1540030n {vdd}  1563000n {vdd}  1563005n 0  1584025n 0
+ 1584030n {vdd}  1607000n {vdd}  1607005n 0  1628025n 0
+ 1628030n {vdd}  1651000n {vdd}  1651005n 0  1672025n 0
+ 1672030n {vdd}  1695000n {vdd}  1695005n 0  1716025n 0
+ 1716030n {vdd}  1739000n {vdd}  1739005n 0  1760025n 0
+ 1760030n {vdd}  1783000n {vdd}  1783005n 0  1804025n 0
+ 1804030n {vdd}  1827000n {vdd}  1827005n 0  1848025n 0
+ 1848030n {vdd}  1871000n {vdd}  1871005n 0  1892025n 0
+ 1892030n {vdd}  1915000n {vdd}  1915005n 0  1936025n 0
+ 1936030n {vdd}  1959000n {vdd}  1959005n 0  1980025n 0
+ 1980030n {vdd}  2003000n {vdd}  2003005n 0  2024025n 0
+ 2024030n {vdd}  2047000n {vdd}  2047005n 0  2068025n 0
+ 2068030n {vdd}  2091000n {vdd}  2091005n 0  2112025n 0
+ 2112030n {vdd}  2135000n {vdd}  2135005n 0  2156025n 0
+ 2156030n {vdd}  2179000n {vdd}  2179005n 0  2200025n 0
+ 2200030n {vdd}  2223000n {vdd}  2223005n 0  2244025n 0
+ 2244030n {vdd}  2267000n {vdd}  2267005n 0  2288025n 0
+ 2288030n {vdd}  2311000n {vdd})
vpos_int_b pos_int_b 0 pwl(
+ 0 0  23000n 0  23005n {vdd}  44025n {vdd}
+ 44030n 0  67000n 0  67005n {vdd}  88025n {vdd}
+ 88030n 0  111000n 0  111005n {vdd}  132025n {vdd}
+ 132030n 0  155000n 0  155005n {vdd}  176025n {vdd}
+ 176030n 0  199000n 0  199005n {vdd}  220025n {vdd}
+ 220030n 0  243000n 0  243005n {vdd}  264025n {vdd}
+ 264030n 0  287000n 0  287005n {vdd}  308025n {vdd}
+ 308030n 0  331000n 0  331005n {vdd}  352025n {vdd}
+ 352030n 0  375000n 0  375005n {vdd}  396025n {vdd}
+ 396030n 0  419000n 0  419005n {vdd}  440025n {vdd}
+ 440030n 0  463000n 0  463005n {vdd}  484025n {vdd}
+ 484030n 0  507000n 0  507005n {vdd}  528025n {vdd}
+ 528030n 0  551000n 0  551005n {vdd}  572025n {vdd}
+ 572030n 0  595000n 0  595005n {vdd}  616025n {vdd}
+ 616030n 0  639000n 0  639005n {vdd}  660025n {vdd}
+ 660030n 0  683000n 0  683005n {vdd}  704025n {vdd}
+ 704030n 0  727000n 0  727005n {vdd}  748025n {vdd}
+ 748030n 0  771000n 0  771005n {vdd}  792025n {vdd}
+ 792030n 0  815000n 0  815005n {vdd}  836025n {vdd}
+ 836030n 0  859000n 0  859005n {vdd}  880025n {vdd}
+ 880030n 0  903000n 0  903005n {vdd}  924025n {vdd}
+ 924030n 0  947000n 0  947005n {vdd}  968025n {vdd}
+ 968030n 0  991000n 0  991005n {vdd}  1012025n {vdd}
+ 1012030n 0  1035000n 0  1035005n {vdd}  1056025n {vdd}
+ 1056030n 0  1079000n 0  1079005n {vdd}  1100025n {vdd}
+ 1100030n 0  1123000n 0  1123005n {vdd}  1144025n {vdd}
+ 1144030n 0  1167000n 0  1167005n {vdd}  1188025n {vdd}
+ 1188030n 0  1211000n 0  1211005n {vdd}  1232025n {vdd}
+ 1232030n 0  1255000n 0  1255005n {vdd}  1276025n {vdd}
+ 1276030n 0  1299000n 0  1299005n {vdd}  1320025n {vdd}
+ 1320030n 0  1343000n 0  1343005n {vdd}  1364025n {vdd}
+ 1364030n 0  1387000n 0  1387005n {vdd}  1408025n {vdd}
+ 1408030n 0  1431000n 0  1431005n {vdd}  1452025n {vdd}
+ 1452030n 0  1475000n 0  1475005n {vdd}  1496025n {vdd}
+ 1496030n 0  1519000n 0  1519005n {vdd}  1540025n {vdd}
+ 1540030n 0  1563000n 0  1563005n {vdd}  1584025n {vdd}
+ 1584030n 0  1607000n 0  1607005n {vdd}  1628025n {vdd}
+ 1628030n 0  1651000n 0  1651005n {vdd}  1672025n {vdd}
+ 1672030n 0  1695000n 0  1695005n {vdd}  1716025n {vdd}
+ 1716030n 0  1739000n 0  1739005n {vdd}  1760025n {vdd}
+ 1760030n 0  1783000n 0  1783005n {vdd}  1804025n {vdd}
+ 1804030n 0  1827000n 0  1827005n {vdd}  1848025n {vdd}
+ 1848030n 0  1871000n 0  1871005n {vdd}  1892025n {vdd}
+ 1892030n 0  1915000n 0  1915005n {vdd}  1936025n {vdd}
+ 1936030n 0  1959000n 0  1959005n {vdd}  1980025n {vdd}
+ 1980030n 0  2003000n 0  2003005n {vdd}  2024025n {vdd}
+ 2024030n 0  2047000n 0  2047005n {vdd}  2068025n {vdd}
+ 2068030n 0  2091000n 0  2091005n {vdd}  2112025n {vdd}
+ 2112030n 0  2135000n 0  2135005n {vdd}  2156025n {vdd}
+ 2156030n 0  2179000n 0  2179005n {vdd}  2200025n {vdd}
+ 2200030n 0  2223000n 0  2223005n {vdd}  2244025n {vdd}
+ 2244030n 0  2267000n 0  2267005n {vdd}  2288025n {vdd}
+ 2288030n 0  2311000n 0)
vneg_int neg_int 0 pwl(
+ 0 {vdd}  1000n {vdd}  1005n 0  22025n 0
+ 22030n {vdd}  45000n {vdd}  45005n 0  66025n 0
+ 66030n {vdd}  89000n {vdd}  89005n 0  110025n 0
+ 110030n {vdd}  133000n {vdd}  133005n 0  154025n 0
+ 154030n {vdd}  177000n {vdd}  177005n 0  198025n 0
+ 198030n {vdd}  221000n {vdd}  221005n 0  242025n 0
+ 242030n {vdd}  265000n {vdd}  265005n 0  286025n 0
+ 286030n {vdd}  309000n {vdd}  309005n 0  330025n 0
+ 330030n {vdd}  353000n {vdd}  353005n 0  374025n 0
+ 374030n {vdd}  397000n {vdd}  397005n 0  418025n 0
+ 418030n {vdd}  441000n {vdd}  441005n 0  462025n 0
+ 462030n {vdd}  485000n {vdd}  485005n 0  506025n 0
+ 506030n {vdd}  529000n {vdd}  529005n 0  550025n 0
+ 550030n {vdd}  573000n {vdd}  573005n 0  594025n 0
+ 594030n {vdd}  617000n {vdd}  617005n 0  638025n 0
+ 638030n {vdd}  661000n {vdd}  661005n 0  682025n 0
+ 682030n {vdd}  705000n {vdd}  705005n 0  726025n 0
+ 726030n {vdd}  749000n {vdd}  749005n 0  770025n 0
+ 770030n {vdd}  793000n {vdd}  793005n 0  814025n 0
+ 814030n {vdd}  837000n {vdd}  837005n 0  858025n 0
+ 858030n {vdd}  881000n {vdd}  881005n 0  902025n 0
+ 902030n {vdd}  925000n {vdd}  925005n 0  946025n 0
+ 946030n {vdd}  969000n {vdd}  969005n 0  990025n 0
+ 990030n {vdd}  1013000n {vdd}  1013005n 0  1034025n 0
+ 1034030n {vdd}  1057000n {vdd}  1057005n 0  1078025n 0
+ 1078030n {vdd}  1101000n {vdd}  1101005n 0  1122025n 0
+ 1122030n {vdd}  1145000n {vdd}  1145005n 0  1166025n 0
+ 1166030n {vdd}  1189000n {vdd}  1189005n 0  1210025n 0
+ 1210030n {vdd}  1233000n {vdd}  1233005n 0  1254025n 0
+ 1254030n {vdd}  1277000n {vdd}  1277005n 0  1298025n 0
+ 1298030n {vdd}  1321000n {vdd}  1321005n 0  1342025n 0
+ 1342030n {vdd}  1365000n {vdd}  1365005n 0  1386025n 0
+ 1386030n {vdd}  1409000n {vdd}  1409005n 0  1430025n 0
+ 1430030n {vdd}  1453000n {vdd}  1453005n 0  1474025n 0
+ 1474030n {vdd}  1497000n {vdd}  1497005n 0  1518025n 0
+ 1518030n {vdd}  1541000n {vdd}  1541005n 0  1562025n 0
+ 1562030n {vdd}  1585000n {vdd}  1585005n 0  1606025n 0
+ 1606030n {vdd}  1629000n {vdd}  1629005n 0  1650025n 0
+ 1650030n {vdd}  1673000n {vdd}  1673005n 0  1694025n 0
+ 1694030n {vdd}  1717000n {vdd}  1717005n 0  1738025n 0
+ 1738030n {vdd}  1761000n {vdd}  1761005n 0  1782025n 0
+ 1782030n {vdd}  1805000n {vdd}  1805005n 0  1826025n 0
+ 1826030n {vdd}  1849000n {vdd}  1849005n 0  1870025n 0
+ 1870030n {vdd}  1893000n {vdd}  1893005n 0  1914025n 0
+ 1914030n {vdd}  1937000n {vdd}  1937005n 0  1958025n 0
+ 1958030n {vdd}  1981000n {vdd}  1981005n 0  2002025n 0
+ 2002030n {vdd}  2025000n {vdd}  2025005n 0  2046025n 0
+ 2046030n {vdd}  2069000n {vdd}  2069005n 0  2090025n 0
+ 2090030n {vdd}  2113000n {vdd}  2113005n 0  2134025n 0
+ 2134030n {vdd}  2157000n {vdd}  2157005n 0  2178025n 0
+ 2178030n {vdd}  2201000n {vdd}  2201005n 0  2222025n 0
+ 2222030n {vdd}  2245000n {vdd}  2245005n 0  2266025n 0
+ 2266030n {vdd}  2289000n {vdd}  2289005n 0  2310025n 0
+ 2310030n {vdd}  2311000n {vdd})
vneg_int_b neg_int_b 0 pwl(
+ 0 0  1000n 0  1005n {vdd}  22025n {vdd}
+ 22030n 0  45000n 0  45005n {vdd}  66025n {vdd}
+ 66030n 0  89000n 0  89005n {vdd}  110025n {vdd}
+ 110030n 0  133000n 0  133005n {vdd}  154025n {vdd}
+ 154030n 0  177000n 0  177005n {vdd}  198025n {vdd}
+ 198030n 0  221000n 0  221005n {vdd}  242025n {vdd}
+ 242030n 0  265000n 0  265005n {vdd}  286025n {vdd}
+ 286030n 0  309000n 0  309005n {vdd}  330025n {vdd}
+ 330030n 0  353000n 0  353005n {vdd}  374025n {vdd}
+ 374030n 0  397000n 0  397005n {vdd}  418025n {vdd}
+ 418030n 0  441000n 0  441005n {vdd}  462025n {vdd}
+ 462030n 0  485000n 0  485005n {vdd}  506025n {vdd}
+ 506030n 0  529000n 0  529005n {vdd}  550025n {vdd}
+ 550030n 0  573000n 0  573005n {vdd}  594025n {vdd}
+ 594030n 0  617000n 0  617005n {vdd}  638025n {vdd}
+ 638030n 0  661000n 0  661005n {vdd}  682025n {vdd}
+ 682030n 0  705000n 0  705005n {vdd}  726025n {vdd}
+ 726030n 0  749000n 0  749005n {vdd}  770025n {vdd}
+ 770030n 0  793000n 0  793005n {vdd}  814025n {vdd}
+ 814030n 0  837000n 0  837005n {vdd}  858025n {vdd}
+ 858030n 0  881000n 0  881005n {vdd}  902025n {vdd}
+ 902030n 0  925000n 0  925005n {vdd}  946025n {vdd}
+ 946030n 0  969000n 0  969005n {vdd}  990025n {vdd}
+ 990030n 0  1013000n 0  1013005n {vdd}  1034025n {vdd}
+ 1034030n 0  1057000n 0  1057005n {vdd}  1078025n {vdd}
+ 1078030n 0  1101000n 0  1101005n {vdd}  1122025n {vdd}
+ 1122030n 0  1145000n 0  1145005n {vdd}  1166025n {vdd}
+ 1166030n 0  1189000n 0  1189005n {vdd}  1210025n {vdd}
+ 1210030n 0  1233000n 0  1233005n {vdd}  1254025n {vdd}
+ 1254030n 0  1277000n 0  1277005n {vdd}  1298025n {vdd}
+ 1298030n 0  1321000n 0  1321005n {vdd}  1342025n {vdd}
+ 1342030n 0  1365000n 0  1365005n {vdd}  1386025n {vdd}
+ 1386030n 0  1409000n 0  1409005n {vdd}  1430025n {vdd}
+ 1430030n 0  1453000n 0  1453005n {vdd}  1474025n {vdd}
+ 1474030n 0  1497000n 0  1497005n {vdd}  1518025n {vdd}
+ 1518030n 0  1541000n 0  1541005n {vdd}  1562025n {vdd}
+ 1562030n 0  1585000n 0  1585005n {vdd}  1606025n {vdd}
+ 1606030n 0  1629000n 0  1629005n {vdd}  1650025n {vdd}
+ 1650030n 0  1673000n 0  1673005n {vdd}  1694025n {vdd}
+ 1694030n 0  1717000n 0  1717005n {vdd}  1738025n {vdd}
+ 1738030n 0  1761000n 0  1761005n {vdd}  1782025n {vdd}
+ 1782030n 0  1805000n 0  1805005n {vdd}  1826025n {vdd}
+ 1826030n 0  1849000n 0  1849005n {vdd}  1870025n {vdd}
+ 1870030n 0  1893000n 0  1893005n {vdd}  1914025n {vdd}
+ 1914030n 0  1937000n 0  1937005n {vdd}  1958025n {vdd}
+ 1958030n 0  1981000n 0  1981005n {vdd}  2002025n {vdd}
+ 2002030n 0  2025000n 0  2025005n {vdd}  2046025n {vdd}
+ 2046030n 0  2069000n 0  2069005n {vdd}  2090025n {vdd}
+ 2090030n 0  2113000n 0  2113005n {vdd}  2134025n {vdd}
+ 2134030n 0  2157000n 0  2157005n {vdd}  2178025n {vdd}
+ 2178030n 0  2201000n 0  2201005n {vdd}  2222025n {vdd}
+ 2222030n 0  2245000n 0  2245005n {vdd}  2266025n {vdd}
+ 2266030n 0  2289000n 0  2289005n {vdd}  2310025n {vdd}
+ 2310030n 0  2311000n 0)
vsel1 sel1 0 pwl(
+ 0 {vdd}  11000n {vdd}  11005n 0  33025n 0
+ 33030n {vdd}  55000n {vdd}  55005n 0  77025n 0
+ 77030n {vdd}  99000n {vdd}  99005n 0  121025n 0
+ 121030n {vdd}  143000n {vdd}  143005n 0  165025n 0
+ 165030n {vdd}  187000n {vdd}  187005n 0  209025n 0
+ 209030n {vdd}  231000n {vdd}  231005n 0  253025n 0
+ 253030n {vdd}  275000n {vdd}  275005n 0  297025n 0
+ 297030n {vdd}  319000n {vdd}  319005n 0  341025n 0
+ 341030n {vdd}  363000n {vdd}  363005n 0  385025n 0
+ 385030n {vdd}  407000n {vdd}  407005n 0  429025n 0
+ 429030n {vdd}  451000n {vdd}  451005n 0  473025n 0
+ 473030n {vdd}  495000n {vdd}  495005n 0  517025n 0
+ 517030n {vdd}  539000n {vdd}  539005n 0  561025n 0
+ 561030n {vdd}  583000n {vdd}  583005n 0  605025n 0
+ 605030n {vdd}  627000n {vdd}  627005n 0  649025n 0
+ 649030n {vdd}  671000n {vdd}  671005n 0  693025n 0
+ 693030n {vdd}  715000n {vdd}  715005n 0  737025n 0
+ 737030n {vdd}  759000n {vdd}  759005n 0  781025n 0
+ 781030n {vdd}  803000n {vdd}  803005n 0  825025n 0
+ 825030n {vdd}  847000n {vdd}  847005n 0  869025n 0
+ 869030n {vdd}  891000n {vdd}  891005n 0  913025n 0
+ 913030n {vdd}  935000n {vdd}  935005n 0  957025n 0
+ 957030n {vdd}  979000n {vdd}  979005n 0  1001025n 0
+ 1001030n {vdd}  1023000n {vdd}  1023005n 0  1045025n 0
+ 1045030n {vdd}  1067000n {vdd}  1067005n 0  1089025n 0
+ 1089030n {vdd}  1111000n {vdd}  1111005n 0  1133025n 0
+ 1133030n {vdd}  1155000n {vdd}  1155005n 0  1177025n 0
+ 1177030n {vdd}  1199000n {vdd}  1199005n 0  1221025n 0
+ 1221030n {vdd}  1243000n {vdd}  1243005n 0  1265025n 0
+ 1265030n {vdd}  1287000n {vdd}  1287005n 0  1309025n 0
+ 1309030n {vdd}  1331000n {vdd}  1331005n 0  1353025n 0
+ 1353030n {vdd}  1375000n {vdd}  1375005n 0  1397025n 0
+ 1397030n {vdd}  1419000n {vdd}  1419005n 0  1441025n 0
+ 1441030n {vdd}  1463000n {vdd}  1463005n 0  1485025n 0
+ 1485030n {vdd}  1507000n {vdd}  1507005n 0  1529025n 0
+ 1529030n {vdd}  1551000n {vdd}  1551005n 0  1573025n 0
+ 1573030n {vdd}  1595000n {vdd}  1595005n 0  1617025n 0
+ 1617030n {vdd}  1639000n {vdd}  1639005n 0  1661025n 0
+ 1661030n {vdd}  1683000n {vdd}  1683005n 0  1705025n 0
+ 1705030n {vdd}  1727000n {vdd}  1727005n 0  1749025n 0
+ 1749030n {vdd}  1771000n {vdd}  1771005n 0  1793025n 0
+ 1793030n {vdd}  1815000n {vdd}  1815005n 0  1837025n 0
+ 1837030n {vdd}  1859000n {vdd}  1859005n 0  1881025n 0
+ 1881030n {vdd}  1903000n {vdd}  1903005n 0  1925025n 0
+ 1925030n {vdd}  1947000n {vdd}  1947005n 0  1969025n 0
+ 1969030n {vdd}  1991000n {vdd}  1991005n 0  2013025n 0
+ 2013030n {vdd}  2035000n {vdd}  2035005n 0  2057025n 0
+ 2057030n {vdd}  2079000n {vdd}  2079005n 0  2101025n 0
+ 2101030n {vdd}  2123000n {vdd}  2123005n 0  2145025n 0
+ 2145030n {vdd}  2167000n {vdd}  2167005n 0  2189025n 0
+ 2189030n {vdd}  2211000n {vdd}  2211005n 0  2233025n 0
+ 2233030n {vdd}  2255000n {vdd}  2255005n 0  2277025n 0
+ 2277030n {vdd}  2299000n {vdd}  2299005n 0  2311000n 0)
vsel1_b sel1_b 0 pwl(
+ 0 0  11000n 0  11005n {vdd}  33025n {vdd}
+ 33030n 0  55000n 0  55005n {vdd}  77025n {vdd}
+ 77030n 0  99000n 0  99005n {vdd}  121025n {vdd}
+ 121030n 0  143000n 0  143005n {vdd}  165025n {vdd}
+ 165030n 0  187000n 0  187005n {vdd}  209025n {vdd}
+ 209030n 0  231000n 0  231005n {vdd}  253025n {vdd}
+ 253030n 0  275000n 0  275005n {vdd}  297025n {vdd}
+ 297030n 0  319000n 0  319005n {vdd}  341025n {vdd}
+ 341030n 0  363000n 0  363005n {vdd}  385025n {vdd}
+ 385030n 0  407000n 0  407005n {vdd}  429025n {vdd}
+ 429030n 0  451000n 0  451005n {vdd}  473025n {vdd}
+ 473030n 0  495000n 0  495005n {vdd}  517025n {vdd}
+ 517030n 0  539000n 0  539005n {vdd}  561025n {vdd}
+ 561030n 0  583000n 0  583005n {vdd}  605025n {vdd}
+ 605030n 0  627000n 0  627005n {vdd}  649025n {vdd}
+ 649030n 0  671000n 0  671005n {vdd}  693025n {vdd}
+ 693030n 0  715000n 0  715005n {vdd}  737025n {vdd}
+ 737030n 0  759000n 0  759005n {vdd}  781025n {vdd}
+ 781030n 0  803000n 0  803005n {vdd}  825025n {vdd}
+ 825030n 0  847000n 0  847005n {vdd}  869025n {vdd}
+ 869030n 0  891000n 0  891005n {vdd}  913025n {vdd}
+ 913030n 0  935000n 0  935005n {vdd}  957025n {vdd}
+ 957030n 0  979000n 0  979005n {vdd}  1001025n {vdd}
+ 1001030n 0  1023000n 0  1023005n {vdd}  1045025n {vdd}
+ 1045030n 0  1067000n 0  1067005n {vdd}  1089025n {vdd}
+ 1089030n 0  1111000n 0  1111005n {vdd}  1133025n {vdd}
+ 1133030n 0  1155000n 0  1155005n {vdd}  1177025n {vdd}
+ 1177030n 0  1199000n 0  1199005n {vdd}  1221025n {vdd}
+ 1221030n 0  1243000n 0  1243005n {vdd}  1265025n {vdd}
+ 1265030n 0  1287000n 0  1287005n {vdd}  1309025n {vdd}
+ 1309030n 0  1331000n 0  1331005n {vdd}  1353025n {vdd}
+ 1353030n 0  1375000n 0  1375005n {vdd}  1397025n {vdd}
+ 1397030n 0  1419000n 0  1419005n {vdd}  1441025n {vdd}
+ 1441030n 0  1463000n 0  1463005n {vdd}  1485025n {vdd}
+ 1485030n 0  1507000n 0  1507005n {vdd}  1529025n {vdd}
+ 1529030n 0  1551000n 0  1551005n {vdd}  1573025n {vdd}
+ 1573030n 0  1595000n 0  1595005n {vdd}  1617025n {vdd}
+ 1617030n 0  1639000n 0  1639005n {vdd}  1661025n {vdd}
+ 1661030n 0  1683000n 0  1683005n {vdd}  1705025n {vdd}
+ 1705030n 0  1727000n 0  1727005n {vdd}  1749025n {vdd}
+ 1749030n 0  1771000n 0  1771005n {vdd}  1793025n {vdd}
+ 1793030n 0  1815000n 0  1815005n {vdd}  1837025n {vdd}
+ 1837030n 0  1859000n 0  1859005n {vdd}  1881025n {vdd}
+ 1881030n 0  1903000n 0  1903005n {vdd}  1925025n {vdd}
+ 1925030n 0  1947000n 0  1947005n {vdd}  1969025n {vdd}
+ 1969030n 0  1991000n 0  1991005n {vdd}  2013025n {vdd}
+ 2013030n 0  2035000n 0  2035005n {vdd}  2057025n {vdd}
+ 2057030n 0  2079000n 0  2079005n {vdd}  2101025n {vdd}
+ 2101030n 0  2123000n 0  2123005n {vdd}  2145025n {vdd}
+ 2145030n 0  2167000n 0  2167005n {vdd}  2189025n {vdd}
+ 2189030n 0  2211000n 0  2211005n {vdd}  2233025n {vdd}
+ 2233030n 0  2255000n 0  2255005n {vdd}  2277025n {vdd}
+ 2277030n 0  2299000n 0  2299005n {vdd}  2311000n {vdd})
vsel2 sel2 0 pwl(
+ 0 {vdd}  1000n {vdd}  1005n 0  11025n 0
+ 11030n {vdd}  33000n {vdd}  33005n 0  55025n 0
+ 55030n {vdd}  77000n {vdd}  77005n 0  99025n 0
+ 99030n {vdd}  121000n {vdd}  121005n 0  143025n 0
+ 143030n {vdd}  165000n {vdd}  165005n 0  187025n 0
+ 187030n {vdd}  209000n {vdd}  209005n 0  231025n 0
+ 231030n {vdd}  253000n {vdd}  253005n 0  275025n 0
+ 275030n {vdd}  297000n {vdd}  297005n 0  319025n 0
+ 319030n {vdd}  341000n {vdd}  341005n 0  363025n 0
+ 363030n {vdd}  385000n {vdd}  385005n 0  407025n 0
+ 407030n {vdd}  429000n {vdd}  429005n 0  451025n 0
+ 451030n {vdd}  473000n {vdd}  473005n 0  495025n 0
+ 495030n {vdd}  517000n {vdd}  517005n 0  539025n 0
+ 539030n {vdd}  561000n {vdd}  561005n 0  583025n 0
+ 583030n {vdd}  605000n {vdd}  605005n 0  627025n 0
+ 627030n {vdd}  649000n {vdd}  649005n 0  671025n 0
+ 671030n {vdd}  693000n {vdd}  693005n 0  715025n 0
+ 715030n {vdd}  737000n {vdd}  737005n 0  759025n 0
+ 759030n {vdd}  781000n {vdd}  781005n 0  803025n 0
+ 803030n {vdd}  825000n {vdd}  825005n 0  847025n 0
+ 847030n {vdd}  869000n {vdd}  869005n 0  891025n 0
+ 891030n {vdd}  913000n {vdd}  913005n 0  935025n 0
+ 935030n {vdd}  957000n {vdd}  957005n 0  979025n 0
+ 979030n {vdd}  1001000n {vdd}  1001005n 0  1023025n 0
+ 1023030n {vdd}  1045000n {vdd}  1045005n 0  1067025n 0
+ 1067030n {vdd}  1089000n {vdd}  1089005n 0  1111025n 0
+ 1111030n {vdd}  1133000n {vdd}  1133005n 0  1155025n 0
+ 1155030n {vdd}  1177000n {vdd}  1177005n 0  1199025n 0
+ 1199030n {vdd}  1221000n {vdd}  1221005n 0  1243025n 0
+ 1243030n {vdd}  1265000n {vdd}  1265005n 0  1287025n 0
+ 1287030n {vdd}  1309000n {vdd}  1309005n 0  1331025n 0
+ 1331030n {vdd}  1353000n {vdd}  1353005n 0  1375025n 0
+ 1375030n {vdd}  1397000n {vdd}  1397005n 0  1419025n 0
+ 1419030n {vdd}  1441000n {vdd}  1441005n 0  1463025n 0
+ 1463030n {vdd}  1485000n {vdd}  1485005n 0  1507025n 0
+ 1507030n {vdd}  1529000n {vdd}  1529005n 0  1551025n 0
+ 1551030n {vdd}  1573000n {vdd}  1573005n 0  1595025n 0
+ 1595030n {vdd}  1617000n {vdd}  1617005n 0  1639025n 0
+ 1639030n {vdd}  1661000n {vdd}  1661005n 0  1683025n 0
+ 1683030n {vdd}  1705000n {vdd}  1705005n 0  1727025n 0
+ 1727030n {vdd}  1749000n {vdd}  1749005n 0  1771025n 0
+ 1771030n {vdd}  1793000n {vdd}  1793005n 0  1815025n 0
+ 1815030n {vdd}  1837000n {vdd}  1837005n 0  1859025n 0
+ 1859030n {vdd}  1881000n {vdd}  1881005n 0  1903025n 0
+ 1903030n {vdd}  1925000n {vdd}  1925005n 0  1947025n 0
+ 1947030n {vdd}  1969000n {vdd}  1969005n 0  1991025n 0
+ 1991030n {vdd}  2013000n {vdd}  2013005n 0  2035025n 0
+ 2035030n {vdd}  2057000n {vdd}  2057005n 0  2079025n 0
+ 2079030n {vdd}  2101000n {vdd}  2101005n 0  2123025n 0
+ 2123030n {vdd}  2145000n {vdd}  2145005n 0  2167025n 0
+ 2167030n {vdd}  2189000n {vdd}  2189005n 0  2211025n 0
+ 2211030n {vdd}  2233000n {vdd}  2233005n 0  2255025n 0
+ 2255030n {vdd}  2277000n {vdd}  2277005n 0  2299025n 0
+ 2299030n {vdd}  2311000n {vdd})
vsel2_b sel2_b 0 pwl(
+ 0 0  1000n 0  1005n {vdd}  11025n {vdd}
+ 11030n 0  33000n 0  33005n {vdd}  55025n {vdd}
+ 55030n 0  77000n 0  77005n {vdd}  99025n {vdd}
+ 99030n 0  121000n 0  121005n {vdd}  143025n {vdd}
+ 143030n 0  165000n 0  165005n {vdd}  187025n {vdd}
+ 187030n 0  209000n 0  209005n {vdd}  231025n {vdd}
+ 231030n 0  253000n 0  253005n {vdd}  275025n {vdd}
+ 275030n 0  297000n 0  297005n {vdd}  319025n {vdd}
+ 319030n 0  341000n 0  341005n {vdd}  363025n {vdd}
+ 363030n 0  385000n 0  385005n {vdd}  407025n {vdd}
+ 407030n 0  429000n 0  429005n {vdd}  451025n {vdd}
+ 451030n 0  473000n 0  473005n {vdd}  495025n {vdd}
+ 495030n 0  517000n 0  517005n {vdd}  539025n {vdd}
+ 539030n 0  561000n 0  561005n {vdd}  583025n {vdd}
+ 583030n 0  605000n 0  605005n {vdd}  627025n {vdd}
+ 627030n 0  649000n 0  649005n {vdd}  671025n {vdd}
+ 671030n 0  693000n 0  693005n {vdd}  715025n {vdd}
+ 715030n 0  737000n 0  737005n {vdd}  759025n {vdd}
+ 759030n 0  781000n 0  781005n {vdd}  803025n {vdd}
+ 803030n 0  825000n 0  825005n {vdd}  847025n {vdd}
+ 847030n 0  869000n 0  869005n {vdd}  891025n {vdd}
+ 891030n 0  913000n 0  913005n {vdd}  935025n {vdd}
+ 935030n 0  957000n 0  957005n {vdd}  979025n {vdd}
+ 979030n 0  1001000n 0  1001005n {vdd}  1023025n {vdd}
+ 1023030n 0  1045000n 0  1045005n {vdd}  1067025n {vdd}
+ 1067030n 0  1089000n 0  1089005n {vdd}  1111025n {vdd}
+ 1111030n 0  1133000n 0  1133005n {vdd}  1155025n {vdd}
+ 1155030n 0  1177000n 0  1177005n {vdd}  1199025n {vdd}
+ 1199030n 0  1221000n 0  1221005n {vdd}  1243025n {vdd}
+ 1243030n 0  1265000n 0  1265005n {vdd}  1287025n {vdd}
+ 1287030n 0  1309000n 0  1309005n {vdd}  1331025n {vdd}
+ 1331030n 0  1353000n 0  1353005n {vdd}  1375025n {vdd}
+ 1375030n 0  1397000n 0  1397005n {vdd}  1419025n {vdd}
+ 1419030n 0  1441000n 0  1441005n {vdd}  1463025n {vdd}
+ 1463030n 0  1485000n 0  1485005n {vdd}  1507025n {vdd}
+ 1507030n 0  1529000n 0  1529005n {vdd}  1551025n {vdd}
+ 1551030n 0  1573000n 0  1573005n {vdd}  1595025n {vdd}
+ 1595030n 0  1617000n 0  1617005n {vdd}  1639025n {vdd}
+ 1639030n 0  1661000n 0  1661005n {vdd}  1683025n {vdd}
+ 1683030n 0  1705000n 0  1705005n {vdd}  1727025n {vdd}
+ 1727030n 0  1749000n 0  1749005n {vdd}  1771025n {vdd}
+ 1771030n 0  1793000n 0  1793005n {vdd}  1815025n {vdd}
+ 1815030n 0  1837000n 0  1837005n {vdd}  1859025n {vdd}
+ 1859030n 0  1881000n 0  1881005n {vdd}  1903025n {vdd}
+ 1903030n 0  1925000n 0  1925005n {vdd}  1947025n {vdd}
+ 1947030n 0  1969000n 0  1969005n {vdd}  1991025n {vdd}
+ 1991030n 0  2013000n 0  2013005n {vdd}  2035025n {vdd}
+ 2035030n 0  2057000n 0  2057005n {vdd}  2079025n {vdd}
+ 2079030n 0  2101000n 0  2101005n {vdd}  2123025n {vdd}
+ 2123030n 0  2145000n 0  2145005n {vdd}  2167025n {vdd}
+ 2167030n 0  2189000n 0  2189005n {vdd}  2211025n {vdd}
+ 2211030n 0  2233000n 0  2233005n {vdd}  2255025n {vdd}
+ 2255030n 0  2277000n 0  2277005n {vdd}  2299025n {vdd}
+ 2299030n 0  2311000n 0)
vpd_en pd_en 0 pwl(
+ 0 {vdd}  21000n {vdd}  21005n 0  22025n 0
+ 22030n {vdd}  43000n {vdd}  43005n 0  44025n 0
+ 44030n {vdd}  65000n {vdd}  65005n 0  66025n 0
+ 66030n {vdd}  87000n {vdd}  87005n 0  88025n 0
+ 88030n {vdd}  109000n {vdd}  109005n 0  110025n 0
+ 110030n {vdd}  131000n {vdd}  131005n 0  132025n 0
+ 132030n {vdd}  153000n {vdd}  153005n 0  154025n 0
+ 154030n {vdd}  175000n {vdd}  175005n 0  176025n 0
+ 176030n {vdd}  197000n {vdd}  197005n 0  198025n 0
+ 198030n {vdd}  219000n {vdd}  219005n 0  220025n 0
+ 220030n {vdd}  241000n {vdd}  241005n 0  242025n 0
+ 242030n {vdd}  263000n {vdd}  263005n 0  264025n 0
+ 264030n {vdd}  285000n {vdd}  285005n 0  286025n 0
+ 286030n {vdd}  307000n {vdd}  307005n 0  308025n 0
+ 308030n {vdd}  329000n {vdd}  329005n 0  330025n 0
+ 330030n {vdd}  351000n {vdd}  351005n 0  352025n 0
+ 352030n {vdd}  373000n {vdd}  373005n 0  374025n 0
+ 374030n {vdd}  395000n {vdd}  395005n 0  396025n 0
+ 396030n {vdd}  417000n {vdd}  417005n 0  418025n 0
+ 418030n {vdd}  439000n {vdd}  439005n 0  440025n 0
+ 440030n {vdd}  461000n {vdd}  461005n 0  462025n 0
+ 462030n {vdd}  483000n {vdd}  483005n 0  484025n 0
+ 484030n {vdd}  505000n {vdd}  505005n 0  506025n 0
+ 506030n {vdd}  527000n {vdd}  527005n 0  528025n 0
+ 528030n {vdd}  549000n {vdd}  549005n 0  550025n 0
+ 550030n {vdd}  571000n {vdd}  571005n 0  572025n 0
+ 572030n {vdd}  593000n {vdd}  593005n 0  594025n 0
+ 594030n {vdd}  615000n {vdd}  615005n 0  616025n 0
+ 616030n {vdd}  637000n {vdd}  637005n 0  638025n 0
+ 638030n {vdd}  659000n {vdd}  659005n 0  660025n 0
+ 660030n {vdd}  681000n {vdd}  681005n 0  682025n 0
+ 682030n {vdd}  703000n {vdd}  703005n 0  704025n 0
+ 704030n {vdd}  725000n {vdd}  725005n 0  726025n 0
+ 726030n {vdd}  747000n {vdd}  747005n 0  748025n 0
+ 748030n {vdd}  769000n {vdd}  769005n 0  770025n 0
+ 770030n {vdd}  791000n {vdd}  791005n 0  792025n 0
+ 792030n {vdd}  813000n {vdd}  813005n 0  814025n 0
+ 814030n {vdd}  835000n {vdd}  835005n 0  836025n 0
+ 836030n {vdd}  857000n {vdd}  857005n 0  858025n 0
+ 858030n {vdd}  879000n {vdd}  879005n 0  880025n 0
+ 880030n {vdd}  901000n {vdd}  901005n 0  902025n 0
+ 902030n {vdd}  923000n {vdd}  923005n 0  924025n 0
+ 924030n {vdd}  945000n {vdd}  945005n 0  946025n 0
+ 946030n {vdd}  967000n {vdd}  967005n 0  968025n 0
+ 968030n {vdd}  989000n {vdd}  989005n 0  990025n 0
+ 990030n {vdd}  1011000n {vdd}  1011005n 0  1012025n 0
+ 1012030n {vdd}  1033000n {vdd}  1033005n 0  1034025n 0
+ 1034030n {vdd}  1055000n {vdd}  1055005n 0  1056025n 0
+ 1056030n {vdd}  1077000n {vdd}  1077005n 0  1078025n 0
+ 1078030n {vdd}  1099000n {vdd}  1099005n 0  1100025n 0
+ 1100030n {vdd}  1121000n {vdd}  1121005n 0  1122025n 0
+ 1122030n {vdd}  1143000n {vdd}  1143005n 0  1144025n 0
+ 1144030n {vdd}  1165000n {vdd}  1165005n 0  1166025n 0
+ 1166030n {vdd}  1187000n {vdd}  1187005n 0  1188025n 0
+ 1188030n {vdd}  1209000n {vdd}  1209005n 0  1210025n 0
+ 1210030n {vdd}  1231000n {vdd}  1231005n 0  1232025n 0
+ 1232030n {vdd}  1253000n {vdd}  1253005n 0  1254025n 0
+ 1254030n {vdd}  1275000n {vdd}  1275005n 0  1276025n 0
+ 1276030n {vdd}  1297000n {vdd}  1297005n 0  1298025n 0
+ 1298030n {vdd}  1319000n {vdd}  1319005n 0  1320025n 0
+ 1320030n {vdd}  1341000n {vdd}  1341005n 0  1342025n 0
+ 1342030n {vdd}  1363000n {vdd}  1363005n 0  1364025n 0
+ 1364030n {vdd}  1385000n {vdd}  1385005n 0  1386025n 0
+ 1386030n {vdd}  1407000n {vdd}  1407005n 0  1408025n 0
+ 1408030n {vdd}  1429000n {vdd}  1429005n 0  1430025n 0
+ 1430030n {vdd}  1451000n {vdd}  1451005n 0  1452025n 0
+ 1452030n {vdd}  1473000n {vdd}  1473005n 0  1474025n 0
+ 1474030n {vdd}  1495000n {vdd}  1495005n 0  1496025n 0
+ 1496030n {vdd}  1517000n {vdd}  1517005n 0  1518025n 0
+ 1518030n {vdd}  1539000n {vdd}  1539005n 0  1540025n 0
+ 1540030n {vdd}  1561000n {vdd}  1561005n 0  1562025n 0
+ 1562030n {vdd}  1583000n {vdd}  1583005n 0  1584025n 0
+ 1584030n {vdd}  1605000n {vdd}  1605005n 0  1606025n 0
+ 1606030n {vdd}  1627000n {vdd}  1627005n 0  1628025n 0
+ 1628030n {vdd}  1649000n {vdd}  1649005n 0  1650025n 0
+ 1650030n {vdd}  1671000n {vdd}  1671005n 0  1672025n 0
+ 1672030n {vdd}  1693000n {vdd}  1693005n 0  1694025n 0
+ 1694030n {vdd}  1715000n {vdd}  1715005n 0  1716025n 0
+ 1716030n {vdd}  1737000n {vdd}  1737005n 0  1738025n 0
+ 1738030n {vdd}  1759000n {vdd}  1759005n 0  1760025n 0
+ 1760030n {vdd}  1781000n {vdd}  1781005n 0  1782025n 0
+ 1782030n {vdd}  1803000n {vdd}  1803005n 0  1804025n 0
+ 1804030n {vdd}  1825000n {vdd}  1825005n 0  1826025n 0
+ 1826030n {vdd}  1847000n {vdd}  1847005n 0  1848025n 0
+ 1848030n {vdd}  1869000n {vdd}  1869005n 0  1870025n 0
+ 1870030n {vdd}  1891000n {vdd}  1891005n 0  1892025n 0
+ 1892030n {vdd}  1913000n {vdd}  1913005n 0  1914025n 0
+ 1914030n {vdd}  1935000n {vdd}  1935005n 0  1936025n 0
+ 1936030n {vdd}  1957000n {vdd}  1957005n 0  1958025n 0
+ 1958030n {vdd}  1979000n {vdd}  1979005n 0  1980025n 0
+ 1980030n {vdd}  2001000n {vdd}  2001005n 0  2002025n 0
+ 2002030n {vdd}  2023000n {vdd}  2023005n 0  2024025n 0
+ 2024030n {vdd}  2045000n {vdd}  2045005n 0  2046025n 0
+ 2046030n {vdd}  2067000n {vdd}  2067005n 0  2068025n 0
+ 2068030n {vdd}  2089000n {vdd}  2089005n 0  2090025n 0
+ 2090030n {vdd}  2111000n {vdd}  2111005n 0  2112025n 0
+ 2112030n {vdd}  2133000n {vdd}  2133005n 0  2134025n 0
+ 2134030n {vdd}  2155000n {vdd}  2155005n 0  2156025n 0
+ 2156030n {vdd}  2177000n {vdd}  2177005n 0  2178025n 0
+ 2178030n {vdd}  2199000n {vdd}  2199005n 0  2200025n 0
+ 2200030n {vdd}  2221000n {vdd}  2221005n 0  2222025n 0
+ 2222030n {vdd}  2243000n {vdd}  2243005n 0  2244025n 0
+ 2244030n {vdd}  2265000n {vdd}  2265005n 0  2266025n 0
+ 2266030n {vdd}  2287000n {vdd}  2287005n 0  2288025n 0
+ 2288030n {vdd}  2309000n {vdd}  2309005n 0  2310025n 0
+ 2310030n {vdd}  2311000n {vdd})
vpd_en_b pd_en_b 0 pwl(
+ 0 0  21000n 0  21005n {vdd}  22025n {vdd}
+ 22030n 0  43000n 0  43005n {vdd}  44025n {vdd}
+ 44030n 0  65000n 0  65005n {vdd}  66025n {vdd}
+ 66030n 0  87000n 0  87005n {vdd}  88025n {vdd}
+ 88030n 0  109000n 0  109005n {vdd}  110025n {vdd}
+ 110030n 0  131000n 0  131005n {vdd}  132025n {vdd}
+ 132030n 0  153000n 0  153005n {vdd}  154025n {vdd}
+ 154030n 0  175000n 0  175005n {vdd}  176025n {vdd}
+ 176030n 0  197000n 0  197005n {vdd}  198025n {vdd}
+ 198030n 0  219000n 0  219005n {vdd}  220025n {vdd}
+ 220030n 0  241000n 0  241005n {vdd}  242025n {vdd}
+ 242030n 0  263000n 0  263005n {vdd}  264025n {vdd}
+ 264030n 0  285000n 0  285005n {vdd}  286025n {vdd}
+ 286030n 0  307000n 0  307005n {vdd}  308025n {vdd}
+ 308030n 0  329000n 0  329005n {vdd}  330025n {vdd}
+ 330030n 0  351000n 0  351005n {vdd}  352025n {vdd}
+ 352030n 0  373000n 0  373005n {vdd}  374025n {vdd}
+ 374030n 0  395000n 0  395005n {vdd}  396025n {vdd}
+ 396030n 0  417000n 0  417005n {vdd}  418025n {vdd}
+ 418030n 0  439000n 0  439005n {vdd}  440025n {vdd}
+ 440030n 0  461000n 0  461005n {vdd}  462025n {vdd}
+ 462030n 0  483000n 0  483005n {vdd}  484025n {vdd}
+ 484030n 0  505000n 0  505005n {vdd}  506025n {vdd}
+ 506030n 0  527000n 0  527005n {vdd}  528025n {vdd}
+ 528030n 0  549000n 0  549005n {vdd}  550025n {vdd}
+ 550030n 0  571000n 0  571005n {vdd}  572025n {vdd}
+ 572030n 0  593000n 0  593005n {vdd}  594025n {vdd}
+ 594030n 0  615000n 0  615005n {vdd}  616025n {vdd}
+ 616030n 0  637000n 0  637005n {vdd}  638025n {vdd}
+ 638030n 0  659000n 0  659005n {vdd}  660025n {vdd}
+ 660030n 0  681000n 0  681005n {vdd}  682025n {vdd}
+ 682030n 0  703000n 0  703005n {vdd}  704025n {vdd}
+ 704030n 0  725000n 0  725005n {vdd}  726025n {vdd}
+ 726030n 0  747000n 0  747005n {vdd}  748025n {vdd}
+ 748030n 0  769000n 0  769005n {vdd}  770025n {vdd}
+ 770030n 0  791000n 0  791005n {vdd}  792025n {vdd}
+ 792030n 0  813000n 0  813005n {vdd}  814025n {vdd}
+ 814030n 0  835000n 0  835005n {vdd}  836025n {vdd}
+ 836030n 0  857000n 0  857005n {vdd}  858025n {vdd}
+ 858030n 0  879000n 0  879005n {vdd}  880025n {vdd}
+ 880030n 0  901000n 0  901005n {vdd}  902025n {vdd}
+ 902030n 0  923000n 0  923005n {vdd}  924025n {vdd}
+ 924030n 0  945000n 0  945005n {vdd}  946025n {vdd}
+ 946030n 0  967000n 0  967005n {vdd}  968025n {vdd}
+ 968030n 0  989000n 0  989005n {vdd}  990025n {vdd}
+ 990030n 0  1011000n 0  1011005n {vdd}  1012025n {vdd}
+ 1012030n 0  1033000n 0  1033005n {vdd}  1034025n {vdd}
+ 1034030n 0  1055000n 0  1055005n {vdd}  1056025n {vdd}
+ 1056030n 0  1077000n 0  1077005n {vdd}  1078025n {vdd}
+ 1078030n 0  1099000n 0  1099005n {vdd}  1100025n {vdd}
+ 1100030n 0  1121000n 0  1121005n {vdd}  1122025n {vdd}
+ 1122030n 0  1143000n 0  1143005n {vdd}  1144025n {vdd}
+ 1144030n 0  1165000n 0  1165005n {vdd}  1166025n {vdd}
+ 1166030n 0  1187000n 0  1187005n {vdd}  1188025n {vdd}
+ 1188030n 0  1209000n 0  1209005n {vdd}  1210025n {vdd}
+ 1210030n 0  1231000n 0  1231005n {vdd}  1232025n {vdd}
+ 1232030n 0  1253000n 0  1253005n {vdd}  1254025n {vdd}
+ 1254030n 0  1275000n 0  1275005n {vdd}  1276025n {vdd}
+ 1276030n 0  1297000n 0  1297005n {vdd}  1298025n {vdd}
+ 1298030n 0  1319000n 0  1319005n {vdd}  1320025n {vdd}
+ 1320030n 0  1341000n 0  1341005n {vdd}  1342025n {vdd}
+ 1342030n 0  1363000n 0  1363005n {vdd}  1364025n {vdd}
+ 1364030n 0  1385000n 0  1385005n {vdd}  1386025n {vdd}
+ 1386030n 0  1407000n 0  1407005n {vdd}  1408025n {vdd}
+ 1408030n 0  1429000n 0  1429005n {vdd}  1430025n {vdd}
+ 1430030n 0  1451000n 0  1451005n {vdd}  1452025n {vdd}
+ 1452030n 0  1473000n 0  1473005n {vdd}  1474025n {vdd}
+ 1474030n 0  1495000n 0  1495005n {vdd}  1496025n {vdd}
+ 1496030n 0  1517000n 0  1517005n {vdd}  1518025n {vdd}
+ 1518030n 0  1539000n 0  1539005n {vdd}  1540025n {vdd}
+ 1540030n 0  1561000n 0  1561005n {vdd}  1562025n {vdd}
+ 1562030n 0  1583000n 0  1583005n {vdd}  1584025n {vdd}
+ 1584030n 0  1605000n 0  1605005n {vdd}  1606025n {vdd}
+ 1606030n 0  1627000n 0  1627005n {vdd}  1628025n {vdd}
+ 1628030n 0  1649000n 0  1649005n {vdd}  1650025n {vdd}
+ 1650030n 0  1671000n 0  1671005n {vdd}  1672025n {vdd}
+ 1672030n 0  1693000n 0  1693005n {vdd}  1694025n {vdd}
+ 1694030n 0  1715000n 0  1715005n {vdd}  1716025n {vdd}
+ 1716030n 0  1737000n 0  1737005n {vdd}  1738025n {vdd}
+ 1738030n 0  1759000n 0  1759005n {vdd}  1760025n {vdd}
+ 1760030n 0  1781000n 0  1781005n {vdd}  1782025n {vdd}
+ 1782030n 0  1803000n 0  1803005n {vdd}  1804025n {vdd}
+ 1804030n 0  1825000n 0  1825005n {vdd}  1826025n {vdd}
+ 1826030n 0  1847000n 0  1847005n {vdd}  1848025n {vdd}
+ 1848030n 0  1869000n 0  1869005n {vdd}  1870025n {vdd}
+ 1870030n 0  1891000n 0  1891005n {vdd}  1892025n {vdd}
+ 1892030n 0  1913000n 0  1913005n {vdd}  1914025n {vdd}
+ 1914030n 0  1935000n 0  1935005n {vdd}  1936025n {vdd}
+ 1936030n 0  1957000n 0  1957005n {vdd}  1958025n {vdd}
+ 1958030n 0  1979000n 0  1979005n {vdd}  1980025n {vdd}
+ 1980030n 0  2001000n 0  2001005n {vdd}  2002025n {vdd}
+ 2002030n 0  2023000n 0  2023005n {vdd}  2024025n {vdd}
+ 2024030n 0  2045000n 0  2045005n {vdd}  2046025n {vdd}
+ 2046030n 0  2067000n 0  2067005n {vdd}  2068025n {vdd}
+ 2068030n 0  2089000n 0  2089005n {vdd}  2090025n {vdd}
+ 2090030n 0  2111000n 0  2111005n {vdd}  2112025n {vdd}
+ 2112030n 0  2133000n 0  2133005n {vdd}  2134025n {vdd}
+ 2134030n 0  2155000n 0  2155005n {vdd}  2156025n {vdd}
+ 2156030n 0  2177000n 0  2177005n {vdd}  2178025n {vdd}
+ 2178030n 0  2199000n 0  2199005n {vdd}  2200025n {vdd}
+ 2200030n 0  2221000n 0  2221005n {vdd}  2222025n {vdd}
+ 2222030n 0  2243000n 0  2243005n {vdd}  2244025n {vdd}
+ 2244030n 0  2265000n 0  2265005n {vdd}  2266025n {vdd}
+ 2266030n 0  2287000n 0  2287005n {vdd}  2288025n {vdd}
+ 2288030n 0  2309000n 0  2309005n {vdd}  2310025n {vdd}
+ 2310030n 0  2311000n 0)

* Draw the photocurrent out of the photodiode node
ipd pd 0 pwl(
+ 0 {0}  23000n {0}  23005n {ipd_full}  45000n {ipd_full}
+ 45005n {0}  67000n {0}  67005n {0}  89000n {0}
+ 89005n {ipd_full}  111000n {ipd_full}  111005n {0}  133000n {0}
+ 133005n {ipd_level}  155000n {ipd_level}  155005n {ipd_level + ipd_high}  177000n {ipd_level + ipd_high}
+ 177005n {ipd_level + ipd_high + ipd_low}  199000n {ipd_level + ipd_high + ipd_low}  199005n {ipd_level}  221000n {ipd_level}
+ 221005n {ipd_level + ipd_high}  243000n {ipd_level + ipd_high}  243005n {ipd_level + ipd_high + ipd_low}  265000n {ipd_level + ipd_high + ipd_low}
+ 265005n {ipd_level}  287000n {ipd_level}  287005n {ipd_level + 0.5*ipd_high + 0.5*ipd_low}  309000n {ipd_level + 0.5*ipd_high + 0.5*ipd_low}
+ 309005n {ipd_level + ipd_high + ipd_low}  331000n {ipd_level + ipd_high + ipd_low}  331005n {ipd_level}  353000n {ipd_level}
+ 353005n {ipd_level + 0.5416666666666666*ipd_high + 0.4583333333333333*ipd_low}  375000n {ipd_level + 0.5416666666666666*ipd_high + 0.4583333333333333*ipd_low}  375005n {ipd_level + ipd_high + ipd_low}  397000n {ipd_level + ipd_high + ipd_low}
+ 397005n {ipd_level}  419000n {ipd_level}  419005n {ipd_level + 0.5416666666666666*ipd_high + 0.4583333333333333*ipd_low}  441000n {ipd_level + 0.5416666666666666*ipd_high + 0.4583333333333333*ipd_low}
+ 441005n {ipd_level + ipd_high + ipd_low}  463000n {ipd_level + ipd_high + ipd_low}  463005n {ipd_level}  485000n {ipd_level}
+ 485005n {ipd_level + 0.5833333333333334*ipd_high + 0.4166666666666667*ipd_low}  507000n {ipd_level + 0.5833333333333334*ipd_high + 0.4166666666666667*ipd_low}  507005n {ipd_level + ipd_high + ipd_low}  529000n {ipd_level + ipd_high + ipd_low}
+ 529005n {ipd_level}  551000n {ipd_level}  551005n {ipd_level + 0.5833333333333334*ipd_high + 0.4166666666666667*ipd_low}  573000n {ipd_level + 0.5833333333333334*ipd_high + 0.4166666666666667*ipd_low}
+ 573005n {ipd_level + ipd_high + ipd_low}  595000n {ipd_level + ipd_high + ipd_low}  595005n {ipd_level}  617000n {ipd_level}
+ 617005n {ipd_level + 0.625*ipd_high + 0.375*ipd_low}  639000n {ipd_level + 0.625*ipd_high + 0.375*ipd_low}  639005n {ipd_level + ipd_high + ipd_low}  661000n {ipd_level + ipd_high + ipd_low}
+ 661005n {ipd_level}  683000n {ipd_level}  683005n {ipd_level + 0.625*ipd_high + 0.375*ipd_low}  705000n {ipd_level + 0.625*ipd_high + 0.375*ipd_low}
+ 705005n {ipd_level + ipd_high + ipd_low}  727000n {ipd_level + ipd_high + ipd_low}  727005n {ipd_level}  749000n {ipd_level}
+ 749005n {ipd_level + 0.6666666666666666*ipd_high + 0.3333333333333333*ipd_low}  771000n {ipd_level + 0.6666666666666666*ipd_high + 0.3333333333333333*ipd_low}  771005n {ipd_level + ipd_high + ipd_low}  793000n {ipd_level + ipd_high + ipd_low}
+ 793005n {ipd_level}  815000n {ipd_level}  815005n {ipd_level + 0.6666666666666666*ipd_high + 0.3333333333333333*ipd_low}  837000n {ipd_level + 0.6666666666666666*ipd_high + 0.3333333333333333*ipd_low}
+ 837005n {ipd_level + ipd_high + ipd_low}  859000n {ipd_level + ipd_high + ipd_low}  859005n {ipd_level}  881000n {ipd_level}
+ 881005n {ipd_level + 0.7083333333333334*ipd_high + 0.2916666666666667*ipd_low}  903000n {ipd_level + 0.7083333333333334*ipd_high + 0.2916666666666667*ipd_low}  903005n {ipd_level + ipd_high + ipd_low}  925000n {ipd_level + ipd_high + ipd_low}
+ 925005n {ipd_level}  947000n {ipd_level}  947005n {ipd_level + 0.7083333333333334*ipd_high + 0.2916666666666667*ipd_low}  969000n {ipd_level + 0.7083333333333334*ipd_high + 0.2916666666666667*ipd_low}
+ 969005n {ipd_level + ipd_high + ipd_low}  991000n {ipd_level + ipd_high + ipd_low}  991005n {ipd_level}  1013000n {ipd_level}
+ 1013005n {ipd_level + 0.75*ipd_high + 0.25*ipd_low}  1035000n {ipd_level + 0.75*ipd_high + 0.25*ipd_low}  1035005n {ipd_level + ipd_high + ipd_low}  1057000n {ipd_level + ipd_high + ipd_low}
+ 1057005n {ipd_level}  1079000n {ipd_level}  1079005n {ipd_level + 0.75*ipd_high + 0.25*ipd_low}  1101000n {ipd_level + 0.75*ipd_high + 0.25*ipd_low}
+ 1101005n {ipd_level + ipd_high + ipd_low}  1123000n {ipd_level + ipd_high + ipd_low}  1123005n {ipd_level}  1145000n {ipd_level}
+ 1145005n {ipd_level + 0.7916666666666666*ipd_high + 0.20833333333333334*ipd_low}  1167000n {ipd_level + 0.7916666666666666*ipd_high + 0.20833333333333334*ipd_low}  1167005n {ipd_level + ipd_high + ipd_low}  1189000n {ipd_level + ipd_high + ipd_low}
+ 1189005n {ipd_level}  1211000n {ipd_level}  1211005n {ipd_level + 0.7916666666666666*ipd_high + 0.20833333333333334*ipd_low}  1233000n {ipd_level + 0.7916666666666666*ipd_high + 0.20833333333333334*ipd_low}
+ 1233005n {ipd_level + ipd_high + ipd_low}  1255000n {ipd_level + ipd_high + ipd_low}  1255005n {ipd_level}  1277000n {ipd_level}
+ 1277005n {ipd_level + 0.8333333333333334*ipd_high + 0.16666666666666666*ipd_low}  1299000n {ipd_level + 0.8333333333333334*ipd_high + 0.16666666666666666*ipd_low}  1299005n {ipd_level + ipd_high + ipd_low}  1321000n {ipd_level + ipd_high + ipd_low}
+ 1321005n {ipd_level}  1343000n {ipd_level}  1343005n {ipd_level + 0.8333333333333334*ipd_high + 0.16666666666666666*ipd_low}  1365000n {ipd_level + 0.8333333333333334*ipd_high + 0.16666666666666666*ipd_low}
+ 1365005n {ipd_level + ipd_high + ipd_low}  1387000n {ipd_level + ipd_high + ipd_low}  1387005n {ipd_level}  1409000n {ipd_level}
+ 1409005n {ipd_level + 0.875*ipd_high + 0.125*ipd_low}  1431000n {ipd_level + 0.875*ipd_high + 0.125*ipd_low}  1431005n {ipd_level + ipd_high + ipd_low}  1453000n {ipd_level + ipd_high + ipd_low}
+ 1453005n {ipd_level}  1475000n {ipd_level}  1475005n {ipd_level + 0.875*ipd_high + 0.125*ipd_low}  1497000n {ipd_level + 0.875*ipd_high + 0.125*ipd_low}
+ 1497005n {ipd_level + ipd_high + ipd_low}  1519000n {ipd_level + ipd_high + ipd_low}  1519005n {ipd_level}  1541000n {ipd_level}
+ 1541005n {ipd_level + 0.9166666666666666*ipd_high + 0.08333333333333333*ipd_low}  1563000n {ipd_level + 0.9166666666666666*ipd_high + 0.08333333333333333*ipd_low}  1563005n {ipd_level + ipd_high + ipd_low}  1585000n {ipd_level + ipd_high + ipd_low}
+ 1585005n {ipd_level}  1607000n {ipd_level}  1607005n {ipd_level + 0.9166666666666666*ipd_high + 0.08333333333333333*ipd_low}  1629000n {ipd_level + 0.9166666666666666*ipd_high + 0.08333333333333333*ipd_low}
+ 1629005n {ipd_level + ipd_high + ipd_low}  1651000n {ipd_level + ipd_high + ipd_low}  1651005n {ipd_level}  1673000n {ipd_level}
+ 1673005n {ipd_level + 0.9583333333333334*ipd_high + 0.041666666666666664*ipd_low}  1695000n {ipd_level + 0.9583333333333334*ipd_high + 0.041666666666666664*ipd_low}  1695005n {ipd_level + ipd_high + ipd_low}  1717000n {ipd_level + ipd_high + ipd_low}
+ 1717005n {ipd_level}  1739000n {ipd_level}  1739005n {ipd_level + 0.9583333333333334*ipd_high + 0.041666666666666664*ipd_low}  1761000n {ipd_level + 0.9583333333333334*ipd_high + 0.041666666666666664*ipd_low}
+ 1761005n {ipd_level + ipd_high + ipd_low}  1783000n {ipd_level + ipd_high + ipd_low}  1783005n {ipd_level}  1805000n {ipd_level}
+ 1805005n {ipd_level + ipd_high}  1827000n {ipd_level + ipd_high}  1827005n {ipd_level + ipd_high + ipd_low}  1849000n {ipd_level + ipd_high + ipd_low}
+ 1849005n {ipd_level}  1871000n {ipd_level}  1871005n {ipd_level + ipd_high}  1893000n {ipd_level + ipd_high}
+ 1893005n {ipd_level + ipd_high + ipd_low}  1915000n {ipd_level + ipd_high + ipd_low}  1915005n {ipd_level}  1937000n {ipd_level}
+ 1937005n {ipd_level + 1.0416666666666667*ipd_high + -0.041666666666666664*ipd_low}  1959000n {ipd_level + 1.0416666666666667*ipd_high + -0.041666666666666664*ipd_low}  1959005n {ipd_level + ipd_high + ipd_low}  1981000n {ipd_level + ipd_high + ipd_low}
+ 1981005n {ipd_level}  2003000n {ipd_level}  2003005n {ipd_level + 1.0416666666666667*ipd_high + -0.041666666666666664*ipd_low}  2025000n {ipd_level + 1.0416666666666667*ipd_high + -0.041666666666666664*ipd_low}
+ 2025005n {ipd_level + ipd_high + ipd_low}  2047000n {ipd_level + ipd_high + ipd_low}  2047005n {ipd_level}  2069000n {ipd_level}
+ 2069005n {ipd_level + 1.0833333333333333*ipd_high + -0.08333333333333333*ipd_low}  2091000n {ipd_level + 1.0833333333333333*ipd_high + -0.08333333333333333*ipd_low}  2091005n {ipd_level + ipd_high + ipd_low}  2113000n {ipd_level + ipd_high + ipd_low}
+ 2113005n {ipd_level}  2135000n {ipd_level}  2135005n {ipd_level + 1.0833333333333333*ipd_high + -0.08333333333333333*ipd_low}  2157000n {ipd_level + 1.0833333333333333*ipd_high + -0.08333333333333333*ipd_low}
+ 2157005n {ipd_level + ipd_high + ipd_low}  2179000n {ipd_level + ipd_high + ipd_low}  2179005n {ipd_level}  2201000n {ipd_level}
+ 2201005n {ipd_level + 1.125*ipd_high + -0.125*ipd_low}  2223000n {ipd_level + 1.125*ipd_high + -0.125*ipd_low}  2223005n {ipd_level + ipd_high + ipd_low}  2245000n {ipd_level + ipd_high + ipd_low}
+ 2245005n {ipd_level}  2267000n {ipd_level}  2267005n {ipd_level + 1.125*ipd_high + -0.125*ipd_low}  2289000n {ipd_level + 1.125*ipd_high + -0.125*ipd_low}
+ 2289005n {ipd_level + ipd_high + ipd_low}  2311000n {ipd_level + ipd_high + ipd_low})
