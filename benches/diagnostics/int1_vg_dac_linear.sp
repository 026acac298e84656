int1_vg: integrator1 and dac1_linear on second-order bit patterns at five DC inputs (written by benches/diagnostics/int1_vg_deck.py)
.include circuits/wires.spice
.include benches/diagnostics/dac1_linear.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vsecond vg2 0 0.4
vrst rst 0 PWL(0 {vdd} 60.5469n {vdd} 60.6469n 0)

* ONE COPY A LEVEL
* Each copy has its own bias block, so no copy loads another. The input sits at the pattern's
* own mean times dac_gain (0.994 at ss_hot), so an ideal integrator returns to zero.
.param dacgain=0.994

* LEVEL -0.50, pattern mean -0.500000
vinpc0 inpc0s 0 {vicm + dacgain * -0.500000 * 0.2}
vinnc0 innc0s 0 {vicm - dacgain * -0.500000 * 0.2}
rinpc0 inpc0s inpc0 50
rinnc0 innc0s innc0 50
vdpc0 dpc0 0 PWL(0.0000n {vdd} 74.6063n {vdd} 74.7062n 0.0 105.8563n 0.0 105.9562n {vdd} 113.6688n {vdd} 113.7687n 0.0 129.2937n 0.0 129.3938n {vdd} 137.1062n {vdd} 137.2063n 0.0 168.3562n 0.0 168.4563n {vdd} 176.1687n {vdd} 176.2688n 0.0 191.7937n 0.0 191.8938n {vdd} 199.6062n {vdd} 199.7063n 0.0 230.8562n 0.0 230.9563n {vdd} 238.6687n {vdd} 238.7688n 0.0 254.2937n 0.0 254.3938n {vdd} 262.1062n {vdd} 262.2063n 0.0 293.3562n 0.0 293.4563n {vdd} 301.1687n {vdd} 301.2688n 0.0 316.7937n 0.0 316.8938n {vdd} 324.6062n {vdd} 324.7063n 0.0 355.8562n 0.0 355.9563n {vdd} 363.6687n {vdd} 363.7688n 0.0 379.2937n 0.0 379.3938n {vdd} 387.1062n {vdd} 387.2063n 0.0 418.3562n 0.0 418.4563n {vdd} 426.1687n {vdd} 426.2688n 0.0 441.7937n 0.0 441.8938n {vdd} 449.6062n {vdd} 449.7063n 0.0 480.8562n 0.0 480.9563n {vdd} 488.6687n {vdd} 488.7688n 0.0 504.2937n 0.0 504.3938n {vdd} 512.1063n {vdd} 512.2062n 0.0 543.3563n 0.0 543.4562n {vdd} 551.1688n {vdd} 551.2687n 0.0 566.7938n 0.0 566.8937n {vdd} 574.6063n {vdd} 574.7062n 0.0 605.8563n 0.0 605.9562n {vdd} 613.6688n {vdd} 613.7687n 0.0 629.2938n 0.0 629.3937n {vdd} 637.1063n {vdd} 637.2062n 0.0 668.3563n 0.0 668.4562n {vdd} 676.1688n {vdd} 676.2687n 0.0 691.7938n 0.0 691.8937n {vdd} 699.6063n {vdd} 699.7062n 0.0 730.8563n 0.0 730.9562n {vdd} 738.6688n {vdd} 738.7687n 0.0 754.2938n 0.0 754.3937n {vdd} 762.1063n {vdd} 762.2062n 0.0 793.3563n 0.0 793.4562n {vdd} 801.1688n {vdd} 801.2687n 0.0 816.7938n 0.0 816.8937n {vdd} 824.6063n {vdd} 824.7062n 0.0 855.8563n 0.0 855.9562n {vdd} 863.6688n {vdd} 863.7687n 0.0 879.2938n 0.0 879.3937n {vdd} 887.1063n {vdd} 887.2062n 0.0 918.3563n 0.0 918.4562n {vdd} 926.1688n {vdd} 926.2687n 0.0 941.7938n 0.0 941.8937n {vdd} 949.6063n {vdd} 949.7062n 0.0 980.8563n 0.0 980.9562n {vdd} 988.6688n {vdd} 988.7687n 0.0 1004.2938n 0.0 1004.3937n {vdd} 1012.1063n {vdd} 1012.2062n 0.0 1043.3563n 0.0 1043.4562n {vdd} 1051.1688n {vdd} 1051.2687n 0.0 1066.7938n 0.0 1066.8937n {vdd} 1074.6063n {vdd} 1074.7062n 0.0 1105.8563n 0.0 1105.9562n {vdd} 1113.6688n {vdd} 1113.7687n 0.0 1129.2938n 0.0 1129.3937n {vdd} 1137.1063n {vdd} 1137.2062n 0.0 1168.3563n 0.0 1168.4562n {vdd} 1176.1688n {vdd} 1176.2687n 0.0 1191.7938n 0.0 1191.8937n {vdd} 1199.6063n {vdd} 1199.7062n 0.0 1230.8563n 0.0 1230.9562n {vdd} 1238.6688n {vdd} 1238.7687n 0.0 1254.2938n 0.0 1254.3937n {vdd} 1262.1063n {vdd} 1262.2062n 0.0 1293.3563n 0.0 1293.4562n {vdd} 1301.1688n {vdd} 1301.2687n 0.0 1316.7938n 0.0 1316.8937n {vdd} 1324.6063n {vdd} 1324.7062n 0.0 1355.8563n 0.0 1355.9562n {vdd} 1363.6688n {vdd} 1363.7687n 0.0 1379.2938n 0.0 1379.3937n {vdd} 1387.1063n {vdd} 1387.2062n 0.0 1418.3563n 0.0 1418.4562n {vdd} 1426.1688n {vdd} 1426.2687n 0.0 1441.7938n 0.0 1441.8937n {vdd} 1449.6063n {vdd} 1449.7062n 0.0 1480.8563n 0.0 1480.9562n {vdd} 1488.6688n {vdd} 1488.7687n 0.0 1504.2938n 0.0 1504.3937n {vdd} 1512.1063n {vdd} 1512.2062n 0.0 1543.3563n 0.0 1543.4562n {vdd} 1551.1688n {vdd} 1551.2687n 0.0 1566.7938n 0.0 1566.8937n {vdd} 1574.6063n {vdd} 1574.7062n 0.0 1605.8563n 0.0 1605.9562n {vdd} 1613.6688n {vdd} 1613.7687n 0.0 1629.2938n 0.0 1629.3937n {vdd} 1637.1063n {vdd} 1637.2062n 0.0 1668.3563n 0.0 1668.4562n {vdd} 1676.1688n {vdd} 1676.2687n 0.0 1691.7938n 0.0 1691.8937n {vdd} 1699.6063n {vdd} 1699.7062n 0.0 1730.8563n 0.0 1730.9562n {vdd} 1738.6688n {vdd} 1738.7687n 0.0 1754.2938n 0.0 1754.3937n {vdd} 1762.1063n {vdd} 1762.2062n 0.0 1793.3563n 0.0 1793.4562n {vdd} 1801.1688n {vdd} 1801.2687n 0.0 1816.7938n 0.0 1816.8937n {vdd} 1824.6063n {vdd} 1824.7062n 0.0 1855.8563n 0.0 1855.9562n {vdd} 1863.6688n {vdd} 1863.7687n 0.0 1879.2938n 0.0 1879.3937n {vdd} 1887.1063n {vdd} 1887.2062n 0.0 1918.3563n 0.0 1918.4562n {vdd} 1926.1688n {vdd} 1926.2687n 0.0 1941.7938n 0.0 1941.8937n {vdd} 1949.6063n {vdd} 1949.7062n 0.0 1980.8563n 0.0 1980.9562n {vdd} 1988.6688n {vdd} 1988.7687n 0.0 2004.2938n 0.0 2004.3937n {vdd} 2012.1063n {vdd} 2012.2062n 0.0 2043.3563n 0.0 2043.4562n {vdd} 2051.1687n {vdd} 2051.2688n 0.0)
vdnc0 dnc0 0 PWL(0.0000n {vdd} 66.7938n {vdd} 66.8937n 0.0 74.6063n 0.0 74.7062n {vdd} 105.8563n {vdd} 105.9562n 0.0 113.6688n 0.0 113.7687n {vdd} 129.2937n {vdd} 129.3938n 0.0 137.1062n 0.0 137.2063n {vdd} 168.3562n {vdd} 168.4563n 0.0 176.1687n 0.0 176.2688n {vdd} 191.7937n {vdd} 191.8938n 0.0 199.6062n 0.0 199.7063n {vdd} 230.8562n {vdd} 230.9563n 0.0 238.6687n 0.0 238.7688n {vdd} 254.2937n {vdd} 254.3938n 0.0 262.1062n 0.0 262.2063n {vdd} 293.3562n {vdd} 293.4563n 0.0 301.1687n 0.0 301.2688n {vdd} 316.7937n {vdd} 316.8938n 0.0 324.6062n 0.0 324.7063n {vdd} 355.8562n {vdd} 355.9563n 0.0 363.6687n 0.0 363.7688n {vdd} 379.2937n {vdd} 379.3938n 0.0 387.1062n 0.0 387.2063n {vdd} 418.3562n {vdd} 418.4563n 0.0 426.1687n 0.0 426.2688n {vdd} 441.7937n {vdd} 441.8938n 0.0 449.6062n 0.0 449.7063n {vdd} 480.8562n {vdd} 480.9563n 0.0 488.6687n 0.0 488.7688n {vdd} 504.2937n {vdd} 504.3938n 0.0 512.1063n 0.0 512.2062n {vdd} 543.3563n {vdd} 543.4562n 0.0 551.1688n 0.0 551.2687n {vdd} 566.7938n {vdd} 566.8937n 0.0 574.6063n 0.0 574.7062n {vdd} 605.8563n {vdd} 605.9562n 0.0 613.6688n 0.0 613.7687n {vdd} 629.2938n {vdd} 629.3937n 0.0 637.1063n 0.0 637.2062n {vdd} 668.3563n {vdd} 668.4562n 0.0 676.1688n 0.0 676.2687n {vdd} 691.7938n {vdd} 691.8937n 0.0 699.6063n 0.0 699.7062n {vdd} 730.8563n {vdd} 730.9562n 0.0 738.6688n 0.0 738.7687n {vdd} 754.2938n {vdd} 754.3937n 0.0 762.1063n 0.0 762.2062n {vdd} 793.3563n {vdd} 793.4562n 0.0 801.1688n 0.0 801.2687n {vdd} 816.7938n {vdd} 816.8937n 0.0 824.6063n 0.0 824.7062n {vdd} 855.8563n {vdd} 855.9562n 0.0 863.6688n 0.0 863.7687n {vdd} 879.2938n {vdd} 879.3937n 0.0 887.1063n 0.0 887.2062n {vdd} 918.3563n {vdd} 918.4562n 0.0 926.1688n 0.0 926.2687n {vdd} 941.7938n {vdd} 941.8937n 0.0 949.6063n 0.0 949.7062n {vdd} 980.8563n {vdd} 980.9562n 0.0 988.6688n 0.0 988.7687n {vdd} 1004.2938n {vdd} 1004.3937n 0.0 1012.1063n 0.0 1012.2062n {vdd} 1043.3563n {vdd} 1043.4562n 0.0 1051.1688n 0.0 1051.2687n {vdd} 1066.7938n {vdd} 1066.8937n 0.0 1074.6063n 0.0 1074.7062n {vdd} 1105.8563n {vdd} 1105.9562n 0.0 1113.6688n 0.0 1113.7687n {vdd} 1129.2938n {vdd} 1129.3937n 0.0 1137.1063n 0.0 1137.2062n {vdd} 1168.3563n {vdd} 1168.4562n 0.0 1176.1688n 0.0 1176.2687n {vdd} 1191.7938n {vdd} 1191.8937n 0.0 1199.6063n 0.0 1199.7062n {vdd} 1230.8563n {vdd} 1230.9562n 0.0 1238.6688n 0.0 1238.7687n {vdd} 1254.2938n {vdd} 1254.3937n 0.0 1262.1063n 0.0 1262.2062n {vdd} 1293.3563n {vdd} 1293.4562n 0.0 1301.1688n 0.0 1301.2687n {vdd} 1316.7938n {vdd} 1316.8937n 0.0 1324.6063n 0.0 1324.7062n {vdd} 1355.8563n {vdd} 1355.9562n 0.0 1363.6688n 0.0 1363.7687n {vdd} 1379.2938n {vdd} 1379.3937n 0.0 1387.1063n 0.0 1387.2062n {vdd} 1418.3563n {vdd} 1418.4562n 0.0 1426.1688n 0.0 1426.2687n {vdd} 1441.7938n {vdd} 1441.8937n 0.0 1449.6063n 0.0 1449.7062n {vdd} 1480.8563n {vdd} 1480.9562n 0.0 1488.6688n 0.0 1488.7687n {vdd} 1504.2938n {vdd} 1504.3937n 0.0 1512.1063n 0.0 1512.2062n {vdd} 1543.3563n {vdd} 1543.4562n 0.0 1551.1688n 0.0 1551.2687n {vdd} 1566.7938n {vdd} 1566.8937n 0.0 1574.6063n 0.0 1574.7062n {vdd} 1605.8563n {vdd} 1605.9562n 0.0 1613.6688n 0.0 1613.7687n {vdd} 1629.2938n {vdd} 1629.3937n 0.0 1637.1063n 0.0 1637.2062n {vdd} 1668.3563n {vdd} 1668.4562n 0.0 1676.1688n 0.0 1676.2687n {vdd} 1691.7938n {vdd} 1691.8937n 0.0 1699.6063n 0.0 1699.7062n {vdd} 1730.8563n {vdd} 1730.9562n 0.0 1738.6688n 0.0 1738.7687n {vdd} 1754.2938n {vdd} 1754.3937n 0.0 1762.1063n 0.0 1762.2062n {vdd} 1793.3563n {vdd} 1793.4562n 0.0 1801.1688n 0.0 1801.2687n {vdd} 1816.7938n {vdd} 1816.8937n 0.0 1824.6063n 0.0 1824.7062n {vdd} 1855.8563n {vdd} 1855.9562n 0.0 1863.6688n 0.0 1863.7687n {vdd} 1879.2938n {vdd} 1879.3937n 0.0 1887.1063n 0.0 1887.2062n {vdd} 1918.3563n {vdd} 1918.4562n 0.0 1926.1688n 0.0 1926.2687n {vdd} 1941.7938n {vdd} 1941.8937n 0.0 1949.6063n 0.0 1949.7062n {vdd} 1980.8563n {vdd} 1980.9562n 0.0 1988.6688n 0.0 1988.7687n {vdd} 2004.2938n {vdd} 2004.3937n 0.0 2012.1063n 0.0 2012.2062n {vdd} 2043.3563n {vdd} 2043.4562n 0.0 2051.1687n 0.0 2051.2688n {vdd})
xbiasc0 vref ibias1c0 ibias2c0 iprec0 ik0c0 vbdac1c0 vbdac2c0 vdd 0 bias
xintc0 inpc0 innc0 vgpc0 vgnc0 vgpc0 vgnc0 outpc0 outnc0 cmc0 cmc0 vref ibias1c0 rst vdd 0 integrator1
xdacc0 dpc0 dnc0 vgpc0 vgnc0 vbdac1c0 vdd 0 dac1_linear
rloadpc0 outpc0 vg2 6.95k ; R2 at ss_hot
rloadnc0 outnc0 vg2 6.95k
xmprec0 iprec0 iprec0 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; the comparator's load
rk0c0 ik0c0 0 3.9k
xmbias2c0 ibias2c0 ibias2c0 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; integrator2's load
cbdac2c0 vbdac2c0 0 1p

* LEVEL -0.25, pattern mean -0.250000
vinpc1 inpc1s 0 {vicm + dacgain * -0.250000 * 0.2}
vinnc1 innc1s 0 {vicm - dacgain * -0.250000 * 0.2}
rinpc1 inpc1s inpc1 50
rinnc1 innc1s innc1 50
vdpc1 dpc1 0 PWL(0.0000n {vdd} 74.6063n {vdd} 74.7062n 0.0 98.0438n 0.0 98.1437n {vdd} 113.6688n {vdd} 113.7687n 0.0 137.1062n 0.0 137.2063n {vdd} 144.9187n {vdd} 145.0188n 0.0 152.7312n 0.0 152.8313n {vdd} 160.5437n {vdd} 160.6438n 0.0 176.1687n 0.0 176.2688n {vdd} 183.9812n {vdd} 184.0813n 0.0 191.7937n 0.0 191.8938n {vdd} 199.6062n {vdd} 199.7063n 0.0 223.0437n 0.0 223.1438n {vdd} 238.6687n {vdd} 238.7688n 0.0 262.1062n 0.0 262.2063n {vdd} 269.9187n {vdd} 270.0188n 0.0 277.7312n 0.0 277.8313n {vdd} 285.5437n {vdd} 285.6438n 0.0 301.1687n 0.0 301.2688n {vdd} 308.9812n {vdd} 309.0813n 0.0 316.7937n 0.0 316.8938n {vdd} 324.6062n {vdd} 324.7063n 0.0 348.0437n 0.0 348.1438n {vdd} 363.6687n {vdd} 363.7688n 0.0 387.1062n 0.0 387.2063n {vdd} 394.9187n {vdd} 395.0188n 0.0 402.7312n 0.0 402.8313n {vdd} 410.5437n {vdd} 410.6438n 0.0 426.1687n 0.0 426.2688n {vdd} 433.9812n {vdd} 434.0813n 0.0 441.7937n 0.0 441.8938n {vdd} 449.6062n {vdd} 449.7063n 0.0 473.0437n 0.0 473.1438n {vdd} 488.6687n {vdd} 488.7688n 0.0 512.1063n 0.0 512.2062n {vdd} 519.9188n {vdd} 520.0187n 0.0 527.7313n 0.0 527.8312n {vdd} 535.5438n {vdd} 535.6437n 0.0 551.1688n 0.0 551.2687n {vdd} 558.9813n {vdd} 559.0812n 0.0 566.7938n 0.0 566.8937n {vdd} 574.6063n {vdd} 574.7062n 0.0 598.0438n 0.0 598.1437n {vdd} 613.6688n {vdd} 613.7687n 0.0 637.1063n 0.0 637.2062n {vdd} 644.9188n {vdd} 645.0187n 0.0 652.7313n 0.0 652.8312n {vdd} 660.5438n {vdd} 660.6437n 0.0 676.1688n 0.0 676.2687n {vdd} 683.9813n {vdd} 684.0812n 0.0 691.7938n 0.0 691.8937n {vdd} 699.6063n {vdd} 699.7062n 0.0 723.0438n 0.0 723.1437n {vdd} 738.6688n {vdd} 738.7687n 0.0 762.1063n 0.0 762.2062n {vdd} 769.9188n {vdd} 770.0187n 0.0 777.7313n 0.0 777.8312n {vdd} 785.5438n {vdd} 785.6437n 0.0 801.1688n 0.0 801.2687n {vdd} 808.9813n {vdd} 809.0812n 0.0 816.7938n 0.0 816.8937n {vdd} 824.6063n {vdd} 824.7062n 0.0 848.0438n 0.0 848.1437n {vdd} 863.6688n {vdd} 863.7687n 0.0 887.1063n 0.0 887.2062n {vdd} 894.9188n {vdd} 895.0187n 0.0 902.7313n 0.0 902.8312n {vdd} 910.5438n {vdd} 910.6437n 0.0 926.1688n 0.0 926.2687n {vdd} 933.9813n {vdd} 934.0812n 0.0 941.7938n 0.0 941.8937n {vdd} 949.6063n {vdd} 949.7062n 0.0 973.0438n 0.0 973.1437n {vdd} 988.6688n {vdd} 988.7687n 0.0 1012.1063n 0.0 1012.2062n {vdd} 1019.9188n {vdd} 1020.0187n 0.0 1027.7313n 0.0 1027.8312n {vdd} 1035.5438n {vdd} 1035.6437n 0.0 1051.1688n 0.0 1051.2687n {vdd} 1058.9813n {vdd} 1059.0812n 0.0 1066.7938n 0.0 1066.8937n {vdd} 1074.6063n {vdd} 1074.7062n 0.0 1098.0438n 0.0 1098.1437n {vdd} 1113.6688n {vdd} 1113.7687n 0.0 1137.1063n 0.0 1137.2062n {vdd} 1144.9188n {vdd} 1145.0187n 0.0 1152.7313n 0.0 1152.8312n {vdd} 1160.5438n {vdd} 1160.6437n 0.0 1176.1688n 0.0 1176.2687n {vdd} 1183.9813n {vdd} 1184.0812n 0.0 1191.7938n 0.0 1191.8937n {vdd} 1199.6063n {vdd} 1199.7062n 0.0 1223.0438n 0.0 1223.1437n {vdd} 1238.6688n {vdd} 1238.7687n 0.0 1262.1063n 0.0 1262.2062n {vdd} 1269.9188n {vdd} 1270.0187n 0.0 1277.7313n 0.0 1277.8312n {vdd} 1285.5438n {vdd} 1285.6437n 0.0 1301.1688n 0.0 1301.2687n {vdd} 1308.9813n {vdd} 1309.0812n 0.0 1316.7938n 0.0 1316.8937n {vdd} 1324.6063n {vdd} 1324.7062n 0.0 1348.0438n 0.0 1348.1437n {vdd} 1363.6688n {vdd} 1363.7687n 0.0 1387.1063n 0.0 1387.2062n {vdd} 1394.9188n {vdd} 1395.0187n 0.0 1402.7313n 0.0 1402.8312n {vdd} 1410.5438n {vdd} 1410.6437n 0.0 1426.1688n 0.0 1426.2687n {vdd} 1433.9813n {vdd} 1434.0812n 0.0 1441.7938n 0.0 1441.8937n {vdd} 1449.6063n {vdd} 1449.7062n 0.0 1473.0438n 0.0 1473.1437n {vdd} 1488.6688n {vdd} 1488.7687n 0.0 1512.1063n 0.0 1512.2062n {vdd} 1519.9188n {vdd} 1520.0187n 0.0 1527.7313n 0.0 1527.8312n {vdd} 1535.5438n {vdd} 1535.6437n 0.0 1551.1688n 0.0 1551.2687n {vdd} 1558.9813n {vdd} 1559.0812n 0.0 1566.7938n 0.0 1566.8937n {vdd} 1574.6063n {vdd} 1574.7062n 0.0 1598.0438n 0.0 1598.1437n {vdd} 1613.6688n {vdd} 1613.7687n 0.0 1637.1063n 0.0 1637.2062n {vdd} 1644.9188n {vdd} 1645.0187n 0.0 1652.7313n 0.0 1652.8312n {vdd} 1660.5438n {vdd} 1660.6437n 0.0 1676.1688n 0.0 1676.2687n {vdd} 1683.9813n {vdd} 1684.0812n 0.0 1691.7938n 0.0 1691.8937n {vdd} 1699.6063n {vdd} 1699.7062n 0.0 1723.0438n 0.0 1723.1437n {vdd} 1738.6688n {vdd} 1738.7687n 0.0 1762.1063n 0.0 1762.2062n {vdd} 1769.9188n {vdd} 1770.0187n 0.0 1777.7313n 0.0 1777.8312n {vdd} 1785.5438n {vdd} 1785.6437n 0.0 1801.1688n 0.0 1801.2687n {vdd} 1808.9813n {vdd} 1809.0812n 0.0 1816.7938n 0.0 1816.8937n {vdd} 1824.6063n {vdd} 1824.7062n 0.0 1848.0438n 0.0 1848.1437n {vdd} 1863.6688n {vdd} 1863.7687n 0.0 1887.1063n 0.0 1887.2062n {vdd} 1894.9188n {vdd} 1895.0187n 0.0 1902.7313n 0.0 1902.8312n {vdd} 1910.5438n {vdd} 1910.6437n 0.0 1926.1688n 0.0 1926.2687n {vdd} 1933.9813n {vdd} 1934.0812n 0.0 1941.7938n 0.0 1941.8937n {vdd} 1949.6063n {vdd} 1949.7062n 0.0 1973.0438n 0.0 1973.1437n {vdd} 1988.6688n {vdd} 1988.7687n 0.0 2012.1063n 0.0 2012.2062n {vdd} 2019.9188n {vdd} 2020.0187n 0.0 2027.7313n 0.0 2027.8312n {vdd} 2035.5438n {vdd} 2035.6437n 0.0 2051.1687n 0.0 2051.2688n {vdd} 2058.9812n {vdd} 2059.0813n 0.0)
vdnc1 dnc1 0 PWL(0.0000n {vdd} 66.7938n {vdd} 66.8937n 0.0 74.6063n 0.0 74.7062n {vdd} 98.0438n {vdd} 98.1437n 0.0 113.6688n 0.0 113.7687n {vdd} 137.1062n {vdd} 137.2063n 0.0 144.9187n 0.0 145.0188n {vdd} 152.7312n {vdd} 152.8313n 0.0 160.5437n 0.0 160.6438n {vdd} 176.1687n {vdd} 176.2688n 0.0 183.9812n 0.0 184.0813n {vdd} 191.7937n {vdd} 191.8938n 0.0 199.6062n 0.0 199.7063n {vdd} 223.0437n {vdd} 223.1438n 0.0 238.6687n 0.0 238.7688n {vdd} 262.1062n {vdd} 262.2063n 0.0 269.9187n 0.0 270.0188n {vdd} 277.7312n {vdd} 277.8313n 0.0 285.5437n 0.0 285.6438n {vdd} 301.1687n {vdd} 301.2688n 0.0 308.9812n 0.0 309.0813n {vdd} 316.7937n {vdd} 316.8938n 0.0 324.6062n 0.0 324.7063n {vdd} 348.0437n {vdd} 348.1438n 0.0 363.6687n 0.0 363.7688n {vdd} 387.1062n {vdd} 387.2063n 0.0 394.9187n 0.0 395.0188n {vdd} 402.7312n {vdd} 402.8313n 0.0 410.5437n 0.0 410.6438n {vdd} 426.1687n {vdd} 426.2688n 0.0 433.9812n 0.0 434.0813n {vdd} 441.7937n {vdd} 441.8938n 0.0 449.6062n 0.0 449.7063n {vdd} 473.0437n {vdd} 473.1438n 0.0 488.6687n 0.0 488.7688n {vdd} 512.1063n {vdd} 512.2062n 0.0 519.9188n 0.0 520.0187n {vdd} 527.7313n {vdd} 527.8312n 0.0 535.5438n 0.0 535.6437n {vdd} 551.1688n {vdd} 551.2687n 0.0 558.9813n 0.0 559.0812n {vdd} 566.7938n {vdd} 566.8937n 0.0 574.6063n 0.0 574.7062n {vdd} 598.0438n {vdd} 598.1437n 0.0 613.6688n 0.0 613.7687n {vdd} 637.1063n {vdd} 637.2062n 0.0 644.9188n 0.0 645.0187n {vdd} 652.7313n {vdd} 652.8312n 0.0 660.5438n 0.0 660.6437n {vdd} 676.1688n {vdd} 676.2687n 0.0 683.9813n 0.0 684.0812n {vdd} 691.7938n {vdd} 691.8937n 0.0 699.6063n 0.0 699.7062n {vdd} 723.0438n {vdd} 723.1437n 0.0 738.6688n 0.0 738.7687n {vdd} 762.1063n {vdd} 762.2062n 0.0 769.9188n 0.0 770.0187n {vdd} 777.7313n {vdd} 777.8312n 0.0 785.5438n 0.0 785.6437n {vdd} 801.1688n {vdd} 801.2687n 0.0 808.9813n 0.0 809.0812n {vdd} 816.7938n {vdd} 816.8937n 0.0 824.6063n 0.0 824.7062n {vdd} 848.0438n {vdd} 848.1437n 0.0 863.6688n 0.0 863.7687n {vdd} 887.1063n {vdd} 887.2062n 0.0 894.9188n 0.0 895.0187n {vdd} 902.7313n {vdd} 902.8312n 0.0 910.5438n 0.0 910.6437n {vdd} 926.1688n {vdd} 926.2687n 0.0 933.9813n 0.0 934.0812n {vdd} 941.7938n {vdd} 941.8937n 0.0 949.6063n 0.0 949.7062n {vdd} 973.0438n {vdd} 973.1437n 0.0 988.6688n 0.0 988.7687n {vdd} 1012.1063n {vdd} 1012.2062n 0.0 1019.9188n 0.0 1020.0187n {vdd} 1027.7313n {vdd} 1027.8312n 0.0 1035.5438n 0.0 1035.6437n {vdd} 1051.1688n {vdd} 1051.2687n 0.0 1058.9813n 0.0 1059.0812n {vdd} 1066.7938n {vdd} 1066.8937n 0.0 1074.6063n 0.0 1074.7062n {vdd} 1098.0438n {vdd} 1098.1437n 0.0 1113.6688n 0.0 1113.7687n {vdd} 1137.1063n {vdd} 1137.2062n 0.0 1144.9188n 0.0 1145.0187n {vdd} 1152.7313n {vdd} 1152.8312n 0.0 1160.5438n 0.0 1160.6437n {vdd} 1176.1688n {vdd} 1176.2687n 0.0 1183.9813n 0.0 1184.0812n {vdd} 1191.7938n {vdd} 1191.8937n 0.0 1199.6063n 0.0 1199.7062n {vdd} 1223.0438n {vdd} 1223.1437n 0.0 1238.6688n 0.0 1238.7687n {vdd} 1262.1063n {vdd} 1262.2062n 0.0 1269.9188n 0.0 1270.0187n {vdd} 1277.7313n {vdd} 1277.8312n 0.0 1285.5438n 0.0 1285.6437n {vdd} 1301.1688n {vdd} 1301.2687n 0.0 1308.9813n 0.0 1309.0812n {vdd} 1316.7938n {vdd} 1316.8937n 0.0 1324.6063n 0.0 1324.7062n {vdd} 1348.0438n {vdd} 1348.1437n 0.0 1363.6688n 0.0 1363.7687n {vdd} 1387.1063n {vdd} 1387.2062n 0.0 1394.9188n 0.0 1395.0187n {vdd} 1402.7313n {vdd} 1402.8312n 0.0 1410.5438n 0.0 1410.6437n {vdd} 1426.1688n {vdd} 1426.2687n 0.0 1433.9813n 0.0 1434.0812n {vdd} 1441.7938n {vdd} 1441.8937n 0.0 1449.6063n 0.0 1449.7062n {vdd} 1473.0438n {vdd} 1473.1437n 0.0 1488.6688n 0.0 1488.7687n {vdd} 1512.1063n {vdd} 1512.2062n 0.0 1519.9188n 0.0 1520.0187n {vdd} 1527.7313n {vdd} 1527.8312n 0.0 1535.5438n 0.0 1535.6437n {vdd} 1551.1688n {vdd} 1551.2687n 0.0 1558.9813n 0.0 1559.0812n {vdd} 1566.7938n {vdd} 1566.8937n 0.0 1574.6063n 0.0 1574.7062n {vdd} 1598.0438n {vdd} 1598.1437n 0.0 1613.6688n 0.0 1613.7687n {vdd} 1637.1063n {vdd} 1637.2062n 0.0 1644.9188n 0.0 1645.0187n {vdd} 1652.7313n {vdd} 1652.8312n 0.0 1660.5438n 0.0 1660.6437n {vdd} 1676.1688n {vdd} 1676.2687n 0.0 1683.9813n 0.0 1684.0812n {vdd} 1691.7938n {vdd} 1691.8937n 0.0 1699.6063n 0.0 1699.7062n {vdd} 1723.0438n {vdd} 1723.1437n 0.0 1738.6688n 0.0 1738.7687n {vdd} 1762.1063n {vdd} 1762.2062n 0.0 1769.9188n 0.0 1770.0187n {vdd} 1777.7313n {vdd} 1777.8312n 0.0 1785.5438n 0.0 1785.6437n {vdd} 1801.1688n {vdd} 1801.2687n 0.0 1808.9813n 0.0 1809.0812n {vdd} 1816.7938n {vdd} 1816.8937n 0.0 1824.6063n 0.0 1824.7062n {vdd} 1848.0438n {vdd} 1848.1437n 0.0 1863.6688n 0.0 1863.7687n {vdd} 1887.1063n {vdd} 1887.2062n 0.0 1894.9188n 0.0 1895.0187n {vdd} 1902.7313n {vdd} 1902.8312n 0.0 1910.5438n 0.0 1910.6437n {vdd} 1926.1688n {vdd} 1926.2687n 0.0 1933.9813n 0.0 1934.0812n {vdd} 1941.7938n {vdd} 1941.8937n 0.0 1949.6063n 0.0 1949.7062n {vdd} 1973.0438n {vdd} 1973.1437n 0.0 1988.6688n 0.0 1988.7687n {vdd} 2012.1063n {vdd} 2012.2062n 0.0 2019.9188n 0.0 2020.0187n {vdd} 2027.7313n {vdd} 2027.8312n 0.0 2035.5438n 0.0 2035.6437n {vdd} 2051.1687n {vdd} 2051.2688n 0.0 2058.9812n 0.0 2059.0813n {vdd})
xbiasc1 vref ibias1c1 ibias2c1 iprec1 ik0c1 vbdac1c1 vbdac2c1 vdd 0 bias
xintc1 inpc1 innc1 vgpc1 vgnc1 vgpc1 vgnc1 outpc1 outnc1 cmc1 cmc1 vref ibias1c1 rst vdd 0 integrator1
xdacc1 dpc1 dnc1 vgpc1 vgnc1 vbdac1c1 vdd 0 dac1_linear
rloadpc1 outpc1 vg2 6.95k ; R2 at ss_hot
rloadnc1 outnc1 vg2 6.95k
xmprec1 iprec1 iprec1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; the comparator's load
rk0c1 ik0c1 0 3.9k
xmbias2c1 ibias2c1 ibias2c1 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; integrator2's load
cbdac2c1 vbdac2c1 0 1p

* LEVEL +0.00, pattern mean +0.000000
vinpc2 inpc2s 0 {vicm + dacgain * 0.000000 * 0.2}
vinnc2 innc2s 0 {vicm - dacgain * 0.000000 * 0.2}
rinpc2 inpc2s inpc2 50
rinnc2 innc2s innc2 50
vdpc2 dpc2 0 PWL(0.0000n {vdd} 74.6063n {vdd} 74.7062n 0.0 90.2313n 0.0 90.3312n {vdd} 105.8563n {vdd} 105.9562n 0.0 121.4813n 0.0 121.5812n {vdd} 137.1062n {vdd} 137.2063n 0.0 152.7312n 0.0 152.8313n {vdd} 168.3562n {vdd} 168.4563n 0.0 183.9812n 0.0 184.0813n {vdd} 199.6062n {vdd} 199.7063n 0.0 215.2312n 0.0 215.3313n {vdd} 230.8562n {vdd} 230.9563n 0.0 246.4812n 0.0 246.5813n {vdd} 262.1062n {vdd} 262.2063n 0.0 277.7312n 0.0 277.8313n {vdd} 293.3562n {vdd} 293.4563n 0.0 308.9812n 0.0 309.0813n {vdd} 324.6062n {vdd} 324.7063n 0.0 340.2312n 0.0 340.3313n {vdd} 355.8562n {vdd} 355.9563n 0.0 371.4812n 0.0 371.5813n {vdd} 387.1062n {vdd} 387.2063n 0.0 402.7312n 0.0 402.8313n {vdd} 418.3562n {vdd} 418.4563n 0.0 433.9812n 0.0 434.0813n {vdd} 449.6062n {vdd} 449.7063n 0.0 465.2312n 0.0 465.3313n {vdd} 480.8562n {vdd} 480.9563n 0.0 496.4812n 0.0 496.5813n {vdd} 512.1063n {vdd} 512.2062n 0.0 527.7313n 0.0 527.8312n {vdd} 543.3563n {vdd} 543.4562n 0.0 558.9813n 0.0 559.0812n {vdd} 574.6063n {vdd} 574.7062n 0.0 590.2313n 0.0 590.3312n {vdd} 605.8563n {vdd} 605.9562n 0.0 621.4813n 0.0 621.5812n {vdd} 637.1063n {vdd} 637.2062n 0.0 652.7313n 0.0 652.8312n {vdd} 668.3563n {vdd} 668.4562n 0.0 683.9813n 0.0 684.0812n {vdd} 699.6063n {vdd} 699.7062n 0.0 715.2313n 0.0 715.3312n {vdd} 730.8563n {vdd} 730.9562n 0.0 746.4813n 0.0 746.5812n {vdd} 762.1063n {vdd} 762.2062n 0.0 777.7313n 0.0 777.8312n {vdd} 793.3563n {vdd} 793.4562n 0.0 808.9813n 0.0 809.0812n {vdd} 824.6063n {vdd} 824.7062n 0.0 840.2313n 0.0 840.3312n {vdd} 855.8563n {vdd} 855.9562n 0.0 871.4813n 0.0 871.5812n {vdd} 887.1063n {vdd} 887.2062n 0.0 902.7313n 0.0 902.8312n {vdd} 918.3563n {vdd} 918.4562n 0.0 933.9813n 0.0 934.0812n {vdd} 949.6063n {vdd} 949.7062n 0.0 965.2313n 0.0 965.3312n {vdd} 980.8563n {vdd} 980.9562n 0.0 996.4813n 0.0 996.5812n {vdd} 1012.1063n {vdd} 1012.2062n 0.0 1027.7313n 0.0 1027.8312n {vdd} 1043.3563n {vdd} 1043.4562n 0.0 1058.9813n 0.0 1059.0812n {vdd} 1074.6063n {vdd} 1074.7062n 0.0 1090.2313n 0.0 1090.3312n {vdd} 1105.8563n {vdd} 1105.9562n 0.0 1121.4813n 0.0 1121.5812n {vdd} 1137.1063n {vdd} 1137.2062n 0.0 1152.7313n 0.0 1152.8312n {vdd} 1168.3563n {vdd} 1168.4562n 0.0 1183.9813n 0.0 1184.0812n {vdd} 1199.6063n {vdd} 1199.7062n 0.0 1215.2313n 0.0 1215.3312n {vdd} 1230.8563n {vdd} 1230.9562n 0.0 1246.4813n 0.0 1246.5812n {vdd} 1262.1063n {vdd} 1262.2062n 0.0 1277.7313n 0.0 1277.8312n {vdd} 1293.3563n {vdd} 1293.4562n 0.0 1308.9813n 0.0 1309.0812n {vdd} 1324.6063n {vdd} 1324.7062n 0.0 1340.2313n 0.0 1340.3312n {vdd} 1355.8563n {vdd} 1355.9562n 0.0 1371.4813n 0.0 1371.5812n {vdd} 1387.1063n {vdd} 1387.2062n 0.0 1402.7313n 0.0 1402.8312n {vdd} 1418.3563n {vdd} 1418.4562n 0.0 1433.9813n 0.0 1434.0812n {vdd} 1449.6063n {vdd} 1449.7062n 0.0 1465.2313n 0.0 1465.3312n {vdd} 1480.8563n {vdd} 1480.9562n 0.0 1496.4813n 0.0 1496.5812n {vdd} 1512.1063n {vdd} 1512.2062n 0.0 1527.7313n 0.0 1527.8312n {vdd} 1543.3563n {vdd} 1543.4562n 0.0 1558.9813n 0.0 1559.0812n {vdd} 1574.6063n {vdd} 1574.7062n 0.0 1590.2313n 0.0 1590.3312n {vdd} 1605.8563n {vdd} 1605.9562n 0.0 1621.4813n 0.0 1621.5812n {vdd} 1637.1063n {vdd} 1637.2062n 0.0 1652.7313n 0.0 1652.8312n {vdd} 1668.3563n {vdd} 1668.4562n 0.0 1683.9813n 0.0 1684.0812n {vdd} 1699.6063n {vdd} 1699.7062n 0.0 1715.2313n 0.0 1715.3312n {vdd} 1730.8563n {vdd} 1730.9562n 0.0 1746.4813n 0.0 1746.5812n {vdd} 1762.1063n {vdd} 1762.2062n 0.0 1777.7313n 0.0 1777.8312n {vdd} 1793.3563n {vdd} 1793.4562n 0.0 1808.9813n 0.0 1809.0812n {vdd} 1824.6063n {vdd} 1824.7062n 0.0 1840.2313n 0.0 1840.3312n {vdd} 1855.8563n {vdd} 1855.9562n 0.0 1871.4813n 0.0 1871.5812n {vdd} 1887.1063n {vdd} 1887.2062n 0.0 1902.7313n 0.0 1902.8312n {vdd} 1918.3563n {vdd} 1918.4562n 0.0 1933.9813n 0.0 1934.0812n {vdd} 1949.6063n {vdd} 1949.7062n 0.0 1965.2313n 0.0 1965.3312n {vdd} 1980.8563n {vdd} 1980.9562n 0.0 1996.4813n 0.0 1996.5812n {vdd} 2012.1063n {vdd} 2012.2062n 0.0 2027.7313n 0.0 2027.8312n {vdd} 2043.3563n {vdd} 2043.4562n 0.0 2058.9812n 0.0 2059.0813n {vdd})
vdnc2 dnc2 0 PWL(0.0000n {vdd} 66.7938n {vdd} 66.8937n 0.0 74.6063n 0.0 74.7062n {vdd} 90.2313n {vdd} 90.3312n 0.0 105.8563n 0.0 105.9562n {vdd} 121.4813n {vdd} 121.5812n 0.0 137.1062n 0.0 137.2063n {vdd} 152.7312n {vdd} 152.8313n 0.0 168.3562n 0.0 168.4563n {vdd} 183.9812n {vdd} 184.0813n 0.0 199.6062n 0.0 199.7063n {vdd} 215.2312n {vdd} 215.3313n 0.0 230.8562n 0.0 230.9563n {vdd} 246.4812n {vdd} 246.5813n 0.0 262.1062n 0.0 262.2063n {vdd} 277.7312n {vdd} 277.8313n 0.0 293.3562n 0.0 293.4563n {vdd} 308.9812n {vdd} 309.0813n 0.0 324.6062n 0.0 324.7063n {vdd} 340.2312n {vdd} 340.3313n 0.0 355.8562n 0.0 355.9563n {vdd} 371.4812n {vdd} 371.5813n 0.0 387.1062n 0.0 387.2063n {vdd} 402.7312n {vdd} 402.8313n 0.0 418.3562n 0.0 418.4563n {vdd} 433.9812n {vdd} 434.0813n 0.0 449.6062n 0.0 449.7063n {vdd} 465.2312n {vdd} 465.3313n 0.0 480.8562n 0.0 480.9563n {vdd} 496.4812n {vdd} 496.5813n 0.0 512.1063n 0.0 512.2062n {vdd} 527.7313n {vdd} 527.8312n 0.0 543.3563n 0.0 543.4562n {vdd} 558.9813n {vdd} 559.0812n 0.0 574.6063n 0.0 574.7062n {vdd} 590.2313n {vdd} 590.3312n 0.0 605.8563n 0.0 605.9562n {vdd} 621.4813n {vdd} 621.5812n 0.0 637.1063n 0.0 637.2062n {vdd} 652.7313n {vdd} 652.8312n 0.0 668.3563n 0.0 668.4562n {vdd} 683.9813n {vdd} 684.0812n 0.0 699.6063n 0.0 699.7062n {vdd} 715.2313n {vdd} 715.3312n 0.0 730.8563n 0.0 730.9562n {vdd} 746.4813n {vdd} 746.5812n 0.0 762.1063n 0.0 762.2062n {vdd} 777.7313n {vdd} 777.8312n 0.0 793.3563n 0.0 793.4562n {vdd} 808.9813n {vdd} 809.0812n 0.0 824.6063n 0.0 824.7062n {vdd} 840.2313n {vdd} 840.3312n 0.0 855.8563n 0.0 855.9562n {vdd} 871.4813n {vdd} 871.5812n 0.0 887.1063n 0.0 887.2062n {vdd} 902.7313n {vdd} 902.8312n 0.0 918.3563n 0.0 918.4562n {vdd} 933.9813n {vdd} 934.0812n 0.0 949.6063n 0.0 949.7062n {vdd} 965.2313n {vdd} 965.3312n 0.0 980.8563n 0.0 980.9562n {vdd} 996.4813n {vdd} 996.5812n 0.0 1012.1063n 0.0 1012.2062n {vdd} 1027.7313n {vdd} 1027.8312n 0.0 1043.3563n 0.0 1043.4562n {vdd} 1058.9813n {vdd} 1059.0812n 0.0 1074.6063n 0.0 1074.7062n {vdd} 1090.2313n {vdd} 1090.3312n 0.0 1105.8563n 0.0 1105.9562n {vdd} 1121.4813n {vdd} 1121.5812n 0.0 1137.1063n 0.0 1137.2062n {vdd} 1152.7313n {vdd} 1152.8312n 0.0 1168.3563n 0.0 1168.4562n {vdd} 1183.9813n {vdd} 1184.0812n 0.0 1199.6063n 0.0 1199.7062n {vdd} 1215.2313n {vdd} 1215.3312n 0.0 1230.8563n 0.0 1230.9562n {vdd} 1246.4813n {vdd} 1246.5812n 0.0 1262.1063n 0.0 1262.2062n {vdd} 1277.7313n {vdd} 1277.8312n 0.0 1293.3563n 0.0 1293.4562n {vdd} 1308.9813n {vdd} 1309.0812n 0.0 1324.6063n 0.0 1324.7062n {vdd} 1340.2313n {vdd} 1340.3312n 0.0 1355.8563n 0.0 1355.9562n {vdd} 1371.4813n {vdd} 1371.5812n 0.0 1387.1063n 0.0 1387.2062n {vdd} 1402.7313n {vdd} 1402.8312n 0.0 1418.3563n 0.0 1418.4562n {vdd} 1433.9813n {vdd} 1434.0812n 0.0 1449.6063n 0.0 1449.7062n {vdd} 1465.2313n {vdd} 1465.3312n 0.0 1480.8563n 0.0 1480.9562n {vdd} 1496.4813n {vdd} 1496.5812n 0.0 1512.1063n 0.0 1512.2062n {vdd} 1527.7313n {vdd} 1527.8312n 0.0 1543.3563n 0.0 1543.4562n {vdd} 1558.9813n {vdd} 1559.0812n 0.0 1574.6063n 0.0 1574.7062n {vdd} 1590.2313n {vdd} 1590.3312n 0.0 1605.8563n 0.0 1605.9562n {vdd} 1621.4813n {vdd} 1621.5812n 0.0 1637.1063n 0.0 1637.2062n {vdd} 1652.7313n {vdd} 1652.8312n 0.0 1668.3563n 0.0 1668.4562n {vdd} 1683.9813n {vdd} 1684.0812n 0.0 1699.6063n 0.0 1699.7062n {vdd} 1715.2313n {vdd} 1715.3312n 0.0 1730.8563n 0.0 1730.9562n {vdd} 1746.4813n {vdd} 1746.5812n 0.0 1762.1063n 0.0 1762.2062n {vdd} 1777.7313n {vdd} 1777.8312n 0.0 1793.3563n 0.0 1793.4562n {vdd} 1808.9813n {vdd} 1809.0812n 0.0 1824.6063n 0.0 1824.7062n {vdd} 1840.2313n {vdd} 1840.3312n 0.0 1855.8563n 0.0 1855.9562n {vdd} 1871.4813n {vdd} 1871.5812n 0.0 1887.1063n 0.0 1887.2062n {vdd} 1902.7313n {vdd} 1902.8312n 0.0 1918.3563n 0.0 1918.4562n {vdd} 1933.9813n {vdd} 1934.0812n 0.0 1949.6063n 0.0 1949.7062n {vdd} 1965.2313n {vdd} 1965.3312n 0.0 1980.8563n 0.0 1980.9562n {vdd} 1996.4813n {vdd} 1996.5812n 0.0 2012.1063n 0.0 2012.2062n {vdd} 2027.7313n {vdd} 2027.8312n 0.0 2043.3563n 0.0 2043.4562n {vdd} 2058.9812n {vdd} 2059.0813n 0.0)
xbiasc2 vref ibias1c2 ibias2c2 iprec2 ik0c2 vbdac1c2 vbdac2c2 vdd 0 bias
xintc2 inpc2 innc2 vgpc2 vgnc2 vgpc2 vgnc2 outpc2 outnc2 cmc2 cmc2 vref ibias1c2 rst vdd 0 integrator1
xdacc2 dpc2 dnc2 vgpc2 vgnc2 vbdac1c2 vdd 0 dac1_linear
rloadpc2 outpc2 vg2 6.95k ; R2 at ss_hot
rloadnc2 outnc2 vg2 6.95k
xmprec2 iprec2 iprec2 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; the comparator's load
rk0c2 ik0c2 0 3.9k
xmbias2c2 ibias2c2 ibias2c2 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; integrator2's load
cbdac2c2 vbdac2c2 0 1p

* LEVEL +0.25, pattern mean +0.250000
vinpc3 inpc3s 0 {vicm + dacgain * 0.250000 * 0.2}
vinnc3 innc3s 0 {vicm - dacgain * 0.250000 * 0.2}
rinpc3 inpc3s inpc3 50
rinnc3 innc3s innc3 50
vdpc3 dpc3 0 PWL(0.0000n {vdd} 74.6063n {vdd} 74.7062n 0.0 90.2313n 0.0 90.3312n {vdd} 121.4813n {vdd} 121.5812n 0.0 137.1062n 0.0 137.2063n {vdd} 152.7312n {vdd} 152.8313n 0.0 160.5437n 0.0 160.6438n {vdd} 176.1687n {vdd} 176.2688n 0.0 183.9812n 0.0 184.0813n {vdd} 199.6062n {vdd} 199.7063n 0.0 215.2312n 0.0 215.3313n {vdd} 246.4812n {vdd} 246.5813n 0.0 262.1062n 0.0 262.2063n {vdd} 277.7312n {vdd} 277.8313n 0.0 285.5437n 0.0 285.6438n {vdd} 301.1687n {vdd} 301.2688n 0.0 308.9812n 0.0 309.0813n {vdd} 324.6062n {vdd} 324.7063n 0.0 340.2312n 0.0 340.3313n {vdd} 371.4812n {vdd} 371.5813n 0.0 387.1062n 0.0 387.2063n {vdd} 402.7312n {vdd} 402.8313n 0.0 410.5437n 0.0 410.6438n {vdd} 426.1687n {vdd} 426.2688n 0.0 433.9812n 0.0 434.0813n {vdd} 449.6062n {vdd} 449.7063n 0.0 465.2312n 0.0 465.3313n {vdd} 496.4812n {vdd} 496.5813n 0.0 512.1063n 0.0 512.2062n {vdd} 527.7313n {vdd} 527.8312n 0.0 535.5438n 0.0 535.6437n {vdd} 551.1688n {vdd} 551.2687n 0.0 558.9813n 0.0 559.0812n {vdd} 574.6063n {vdd} 574.7062n 0.0 590.2313n 0.0 590.3312n {vdd} 621.4813n {vdd} 621.5812n 0.0 637.1063n 0.0 637.2062n {vdd} 652.7313n {vdd} 652.8312n 0.0 660.5438n 0.0 660.6437n {vdd} 676.1688n {vdd} 676.2687n 0.0 683.9813n 0.0 684.0812n {vdd} 699.6063n {vdd} 699.7062n 0.0 715.2313n 0.0 715.3312n {vdd} 746.4813n {vdd} 746.5812n 0.0 762.1063n 0.0 762.2062n {vdd} 777.7313n {vdd} 777.8312n 0.0 785.5438n 0.0 785.6437n {vdd} 801.1688n {vdd} 801.2687n 0.0 808.9813n 0.0 809.0812n {vdd} 824.6063n {vdd} 824.7062n 0.0 840.2313n 0.0 840.3312n {vdd} 871.4813n {vdd} 871.5812n 0.0 887.1063n 0.0 887.2062n {vdd} 902.7313n {vdd} 902.8312n 0.0 910.5438n 0.0 910.6437n {vdd} 926.1688n {vdd} 926.2687n 0.0 933.9813n 0.0 934.0812n {vdd} 949.6063n {vdd} 949.7062n 0.0 965.2313n 0.0 965.3312n {vdd} 996.4813n {vdd} 996.5812n 0.0 1012.1063n 0.0 1012.2062n {vdd} 1027.7313n {vdd} 1027.8312n 0.0 1035.5438n 0.0 1035.6437n {vdd} 1051.1688n {vdd} 1051.2687n 0.0 1058.9813n 0.0 1059.0812n {vdd} 1074.6063n {vdd} 1074.7062n 0.0 1090.2313n 0.0 1090.3312n {vdd} 1121.4813n {vdd} 1121.5812n 0.0 1137.1063n 0.0 1137.2062n {vdd} 1152.7313n {vdd} 1152.8312n 0.0 1160.5438n 0.0 1160.6437n {vdd} 1176.1688n {vdd} 1176.2687n 0.0 1183.9813n 0.0 1184.0812n {vdd} 1199.6063n {vdd} 1199.7062n 0.0 1215.2313n 0.0 1215.3312n {vdd} 1246.4813n {vdd} 1246.5812n 0.0 1262.1063n 0.0 1262.2062n {vdd} 1277.7313n {vdd} 1277.8312n 0.0 1285.5438n 0.0 1285.6437n {vdd} 1301.1688n {vdd} 1301.2687n 0.0 1308.9813n 0.0 1309.0812n {vdd} 1324.6063n {vdd} 1324.7062n 0.0 1340.2313n 0.0 1340.3312n {vdd} 1371.4813n {vdd} 1371.5812n 0.0 1387.1063n 0.0 1387.2062n {vdd} 1402.7313n {vdd} 1402.8312n 0.0 1410.5438n 0.0 1410.6437n {vdd} 1426.1688n {vdd} 1426.2687n 0.0 1433.9813n 0.0 1434.0812n {vdd} 1449.6063n {vdd} 1449.7062n 0.0 1465.2313n 0.0 1465.3312n {vdd} 1496.4813n {vdd} 1496.5812n 0.0 1512.1063n 0.0 1512.2062n {vdd} 1527.7313n {vdd} 1527.8312n 0.0 1535.5438n 0.0 1535.6437n {vdd} 1551.1688n {vdd} 1551.2687n 0.0 1558.9813n 0.0 1559.0812n {vdd} 1574.6063n {vdd} 1574.7062n 0.0 1590.2313n 0.0 1590.3312n {vdd} 1621.4813n {vdd} 1621.5812n 0.0 1637.1063n 0.0 1637.2062n {vdd} 1652.7313n {vdd} 1652.8312n 0.0 1660.5438n 0.0 1660.6437n {vdd} 1676.1688n {vdd} 1676.2687n 0.0 1683.9813n 0.0 1684.0812n {vdd} 1699.6063n {vdd} 1699.7062n 0.0 1715.2313n 0.0 1715.3312n {vdd} 1746.4813n {vdd} 1746.5812n 0.0 1762.1063n 0.0 1762.2062n {vdd} 1777.7313n {vdd} 1777.8312n 0.0 1785.5438n 0.0 1785.6437n {vdd} 1801.1688n {vdd} 1801.2687n 0.0 1808.9813n 0.0 1809.0812n {vdd} 1824.6063n {vdd} 1824.7062n 0.0 1840.2313n 0.0 1840.3312n {vdd} 1871.4813n {vdd} 1871.5812n 0.0 1887.1063n 0.0 1887.2062n {vdd} 1902.7313n {vdd} 1902.8312n 0.0 1910.5438n 0.0 1910.6437n {vdd} 1926.1688n {vdd} 1926.2687n 0.0 1933.9813n 0.0 1934.0812n {vdd} 1949.6063n {vdd} 1949.7062n 0.0 1965.2313n 0.0 1965.3312n {vdd} 1996.4813n {vdd} 1996.5812n 0.0 2012.1063n 0.0 2012.2062n {vdd} 2027.7313n {vdd} 2027.8312n 0.0 2035.5438n 0.0 2035.6437n {vdd} 2051.1687n {vdd} 2051.2688n 0.0 2058.9812n 0.0 2059.0813n {vdd})
vdnc3 dnc3 0 PWL(0.0000n {vdd} 66.7938n {vdd} 66.8937n 0.0 74.6063n 0.0 74.7062n {vdd} 90.2313n {vdd} 90.3312n 0.0 121.4813n 0.0 121.5812n {vdd} 137.1062n {vdd} 137.2063n 0.0 152.7312n 0.0 152.8313n {vdd} 160.5437n {vdd} 160.6438n 0.0 176.1687n 0.0 176.2688n {vdd} 183.9812n {vdd} 184.0813n 0.0 199.6062n 0.0 199.7063n {vdd} 215.2312n {vdd} 215.3313n 0.0 246.4812n 0.0 246.5813n {vdd} 262.1062n {vdd} 262.2063n 0.0 277.7312n 0.0 277.8313n {vdd} 285.5437n {vdd} 285.6438n 0.0 301.1687n 0.0 301.2688n {vdd} 308.9812n {vdd} 309.0813n 0.0 324.6062n 0.0 324.7063n {vdd} 340.2312n {vdd} 340.3313n 0.0 371.4812n 0.0 371.5813n {vdd} 387.1062n {vdd} 387.2063n 0.0 402.7312n 0.0 402.8313n {vdd} 410.5437n {vdd} 410.6438n 0.0 426.1687n 0.0 426.2688n {vdd} 433.9812n {vdd} 434.0813n 0.0 449.6062n 0.0 449.7063n {vdd} 465.2312n {vdd} 465.3313n 0.0 496.4812n 0.0 496.5813n {vdd} 512.1063n {vdd} 512.2062n 0.0 527.7313n 0.0 527.8312n {vdd} 535.5438n {vdd} 535.6437n 0.0 551.1688n 0.0 551.2687n {vdd} 558.9813n {vdd} 559.0812n 0.0 574.6063n 0.0 574.7062n {vdd} 590.2313n {vdd} 590.3312n 0.0 621.4813n 0.0 621.5812n {vdd} 637.1063n {vdd} 637.2062n 0.0 652.7313n 0.0 652.8312n {vdd} 660.5438n {vdd} 660.6437n 0.0 676.1688n 0.0 676.2687n {vdd} 683.9813n {vdd} 684.0812n 0.0 699.6063n 0.0 699.7062n {vdd} 715.2313n {vdd} 715.3312n 0.0 746.4813n 0.0 746.5812n {vdd} 762.1063n {vdd} 762.2062n 0.0 777.7313n 0.0 777.8312n {vdd} 785.5438n {vdd} 785.6437n 0.0 801.1688n 0.0 801.2687n {vdd} 808.9813n {vdd} 809.0812n 0.0 824.6063n 0.0 824.7062n {vdd} 840.2313n {vdd} 840.3312n 0.0 871.4813n 0.0 871.5812n {vdd} 887.1063n {vdd} 887.2062n 0.0 902.7313n 0.0 902.8312n {vdd} 910.5438n {vdd} 910.6437n 0.0 926.1688n 0.0 926.2687n {vdd} 933.9813n {vdd} 934.0812n 0.0 949.6063n 0.0 949.7062n {vdd} 965.2313n {vdd} 965.3312n 0.0 996.4813n 0.0 996.5812n {vdd} 1012.1063n {vdd} 1012.2062n 0.0 1027.7313n 0.0 1027.8312n {vdd} 1035.5438n {vdd} 1035.6437n 0.0 1051.1688n 0.0 1051.2687n {vdd} 1058.9813n {vdd} 1059.0812n 0.0 1074.6063n 0.0 1074.7062n {vdd} 1090.2313n {vdd} 1090.3312n 0.0 1121.4813n 0.0 1121.5812n {vdd} 1137.1063n {vdd} 1137.2062n 0.0 1152.7313n 0.0 1152.8312n {vdd} 1160.5438n {vdd} 1160.6437n 0.0 1176.1688n 0.0 1176.2687n {vdd} 1183.9813n {vdd} 1184.0812n 0.0 1199.6063n 0.0 1199.7062n {vdd} 1215.2313n {vdd} 1215.3312n 0.0 1246.4813n 0.0 1246.5812n {vdd} 1262.1063n {vdd} 1262.2062n 0.0 1277.7313n 0.0 1277.8312n {vdd} 1285.5438n {vdd} 1285.6437n 0.0 1301.1688n 0.0 1301.2687n {vdd} 1308.9813n {vdd} 1309.0812n 0.0 1324.6063n 0.0 1324.7062n {vdd} 1340.2313n {vdd} 1340.3312n 0.0 1371.4813n 0.0 1371.5812n {vdd} 1387.1063n {vdd} 1387.2062n 0.0 1402.7313n 0.0 1402.8312n {vdd} 1410.5438n {vdd} 1410.6437n 0.0 1426.1688n 0.0 1426.2687n {vdd} 1433.9813n {vdd} 1434.0812n 0.0 1449.6063n 0.0 1449.7062n {vdd} 1465.2313n {vdd} 1465.3312n 0.0 1496.4813n 0.0 1496.5812n {vdd} 1512.1063n {vdd} 1512.2062n 0.0 1527.7313n 0.0 1527.8312n {vdd} 1535.5438n {vdd} 1535.6437n 0.0 1551.1688n 0.0 1551.2687n {vdd} 1558.9813n {vdd} 1559.0812n 0.0 1574.6063n 0.0 1574.7062n {vdd} 1590.2313n {vdd} 1590.3312n 0.0 1621.4813n 0.0 1621.5812n {vdd} 1637.1063n {vdd} 1637.2062n 0.0 1652.7313n 0.0 1652.8312n {vdd} 1660.5438n {vdd} 1660.6437n 0.0 1676.1688n 0.0 1676.2687n {vdd} 1683.9813n {vdd} 1684.0812n 0.0 1699.6063n 0.0 1699.7062n {vdd} 1715.2313n {vdd} 1715.3312n 0.0 1746.4813n 0.0 1746.5812n {vdd} 1762.1063n {vdd} 1762.2062n 0.0 1777.7313n 0.0 1777.8312n {vdd} 1785.5438n {vdd} 1785.6437n 0.0 1801.1688n 0.0 1801.2687n {vdd} 1808.9813n {vdd} 1809.0812n 0.0 1824.6063n 0.0 1824.7062n {vdd} 1840.2313n {vdd} 1840.3312n 0.0 1871.4813n 0.0 1871.5812n {vdd} 1887.1063n {vdd} 1887.2062n 0.0 1902.7313n 0.0 1902.8312n {vdd} 1910.5438n {vdd} 1910.6437n 0.0 1926.1688n 0.0 1926.2687n {vdd} 1933.9813n {vdd} 1934.0812n 0.0 1949.6063n 0.0 1949.7062n {vdd} 1965.2313n {vdd} 1965.3312n 0.0 1996.4813n 0.0 1996.5812n {vdd} 2012.1063n {vdd} 2012.2062n 0.0 2027.7313n 0.0 2027.8312n {vdd} 2035.5438n {vdd} 2035.6437n 0.0 2051.1687n 0.0 2051.2688n {vdd} 2058.9812n {vdd} 2059.0813n 0.0)
xbiasc3 vref ibias1c3 ibias2c3 iprec3 ik0c3 vbdac1c3 vbdac2c3 vdd 0 bias
xintc3 inpc3 innc3 vgpc3 vgnc3 vgpc3 vgnc3 outpc3 outnc3 cmc3 cmc3 vref ibias1c3 rst vdd 0 integrator1
xdacc3 dpc3 dnc3 vgpc3 vgnc3 vbdac1c3 vdd 0 dac1_linear
rloadpc3 outpc3 vg2 6.95k ; R2 at ss_hot
rloadnc3 outnc3 vg2 6.95k
xmprec3 iprec3 iprec3 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; the comparator's load
rk0c3 ik0c3 0 3.9k
xmbias2c3 ibias2c3 ibias2c3 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; integrator2's load
cbdac2c3 vbdac2c3 0 1p

* LEVEL +0.50, pattern mean +0.500000
vinpc4 inpc4s 0 {vicm + dacgain * 0.500000 * 0.2}
vinnc4 innc4s 0 {vicm - dacgain * 0.500000 * 0.2}
rinpc4 inpc4s inpc4 50
rinnc4 innc4s innc4 50
vdpc4 dpc4 0 PWL(0.0000n {vdd} 74.6063n {vdd} 74.7062n 0.0 82.4188n 0.0 82.5187n {vdd} 98.0438n {vdd} 98.1437n 0.0 105.8563n 0.0 105.9562n {vdd} 137.1062n {vdd} 137.2063n 0.0 144.9187n 0.0 145.0188n {vdd} 160.5437n {vdd} 160.6438n 0.0 168.3562n 0.0 168.4563n {vdd} 199.6062n {vdd} 199.7063n 0.0 207.4187n 0.0 207.5188n {vdd} 223.0437n {vdd} 223.1438n 0.0 230.8562n 0.0 230.9563n {vdd} 262.1062n {vdd} 262.2063n 0.0 269.9187n 0.0 270.0188n {vdd} 285.5437n {vdd} 285.6438n 0.0 293.3562n 0.0 293.4563n {vdd} 324.6062n {vdd} 324.7063n 0.0 332.4187n 0.0 332.5188n {vdd} 348.0437n {vdd} 348.1438n 0.0 355.8562n 0.0 355.9563n {vdd} 387.1062n {vdd} 387.2063n 0.0 394.9187n 0.0 395.0188n {vdd} 410.5437n {vdd} 410.6438n 0.0 418.3562n 0.0 418.4563n {vdd} 449.6062n {vdd} 449.7063n 0.0 457.4187n 0.0 457.5188n {vdd} 473.0437n {vdd} 473.1438n 0.0 480.8562n 0.0 480.9563n {vdd} 512.1063n {vdd} 512.2062n 0.0 519.9188n 0.0 520.0187n {vdd} 535.5438n {vdd} 535.6437n 0.0 543.3563n 0.0 543.4562n {vdd} 574.6063n {vdd} 574.7062n 0.0 582.4188n 0.0 582.5187n {vdd} 598.0438n {vdd} 598.1437n 0.0 605.8563n 0.0 605.9562n {vdd} 637.1063n {vdd} 637.2062n 0.0 644.9188n 0.0 645.0187n {vdd} 660.5438n {vdd} 660.6437n 0.0 668.3563n 0.0 668.4562n {vdd} 699.6063n {vdd} 699.7062n 0.0 707.4188n 0.0 707.5187n {vdd} 723.0438n {vdd} 723.1437n 0.0 730.8563n 0.0 730.9562n {vdd} 762.1063n {vdd} 762.2062n 0.0 769.9188n 0.0 770.0187n {vdd} 785.5438n {vdd} 785.6437n 0.0 793.3563n 0.0 793.4562n {vdd} 824.6063n {vdd} 824.7062n 0.0 832.4188n 0.0 832.5187n {vdd} 848.0438n {vdd} 848.1437n 0.0 855.8563n 0.0 855.9562n {vdd} 887.1063n {vdd} 887.2062n 0.0 894.9188n 0.0 895.0187n {vdd} 910.5438n {vdd} 910.6437n 0.0 918.3563n 0.0 918.4562n {vdd} 949.6063n {vdd} 949.7062n 0.0 957.4188n 0.0 957.5187n {vdd} 973.0438n {vdd} 973.1437n 0.0 980.8563n 0.0 980.9562n {vdd} 1012.1063n {vdd} 1012.2062n 0.0 1019.9188n 0.0 1020.0187n {vdd} 1035.5438n {vdd} 1035.6437n 0.0 1043.3563n 0.0 1043.4562n {vdd} 1074.6063n {vdd} 1074.7062n 0.0 1082.4188n 0.0 1082.5187n {vdd} 1098.0438n {vdd} 1098.1437n 0.0 1105.8563n 0.0 1105.9562n {vdd} 1137.1063n {vdd} 1137.2062n 0.0 1144.9188n 0.0 1145.0187n {vdd} 1160.5438n {vdd} 1160.6437n 0.0 1168.3563n 0.0 1168.4562n {vdd} 1199.6063n {vdd} 1199.7062n 0.0 1207.4188n 0.0 1207.5187n {vdd} 1223.0438n {vdd} 1223.1437n 0.0 1230.8563n 0.0 1230.9562n {vdd} 1262.1063n {vdd} 1262.2062n 0.0 1269.9188n 0.0 1270.0187n {vdd} 1285.5438n {vdd} 1285.6437n 0.0 1293.3563n 0.0 1293.4562n {vdd} 1324.6063n {vdd} 1324.7062n 0.0 1332.4188n 0.0 1332.5187n {vdd} 1348.0438n {vdd} 1348.1437n 0.0 1355.8563n 0.0 1355.9562n {vdd} 1387.1063n {vdd} 1387.2062n 0.0 1394.9188n 0.0 1395.0187n {vdd} 1410.5438n {vdd} 1410.6437n 0.0 1418.3563n 0.0 1418.4562n {vdd} 1449.6063n {vdd} 1449.7062n 0.0 1457.4188n 0.0 1457.5187n {vdd} 1473.0438n {vdd} 1473.1437n 0.0 1480.8563n 0.0 1480.9562n {vdd} 1512.1063n {vdd} 1512.2062n 0.0 1519.9188n 0.0 1520.0187n {vdd} 1535.5438n {vdd} 1535.6437n 0.0 1543.3563n 0.0 1543.4562n {vdd} 1574.6063n {vdd} 1574.7062n 0.0 1582.4188n 0.0 1582.5187n {vdd} 1598.0438n {vdd} 1598.1437n 0.0 1605.8563n 0.0 1605.9562n {vdd} 1637.1063n {vdd} 1637.2062n 0.0 1644.9188n 0.0 1645.0187n {vdd} 1660.5438n {vdd} 1660.6437n 0.0 1668.3563n 0.0 1668.4562n {vdd} 1699.6063n {vdd} 1699.7062n 0.0 1707.4188n 0.0 1707.5187n {vdd} 1723.0438n {vdd} 1723.1437n 0.0 1730.8563n 0.0 1730.9562n {vdd} 1762.1063n {vdd} 1762.2062n 0.0 1769.9188n 0.0 1770.0187n {vdd} 1785.5438n {vdd} 1785.6437n 0.0 1793.3563n 0.0 1793.4562n {vdd} 1824.6063n {vdd} 1824.7062n 0.0 1832.4188n 0.0 1832.5187n {vdd} 1848.0438n {vdd} 1848.1437n 0.0 1855.8563n 0.0 1855.9562n {vdd} 1887.1063n {vdd} 1887.2062n 0.0 1894.9188n 0.0 1895.0187n {vdd} 1910.5438n {vdd} 1910.6437n 0.0 1918.3563n 0.0 1918.4562n {vdd} 1949.6063n {vdd} 1949.7062n 0.0 1957.4188n 0.0 1957.5187n {vdd} 1973.0438n {vdd} 1973.1437n 0.0 1980.8563n 0.0 1980.9562n {vdd} 2012.1063n {vdd} 2012.2062n 0.0 2019.9188n 0.0 2020.0187n {vdd} 2035.5438n {vdd} 2035.6437n 0.0 2043.3563n 0.0 2043.4562n {vdd})
vdnc4 dnc4 0 PWL(0.0000n {vdd} 66.7938n {vdd} 66.8937n 0.0 74.6063n 0.0 74.7062n {vdd} 82.4188n {vdd} 82.5187n 0.0 98.0438n 0.0 98.1437n {vdd} 105.8563n {vdd} 105.9562n 0.0 137.1062n 0.0 137.2063n {vdd} 144.9187n {vdd} 145.0188n 0.0 160.5437n 0.0 160.6438n {vdd} 168.3562n {vdd} 168.4563n 0.0 199.6062n 0.0 199.7063n {vdd} 207.4187n {vdd} 207.5188n 0.0 223.0437n 0.0 223.1438n {vdd} 230.8562n {vdd} 230.9563n 0.0 262.1062n 0.0 262.2063n {vdd} 269.9187n {vdd} 270.0188n 0.0 285.5437n 0.0 285.6438n {vdd} 293.3562n {vdd} 293.4563n 0.0 324.6062n 0.0 324.7063n {vdd} 332.4187n {vdd} 332.5188n 0.0 348.0437n 0.0 348.1438n {vdd} 355.8562n {vdd} 355.9563n 0.0 387.1062n 0.0 387.2063n {vdd} 394.9187n {vdd} 395.0188n 0.0 410.5437n 0.0 410.6438n {vdd} 418.3562n {vdd} 418.4563n 0.0 449.6062n 0.0 449.7063n {vdd} 457.4187n {vdd} 457.5188n 0.0 473.0437n 0.0 473.1438n {vdd} 480.8562n {vdd} 480.9563n 0.0 512.1063n 0.0 512.2062n {vdd} 519.9188n {vdd} 520.0187n 0.0 535.5438n 0.0 535.6437n {vdd} 543.3563n {vdd} 543.4562n 0.0 574.6063n 0.0 574.7062n {vdd} 582.4188n {vdd} 582.5187n 0.0 598.0438n 0.0 598.1437n {vdd} 605.8563n {vdd} 605.9562n 0.0 637.1063n 0.0 637.2062n {vdd} 644.9188n {vdd} 645.0187n 0.0 660.5438n 0.0 660.6437n {vdd} 668.3563n {vdd} 668.4562n 0.0 699.6063n 0.0 699.7062n {vdd} 707.4188n {vdd} 707.5187n 0.0 723.0438n 0.0 723.1437n {vdd} 730.8563n {vdd} 730.9562n 0.0 762.1063n 0.0 762.2062n {vdd} 769.9188n {vdd} 770.0187n 0.0 785.5438n 0.0 785.6437n {vdd} 793.3563n {vdd} 793.4562n 0.0 824.6063n 0.0 824.7062n {vdd} 832.4188n {vdd} 832.5187n 0.0 848.0438n 0.0 848.1437n {vdd} 855.8563n {vdd} 855.9562n 0.0 887.1063n 0.0 887.2062n {vdd} 894.9188n {vdd} 895.0187n 0.0 910.5438n 0.0 910.6437n {vdd} 918.3563n {vdd} 918.4562n 0.0 949.6063n 0.0 949.7062n {vdd} 957.4188n {vdd} 957.5187n 0.0 973.0438n 0.0 973.1437n {vdd} 980.8563n {vdd} 980.9562n 0.0 1012.1063n 0.0 1012.2062n {vdd} 1019.9188n {vdd} 1020.0187n 0.0 1035.5438n 0.0 1035.6437n {vdd} 1043.3563n {vdd} 1043.4562n 0.0 1074.6063n 0.0 1074.7062n {vdd} 1082.4188n {vdd} 1082.5187n 0.0 1098.0438n 0.0 1098.1437n {vdd} 1105.8563n {vdd} 1105.9562n 0.0 1137.1063n 0.0 1137.2062n {vdd} 1144.9188n {vdd} 1145.0187n 0.0 1160.5438n 0.0 1160.6437n {vdd} 1168.3563n {vdd} 1168.4562n 0.0 1199.6063n 0.0 1199.7062n {vdd} 1207.4188n {vdd} 1207.5187n 0.0 1223.0438n 0.0 1223.1437n {vdd} 1230.8563n {vdd} 1230.9562n 0.0 1262.1063n 0.0 1262.2062n {vdd} 1269.9188n {vdd} 1270.0187n 0.0 1285.5438n 0.0 1285.6437n {vdd} 1293.3563n {vdd} 1293.4562n 0.0 1324.6063n 0.0 1324.7062n {vdd} 1332.4188n {vdd} 1332.5187n 0.0 1348.0438n 0.0 1348.1437n {vdd} 1355.8563n {vdd} 1355.9562n 0.0 1387.1063n 0.0 1387.2062n {vdd} 1394.9188n {vdd} 1395.0187n 0.0 1410.5438n 0.0 1410.6437n {vdd} 1418.3563n {vdd} 1418.4562n 0.0 1449.6063n 0.0 1449.7062n {vdd} 1457.4188n {vdd} 1457.5187n 0.0 1473.0438n 0.0 1473.1437n {vdd} 1480.8563n {vdd} 1480.9562n 0.0 1512.1063n 0.0 1512.2062n {vdd} 1519.9188n {vdd} 1520.0187n 0.0 1535.5438n 0.0 1535.6437n {vdd} 1543.3563n {vdd} 1543.4562n 0.0 1574.6063n 0.0 1574.7062n {vdd} 1582.4188n {vdd} 1582.5187n 0.0 1598.0438n 0.0 1598.1437n {vdd} 1605.8563n {vdd} 1605.9562n 0.0 1637.1063n 0.0 1637.2062n {vdd} 1644.9188n {vdd} 1645.0187n 0.0 1660.5438n 0.0 1660.6437n {vdd} 1668.3563n {vdd} 1668.4562n 0.0 1699.6063n 0.0 1699.7062n {vdd} 1707.4188n {vdd} 1707.5187n 0.0 1723.0438n 0.0 1723.1437n {vdd} 1730.8563n {vdd} 1730.9562n 0.0 1762.1063n 0.0 1762.2062n {vdd} 1769.9188n {vdd} 1770.0187n 0.0 1785.5438n 0.0 1785.6437n {vdd} 1793.3563n {vdd} 1793.4562n 0.0 1824.6063n 0.0 1824.7062n {vdd} 1832.4188n {vdd} 1832.5187n 0.0 1848.0438n 0.0 1848.1437n {vdd} 1855.8563n {vdd} 1855.9562n 0.0 1887.1063n 0.0 1887.2062n {vdd} 1894.9188n {vdd} 1895.0187n 0.0 1910.5438n 0.0 1910.6437n {vdd} 1918.3563n {vdd} 1918.4562n 0.0 1949.6063n 0.0 1949.7062n {vdd} 1957.4188n {vdd} 1957.5187n 0.0 1973.0438n 0.0 1973.1437n {vdd} 1980.8563n {vdd} 1980.9562n 0.0 2012.1063n 0.0 2012.2062n {vdd} 2019.9188n {vdd} 2020.0187n 0.0 2035.5438n 0.0 2035.6437n {vdd} 2043.3563n {vdd} 2043.4562n 0.0)
xbiasc4 vref ibias1c4 ibias2c4 iprec4 ik0c4 vbdac1c4 vbdac2c4 vdd 0 bias
xintc4 inpc4 innc4 vgpc4 vgnc4 vgpc4 vgnc4 outpc4 outnc4 cmc4 cmc4 vref ibias1c4 rst vdd 0 integrator1
xdacc4 dpc4 dnc4 vgpc4 vgnc4 vbdac1c4 vdd 0 dac1_linear
rloadpc4 outpc4 vg2 6.95k ; R2 at ss_hot
rloadnc4 outnc4 vg2 6.95k
xmprec4 iprec4 iprec4 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; the comparator's load
rk0c4 ik0c4 0 3.9k
xmbias2c4 ibias2c4 ibias2c4 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; integrator2's load
cbdac2c4 vbdac2c4 0 1p

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
tran 100p 2062.5000n 0 100p
let vg0 = v(vgpc0) - v(vgnc0)
meas tran vgmean0 avg vg0 from=562.5000n to=2062.5000n
let out0 = v(outpc0) - v(outnc0)
meas tran outmax0 max out0 from=562.5000n to=2062.5000n
meas tran outmin0 min out0 from=562.5000n to=2062.5000n
meas tran outend0 find out0 at=2062.5000n
meas tran outavg0 avg out0 from=62.5000n to=2062.5000n
echo "level -0.50: vg_mean_v = $&vgmean0"
let vg1 = v(vgpc1) - v(vgnc1)
meas tran vgmean1 avg vg1 from=562.5000n to=2062.5000n
let out1 = v(outpc1) - v(outnc1)
meas tran outmax1 max out1 from=562.5000n to=2062.5000n
meas tran outmin1 min out1 from=562.5000n to=2062.5000n
meas tran outend1 find out1 at=2062.5000n
meas tran outavg1 avg out1 from=62.5000n to=2062.5000n
echo "level -0.25: vg_mean_v = $&vgmean1"
let vg2 = v(vgpc2) - v(vgnc2)
meas tran vgmean2 avg vg2 from=562.5000n to=2062.5000n
let out2 = v(outpc2) - v(outnc2)
meas tran outmax2 max out2 from=562.5000n to=2062.5000n
meas tran outmin2 min out2 from=562.5000n to=2062.5000n
meas tran outend2 find out2 at=2062.5000n
meas tran outavg2 avg out2 from=62.5000n to=2062.5000n
echo "level +0.00: vg_mean_v = $&vgmean2"
let vg3 = v(vgpc3) - v(vgnc3)
meas tran vgmean3 avg vg3 from=562.5000n to=2062.5000n
let out3 = v(outpc3) - v(outnc3)
meas tran outmax3 max out3 from=562.5000n to=2062.5000n
meas tran outmin3 min out3 from=562.5000n to=2062.5000n
meas tran outend3 find out3 at=2062.5000n
meas tran outavg3 avg out3 from=62.5000n to=2062.5000n
echo "level +0.25: vg_mean_v = $&vgmean3"
let vg4 = v(vgpc4) - v(vgnc4)
meas tran vgmean4 avg vg4 from=562.5000n to=2062.5000n
let out4 = v(outpc4) - v(outnc4)
meas tran outmax4 max out4 from=562.5000n to=2062.5000n
meas tran outmin4 min out4 from=562.5000n to=2062.5000n
meas tran outend4 find out4 at=2062.5000n
meas tran outavg4 avg out4 from=62.5000n to=2062.5000n
echo "level +0.50: vg_mean_v = $&vgmean4"
let odd_quarter = (vgmean3 - vgmean1) / 2
let odd_half = (vgmean4 - vgmean0) / 2
let cubic = (odd_half - 2 * odd_quarter) / 0.09375 / 0.4
echo "vg_cubic_fs = $&cubic"
.endc
.end
