Input buffer stress over a code walk

* supplies, separate so that the buffers' own current is seen
Vdrv vdrv 0 {vdd}
Vdac vdac 0 {vdd}

* inputs through 50 ohm, 1 ns edges, EN every 20 ns and RNG every 40 ns
Ven ens 0 pulse(0 {vdd} 40n 1n 1n 19n 40n)
Vrng rngs 0 pulse(0 {vdd} 60n 1n 1n 39n 80n)
Ren ens en 50
Rrng rngs rng 50
Rd5 d5s d5 50
Rd4 d4s d4 50
Rd3 d3s d3 50
Rd2 d2s d2 50
Rd1 d1s d1 50
Rd0 d0s d0 50

Xdrv vdrv 0 en rng d5 d4 d3 d2 d1 d0 eni enb rngi rngb dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 zero hb_drv

* loads: 1 pF for the later blocks, the DAC on the code lines
Ceni eni 0 1p
Cenb enb 0 1p
Crngi rngi 0 1p
Crngb rngb 0 1p
Czero zero 0 1p
Ibp vbp 0 40u
Ibc vbpc 0 20u
Vr r 0 0.25
Vrc rc 0 0.35
Xdac vdac vbp vbpc dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 r rc 0 hb_dac

* code walk, one code every 20 ns from 40 ns
* Each three-bit half walks through every ordered pair of its eight states four times. The other
* half stays at 000, then at 001 or 100, then moves in step, then moves to the complement. The
* walk ends with 31, 32, 31, 32, 0, 63 and 0.
Vd5 d5s 0 pwl(0n 0 160n 0 161n {vdd} 180n {vdd} 181n 0 200n 0 201n {vdd} 220n {vdd} 221n 0
+ 240n 0 241n {vdd} 260n {vdd} 261n 0 280n 0 281n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd}
+ 420n {vdd} 421n 0 440n 0 441n {vdd} 460n {vdd} 461n 0 480n 0 481n {vdd} 500n {vdd} 501n 0
+ 520n 0 521n {vdd} 540n {vdd} 541n 0 600n 0 601n {vdd} 620n {vdd} 621n 0 640n 0 641n {vdd}
+ 660n {vdd} 661n 0 680n 0 681n {vdd} 700n {vdd} 701n 0 720n 0 721n {vdd} 740n {vdd} 741n 0
+ 760n 0 761n {vdd} 780n {vdd} 781n 0 800n 0 801n {vdd} 820n {vdd} 821n 0 840n 0 841n {vdd}
+ 860n {vdd} 861n 0 880n 0 881n {vdd} 1140n {vdd} 1141n 0 1300n 0 1301n {vdd} 1320n {vdd}
+ 1321n 0 1340n 0 1341n {vdd} 1360n {vdd} 1361n 0 1380n 0 1381n {vdd} 1400n {vdd} 1401n 0
+ 1420n 0 1421n {vdd} 1440n {vdd} 1441n 0 1540n 0 1541n {vdd} 1560n {vdd} 1561n 0 1580n 0
+ 1581n {vdd} 1600n {vdd} 1601n 0 1620n 0 1621n {vdd} 1640n {vdd} 1641n 0 1660n 0 1661n {vdd}
+ 1680n {vdd} 1681n 0 1740n 0 1741n {vdd} 1760n {vdd} 1761n 0 1780n 0 1781n {vdd} 1800n {vdd}
+ 1801n 0 1820n 0 1821n {vdd} 1840n {vdd} 1841n 0 1860n 0 1861n {vdd} 1880n {vdd} 1881n 0
+ 1900n 0 1901n {vdd} 1920n {vdd} 1921n 0 1940n 0 1941n {vdd} 1960n {vdd} 1961n 0 1980n 0
+ 1981n {vdd} 2000n {vdd} 2001n 0 2020n 0 2021n {vdd} 2280n {vdd} 2281n 0 3440n 0 3441n {vdd}
+ 4580n {vdd} 4581n 0 4720n 0 4721n {vdd} 4740n {vdd} 4741n 0 4760n 0 4761n {vdd} 4780n {vdd}
+ 4781n 0 4800n 0 4801n {vdd} 4820n {vdd} 4821n 0 4840n 0 4841n {vdd} 4860n {vdd} 4861n 0
+ 4960n 0 4961n {vdd} 4980n {vdd} 4981n 0 5000n 0 5001n {vdd} 5020n {vdd} 5021n 0 5040n 0
+ 5041n {vdd} 5060n {vdd} 5061n 0 5080n 0 5081n {vdd} 5100n {vdd} 5101n 0 5160n 0 5161n {vdd}
+ 5180n {vdd} 5181n 0 5200n 0 5201n {vdd} 5220n {vdd} 5221n 0 5240n 0 5241n {vdd} 5260n {vdd}
+ 5261n 0 5280n 0 5281n {vdd} 5300n {vdd} 5301n 0 5320n 0 5321n {vdd} 5340n {vdd} 5341n 0
+ 5360n 0 5361n {vdd} 5380n {vdd} 5381n 0 5400n 0 5401n {vdd} 5420n {vdd} 5421n 0 5440n 0
+ 5441n {vdd} 5700n {vdd} 5701n 0 5860n 0 5861n {vdd} 5880n {vdd} 5881n 0 5900n 0 5901n {vdd}
+ 5920n {vdd} 5921n 0 5940n 0 5941n {vdd} 5960n {vdd} 5961n 0 5980n 0 5981n {vdd} 6000n {vdd}
+ 6001n 0 6100n 0 6101n {vdd} 6120n {vdd} 6121n 0 6140n 0 6141n {vdd} 6160n {vdd} 6161n 0
+ 6180n 0 6181n {vdd} 6200n {vdd} 6201n 0 6220n 0 6221n {vdd} 6240n {vdd} 6241n 0 6300n 0
+ 6301n {vdd} 6320n {vdd} 6321n 0 6340n 0 6341n {vdd} 6360n {vdd} 6361n 0 6380n 0 6381n {vdd}
+ 6400n {vdd} 6401n 0 6420n 0 6421n {vdd} 6440n {vdd} 6441n 0 6460n 0 6461n {vdd} 6480n {vdd}
+ 6481n 0 6500n 0 6501n {vdd} 6520n {vdd} 6521n 0 6540n 0 6541n {vdd} 6560n {vdd} 6561n 0
+ 6580n 0 6581n {vdd} 6840n {vdd} 6841n 0 6880n 0 6881n {vdd} 6900n {vdd} 6901n 0 6920n 0
+ 6921n {vdd} 6940n {vdd} 6941n 0 6960n 0 6961n {vdd} 6980n {vdd} 6981n 0)
Vd4 d4s 0 pwl(0n 0 80n 0 81n {vdd} 100n {vdd} 101n 0 120n 0 121n {vdd} 140n {vdd} 141n 0 240n 0
+ 241n {vdd} 260n {vdd} 261n 0 280n 0 281n {vdd} 300n {vdd} 301n 0 320n 0 321n {vdd} 340n {vdd}
+ 341n 0 360n 0 361n {vdd} 380n {vdd} 381n 0 480n 0 481n {vdd} 500n {vdd} 501n 0 520n 0
+ 521n {vdd} 600n {vdd} 601n 0 620n 0 621n {vdd} 640n {vdd} 641n 0 660n 0 661n {vdd} 760n {vdd}
+ 761n 0 780n 0 781n {vdd} 800n {vdd} 801n 0 820n 0 821n {vdd} 900n {vdd} 901n 0 960n 0
+ 961n {vdd} 980n {vdd} 981n 0 1000n 0 1001n {vdd} 1020n {vdd} 1021n 0 1040n 0 1041n {vdd}
+ 1060n {vdd} 1061n 0 1080n 0 1081n {vdd} 1140n {vdd} 1141n 0 1220n 0 1221n {vdd} 1240n {vdd}
+ 1241n 0 1260n 0 1261n {vdd} 1280n {vdd} 1281n 0 1380n 0 1381n {vdd} 1400n {vdd} 1401n 0
+ 1420n 0 1421n {vdd} 1440n {vdd} 1441n 0 1460n 0 1461n {vdd} 1480n {vdd} 1481n 0 1500n 0
+ 1501n {vdd} 1520n {vdd} 1521n 0 1620n 0 1621n {vdd} 1640n {vdd} 1641n 0 1660n 0 1661n {vdd}
+ 1740n {vdd} 1741n 0 1760n 0 1761n {vdd} 1780n {vdd} 1781n 0 1800n 0 1801n {vdd} 1900n {vdd}
+ 1901n 0 1920n 0 1921n {vdd} 1940n {vdd} 1941n 0 1960n 0 1961n {vdd} 2040n {vdd} 2041n 0
+ 2100n 0 2101n {vdd} 2120n {vdd} 2121n 0 2140n 0 2141n {vdd} 2160n {vdd} 2161n 0 2180n 0
+ 2181n {vdd} 2200n {vdd} 2201n 0 2220n 0 2221n {vdd} 2280n {vdd} 2281n 0 4640n 0 4641n {vdd}
+ 4660n {vdd} 4661n 0 4680n 0 4681n {vdd} 4700n {vdd} 4701n 0 4800n 0 4801n {vdd} 4820n {vdd}
+ 4821n 0 4840n 0 4841n {vdd} 4860n {vdd} 4861n 0 4880n 0 4881n {vdd} 4900n {vdd} 4901n 0
+ 4920n 0 4921n {vdd} 4940n {vdd} 4941n 0 5040n 0 5041n {vdd} 5060n {vdd} 5061n 0 5080n 0
+ 5081n {vdd} 5160n {vdd} 5161n 0 5180n 0 5181n {vdd} 5200n {vdd} 5201n 0 5220n 0 5221n {vdd}
+ 5320n {vdd} 5321n 0 5340n 0 5341n {vdd} 5360n {vdd} 5361n 0 5380n 0 5381n {vdd} 5460n {vdd}
+ 5461n 0 5520n 0 5521n {vdd} 5540n {vdd} 5541n 0 5560n 0 5561n {vdd} 5580n {vdd} 5581n 0
+ 5600n 0 5601n {vdd} 5620n {vdd} 5621n 0 5640n 0 5641n {vdd} 5700n {vdd} 5701n 0 5780n 0
+ 5781n {vdd} 5800n {vdd} 5801n 0 5820n 0 5821n {vdd} 5840n {vdd} 5841n 0 5940n 0 5941n {vdd}
+ 5960n {vdd} 5961n 0 5980n 0 5981n {vdd} 6000n {vdd} 6001n 0 6020n 0 6021n {vdd} 6040n {vdd}
+ 6041n 0 6060n 0 6061n {vdd} 6080n {vdd} 6081n 0 6180n 0 6181n {vdd} 6200n {vdd} 6201n 0
+ 6220n 0 6221n {vdd} 6300n {vdd} 6301n 0 6320n 0 6321n {vdd} 6340n {vdd} 6341n 0 6360n 0
+ 6361n {vdd} 6460n {vdd} 6461n 0 6480n 0 6481n {vdd} 6500n {vdd} 6501n 0 6520n 0 6521n {vdd}
+ 6600n {vdd} 6601n 0 6660n 0 6661n {vdd} 6680n {vdd} 6681n 0 6700n 0 6701n {vdd} 6720n {vdd}
+ 6721n 0 6740n 0 6741n {vdd} 6760n {vdd} 6761n 0 6780n 0 6781n {vdd} 6840n {vdd} 6841n 0
+ 6860n 0 6861n {vdd} 6880n {vdd} 6881n 0 6900n 0 6901n {vdd} 6920n {vdd} 6921n 0 6960n 0
+ 6961n {vdd} 6980n {vdd} 6981n 0)
Vd3 d3s 0 pwl(0n 0 40n 0 41n {vdd} 60n {vdd} 61n 0 120n 0 121n {vdd} 140n {vdd} 141n 0 200n 0
+ 201n {vdd} 220n {vdd} 221n 0 280n 0 281n {vdd} 320n {vdd} 321n 0 340n 0 341n {vdd} 400n {vdd}
+ 401n 0 420n 0 421n {vdd} 480n {vdd} 481n 0 500n 0 501n {vdd} 540n {vdd} 541n 0 560n 0
+ 561n {vdd} 580n {vdd} 581n 0 640n 0 641n {vdd} 660n {vdd} 661n 0 720n 0 721n {vdd} 760n {vdd}
+ 761n 0 780n 0 781n {vdd} 840n {vdd} 841n 0 860n 0 861n {vdd} 900n {vdd} 901n 0 920n 0
+ 921n {vdd} 940n {vdd} 941n 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 1060n 0 1061n {vdd}
+ 1100n {vdd} 1101n 0 1120n 0 1121n {vdd} 1140n {vdd} 1141n 0 1180n 0 1181n {vdd} 1200n {vdd}
+ 1201n 0 1260n 0 1261n {vdd} 1280n {vdd} 1281n 0 1340n 0 1341n {vdd} 1360n {vdd} 1361n 0
+ 1420n 0 1421n {vdd} 1460n {vdd} 1461n 0 1480n 0 1481n {vdd} 1540n {vdd} 1541n 0 1560n 0
+ 1561n {vdd} 1620n {vdd} 1621n 0 1640n 0 1641n {vdd} 1680n {vdd} 1681n 0 1700n 0 1701n {vdd}
+ 1720n {vdd} 1721n 0 1780n 0 1781n {vdd} 1800n {vdd} 1801n 0 1860n 0 1861n {vdd} 1900n {vdd}
+ 1901n 0 1920n 0 1921n {vdd} 1980n {vdd} 1981n 0 2000n 0 2001n {vdd} 2040n {vdd} 2041n 0
+ 2060n 0 2061n {vdd} 2080n {vdd} 2081n 0 2140n 0 2141n {vdd} 2180n {vdd} 2181n 0 2200n 0
+ 2201n {vdd} 2240n {vdd} 2241n 0 2260n 0 2261n {vdd} 2280n {vdd} 2281n 0 4600n 0 4601n {vdd}
+ 4620n {vdd} 4621n 0 4680n 0 4681n {vdd} 4700n {vdd} 4701n 0 4760n 0 4761n {vdd} 4780n {vdd}
+ 4781n 0 4840n 0 4841n {vdd} 4880n {vdd} 4881n 0 4900n 0 4901n {vdd} 4960n {vdd} 4961n 0
+ 4980n 0 4981n {vdd} 5040n {vdd} 5041n 0 5060n 0 5061n {vdd} 5100n {vdd} 5101n 0 5120n 0
+ 5121n {vdd} 5140n {vdd} 5141n 0 5200n 0 5201n {vdd} 5220n {vdd} 5221n 0 5280n 0 5281n {vdd}
+ 5320n {vdd} 5321n 0 5340n 0 5341n {vdd} 5400n {vdd} 5401n 0 5420n 0 5421n {vdd} 5460n {vdd}
+ 5461n 0 5480n 0 5481n {vdd} 5500n {vdd} 5501n 0 5560n 0 5561n {vdd} 5600n {vdd} 5601n 0
+ 5620n 0 5621n {vdd} 5660n {vdd} 5661n 0 5680n 0 5681n {vdd} 5700n {vdd} 5701n 0 5740n 0
+ 5741n {vdd} 5760n {vdd} 5761n 0 5820n 0 5821n {vdd} 5840n {vdd} 5841n 0 5900n 0 5901n {vdd}
+ 5920n {vdd} 5921n 0 5980n 0 5981n {vdd} 6020n {vdd} 6021n 0 6040n 0 6041n {vdd} 6100n {vdd}
+ 6101n 0 6120n 0 6121n {vdd} 6180n {vdd} 6181n 0 6200n 0 6201n {vdd} 6240n {vdd} 6241n 0
+ 6260n 0 6261n {vdd} 6280n {vdd} 6281n 0 6340n 0 6341n {vdd} 6360n {vdd} 6361n 0 6420n 0
+ 6421n {vdd} 6460n {vdd} 6461n 0 6480n 0 6481n {vdd} 6540n {vdd} 6541n 0 6560n 0 6561n {vdd}
+ 6600n {vdd} 6601n 0 6620n 0 6621n {vdd} 6640n {vdd} 6641n 0 6700n 0 6701n {vdd} 6740n {vdd}
+ 6741n 0 6760n 0 6761n {vdd} 6800n {vdd} 6801n 0 6820n 0 6821n {vdd} 6840n {vdd} 6841n 0
+ 6860n 0 6861n {vdd} 6880n {vdd} 6881n 0 6900n 0 6901n {vdd} 6920n {vdd} 6921n 0 6960n 0
+ 6961n {vdd} 6980n {vdd} 6981n 0)
Vd2 d2s 0 pwl(0n 0 2440n 0 2441n {vdd} 2460n {vdd} 2461n 0 2480n 0 2481n {vdd} 2500n {vdd}
+ 2501n 0 2520n 0 2521n {vdd} 2540n {vdd} 2541n 0 2560n 0 2561n {vdd} 2580n {vdd} 2581n 0
+ 2680n 0 2681n {vdd} 2700n {vdd} 2701n 0 2720n 0 2721n {vdd} 2740n {vdd} 2741n 0 2760n 0
+ 2761n {vdd} 2780n {vdd} 2781n 0 2800n 0 2801n {vdd} 2820n {vdd} 2821n 0 2880n 0 2881n {vdd}
+ 2900n {vdd} 2901n 0 2920n 0 2921n {vdd} 2940n {vdd} 2941n 0 2960n 0 2961n {vdd} 2980n {vdd}
+ 2981n 0 3000n 0 3001n {vdd} 3020n {vdd} 3021n 0 3040n 0 3041n {vdd} 3060n {vdd} 3061n 0
+ 3080n 0 3081n {vdd} 3100n {vdd} 3101n 0 3120n 0 3121n {vdd} 3140n {vdd} 3141n 0 3160n 0
+ 3161n {vdd} 3420n {vdd} 3421n 0 3580n 0 3581n {vdd} 3600n {vdd} 3601n 0 3620n 0 3621n {vdd}
+ 3640n {vdd} 3641n 0 3660n 0 3661n {vdd} 3680n {vdd} 3681n 0 3700n 0 3701n {vdd} 3720n {vdd}
+ 3721n 0 3820n 0 3821n {vdd} 3840n {vdd} 3841n 0 3860n 0 3861n {vdd} 3880n {vdd} 3881n 0
+ 3900n 0 3901n {vdd} 3920n {vdd} 3921n 0 3940n 0 3941n {vdd} 3960n {vdd} 3961n 0 4020n 0
+ 4021n {vdd} 4040n {vdd} 4041n 0 4060n 0 4061n {vdd} 4080n {vdd} 4081n 0 4100n 0 4101n {vdd}
+ 4120n {vdd} 4121n 0 4140n 0 4141n {vdd} 4160n {vdd} 4161n 0 4180n 0 4181n {vdd} 4200n {vdd}
+ 4201n 0 4220n 0 4221n {vdd} 4240n {vdd} 4241n 0 4260n 0 4261n {vdd} 4280n {vdd} 4281n 0
+ 4300n 0 4301n {vdd} 4560n {vdd} 4561n 0 4720n 0 4721n {vdd} 4740n {vdd} 4741n 0 4760n 0
+ 4761n {vdd} 4780n {vdd} 4781n 0 4800n 0 4801n {vdd} 4820n {vdd} 4821n 0 4840n 0 4841n {vdd}
+ 4860n {vdd} 4861n 0 4960n 0 4961n {vdd} 4980n {vdd} 4981n 0 5000n 0 5001n {vdd} 5020n {vdd}
+ 5021n 0 5040n 0 5041n {vdd} 5060n {vdd} 5061n 0 5080n 0 5081n {vdd} 5100n {vdd} 5101n 0
+ 5160n 0 5161n {vdd} 5180n {vdd} 5181n 0 5200n 0 5201n {vdd} 5220n {vdd} 5221n 0 5240n 0
+ 5241n {vdd} 5260n {vdd} 5261n 0 5280n 0 5281n {vdd} 5300n {vdd} 5301n 0 5320n 0 5321n {vdd}
+ 5340n {vdd} 5341n 0 5360n 0 5361n {vdd} 5380n {vdd} 5381n 0 5400n 0 5401n {vdd} 5420n {vdd}
+ 5421n 0 5440n 0 5441n {vdd} 5700n {vdd} 5701n 0 5720n 0 5721n {vdd} 5860n {vdd} 5861n 0
+ 5880n 0 5881n {vdd} 5900n {vdd} 5901n 0 5920n 0 5921n {vdd} 5940n {vdd} 5941n 0 5960n 0
+ 5961n {vdd} 5980n {vdd} 5981n 0 6000n 0 6001n {vdd} 6100n {vdd} 6101n 0 6120n 0 6121n {vdd}
+ 6140n {vdd} 6141n 0 6160n 0 6161n {vdd} 6180n {vdd} 6181n 0 6200n 0 6201n {vdd} 6220n {vdd}
+ 6221n 0 6240n 0 6241n {vdd} 6300n {vdd} 6301n 0 6320n 0 6321n {vdd} 6340n {vdd} 6341n 0
+ 6360n 0 6361n {vdd} 6380n {vdd} 6381n 0 6400n 0 6401n {vdd} 6420n {vdd} 6421n 0 6440n 0
+ 6441n {vdd} 6460n {vdd} 6461n 0 6480n 0 6481n {vdd} 6500n {vdd} 6501n 0 6520n 0 6521n {vdd}
+ 6540n {vdd} 6541n 0 6560n 0 6561n {vdd} 6580n {vdd} 6581n 0 6840n 0 6841n {vdd} 6880n {vdd}
+ 6881n 0 6900n 0 6901n {vdd} 6920n {vdd} 6921n 0 6960n 0 6961n {vdd} 6980n {vdd} 6981n 0)
Vd1 d1s 0 pwl(0n 0 2360n 0 2361n {vdd} 2380n {vdd} 2381n 0 2400n 0 2401n {vdd} 2420n {vdd}
+ 2421n 0 2520n 0 2521n {vdd} 2540n {vdd} 2541n 0 2560n 0 2561n {vdd} 2580n {vdd} 2581n 0
+ 2600n 0 2601n {vdd} 2620n {vdd} 2621n 0 2640n 0 2641n {vdd} 2660n {vdd} 2661n 0 2760n 0
+ 2761n {vdd} 2780n {vdd} 2781n 0 2800n 0 2801n {vdd} 2880n {vdd} 2881n 0 2900n 0 2901n {vdd}
+ 2920n {vdd} 2921n 0 2940n 0 2941n {vdd} 3040n {vdd} 3041n 0 3060n 0 3061n {vdd} 3080n {vdd}
+ 3081n 0 3100n 0 3101n {vdd} 3180n {vdd} 3181n 0 3240n 0 3241n {vdd} 3260n {vdd} 3261n 0
+ 3280n 0 3281n {vdd} 3300n {vdd} 3301n 0 3320n 0 3321n {vdd} 3340n {vdd} 3341n 0 3360n 0
+ 3361n {vdd} 3420n {vdd} 3421n 0 3500n 0 3501n {vdd} 3520n {vdd} 3521n 0 3540n 0 3541n {vdd}
+ 3560n {vdd} 3561n 0 3660n 0 3661n {vdd} 3680n {vdd} 3681n 0 3700n 0 3701n {vdd} 3720n {vdd}
+ 3721n 0 3740n 0 3741n {vdd} 3760n {vdd} 3761n 0 3780n 0 3781n {vdd} 3800n {vdd} 3801n 0
+ 3900n 0 3901n {vdd} 3920n {vdd} 3921n 0 3940n 0 3941n {vdd} 4020n {vdd} 4021n 0 4040n 0
+ 4041n {vdd} 4060n {vdd} 4061n 0 4080n 0 4081n {vdd} 4180n {vdd} 4181n 0 4200n 0 4201n {vdd}
+ 4220n {vdd} 4221n 0 4240n 0 4241n {vdd} 4320n {vdd} 4321n 0 4380n 0 4381n {vdd} 4400n {vdd}
+ 4401n 0 4420n 0 4421n {vdd} 4440n {vdd} 4441n 0 4460n 0 4461n {vdd} 4480n {vdd} 4481n 0
+ 4500n 0 4501n {vdd} 4560n {vdd} 4561n 0 4640n 0 4641n {vdd} 4660n {vdd} 4661n 0 4680n 0
+ 4681n {vdd} 4700n {vdd} 4701n 0 4800n 0 4801n {vdd} 4820n {vdd} 4821n 0 4840n 0 4841n {vdd}
+ 4860n {vdd} 4861n 0 4880n 0 4881n {vdd} 4900n {vdd} 4901n 0 4920n 0 4921n {vdd} 4940n {vdd}
+ 4941n 0 5040n 0 5041n {vdd} 5060n {vdd} 5061n 0 5080n 0 5081n {vdd} 5160n {vdd} 5161n 0
+ 5180n 0 5181n {vdd} 5200n {vdd} 5201n 0 5220n 0 5221n {vdd} 5320n {vdd} 5321n 0 5340n 0
+ 5341n {vdd} 5360n {vdd} 5361n 0 5380n 0 5381n {vdd} 5460n {vdd} 5461n 0 5520n 0 5521n {vdd}
+ 5540n {vdd} 5541n 0 5560n 0 5561n {vdd} 5580n {vdd} 5581n 0 5600n 0 5601n {vdd} 5620n {vdd}
+ 5621n 0 5640n 0 5641n {vdd} 5700n {vdd} 5701n 0 5720n 0 5721n {vdd} 5780n {vdd} 5781n 0
+ 5800n 0 5801n {vdd} 5820n {vdd} 5821n 0 5840n 0 5841n {vdd} 5940n {vdd} 5941n 0 5960n 0
+ 5961n {vdd} 5980n {vdd} 5981n 0 6000n 0 6001n {vdd} 6020n {vdd} 6021n 0 6040n 0 6041n {vdd}
+ 6060n {vdd} 6061n 0 6080n 0 6081n {vdd} 6180n {vdd} 6181n 0 6200n 0 6201n {vdd} 6220n {vdd}
+ 6221n 0 6300n 0 6301n {vdd} 6320n {vdd} 6321n 0 6340n 0 6341n {vdd} 6360n {vdd} 6361n 0
+ 6460n 0 6461n {vdd} 6480n {vdd} 6481n 0 6500n 0 6501n {vdd} 6520n {vdd} 6521n 0 6600n 0
+ 6601n {vdd} 6660n {vdd} 6661n 0 6680n 0 6681n {vdd} 6700n {vdd} 6701n 0 6720n 0 6721n {vdd}
+ 6740n {vdd} 6741n 0 6760n 0 6761n {vdd} 6780n {vdd} 6781n 0 6840n 0 6841n {vdd} 6880n {vdd}
+ 6881n 0 6900n 0 6901n {vdd} 6920n {vdd} 6921n 0 6960n 0 6961n {vdd} 6980n {vdd} 6981n 0)
Vd0 d0s 0 pwl(0n 0 1160n 0 1161n {vdd} 2300n {vdd} 2301n 0 2320n 0 2321n {vdd} 2340n {vdd}
+ 2341n 0 2400n 0 2401n {vdd} 2420n {vdd} 2421n 0 2480n 0 2481n {vdd} 2500n {vdd} 2501n 0
+ 2560n 0 2561n {vdd} 2600n {vdd} 2601n 0 2620n 0 2621n {vdd} 2680n {vdd} 2681n 0 2700n 0
+ 2701n {vdd} 2760n {vdd} 2761n 0 2780n 0 2781n {vdd} 2820n {vdd} 2821n 0 2840n 0 2841n {vdd}
+ 2860n {vdd} 2861n 0 2920n 0 2921n {vdd} 2940n {vdd} 2941n 0 3000n 0 3001n {vdd} 3040n {vdd}
+ 3041n 0 3060n 0 3061n {vdd} 3120n {vdd} 3121n 0 3140n 0 3141n {vdd} 3180n {vdd} 3181n 0
+ 3200n 0 3201n {vdd} 3220n {vdd} 3221n 0 3280n 0 3281n {vdd} 3320n {vdd} 3321n 0 3340n 0
+ 3341n {vdd} 3380n {vdd} 3381n 0 3400n 0 3401n {vdd} 3420n {vdd} 3421n 0 3460n 0 3461n {vdd}
+ 3480n {vdd} 3481n 0 3540n 0 3541n {vdd} 3560n {vdd} 3561n 0 3620n 0 3621n {vdd} 3640n {vdd}
+ 3641n 0 3700n 0 3701n {vdd} 3740n {vdd} 3741n 0 3760n 0 3761n {vdd} 3820n {vdd} 3821n 0
+ 3840n 0 3841n {vdd} 3900n {vdd} 3901n 0 3920n 0 3921n {vdd} 3960n {vdd} 3961n 0 3980n 0
+ 3981n {vdd} 4000n {vdd} 4001n 0 4060n 0 4061n {vdd} 4080n {vdd} 4081n 0 4140n 0 4141n {vdd}
+ 4180n {vdd} 4181n 0 4200n 0 4201n {vdd} 4260n {vdd} 4261n 0 4280n 0 4281n {vdd} 4320n {vdd}
+ 4321n 0 4340n 0 4341n {vdd} 4360n {vdd} 4361n 0 4420n 0 4421n {vdd} 4460n {vdd} 4461n 0
+ 4480n 0 4481n {vdd} 4520n {vdd} 4521n 0 4540n 0 4541n {vdd} 4560n {vdd} 4561n 0 4600n 0
+ 4601n {vdd} 4620n {vdd} 4621n 0 4680n 0 4681n {vdd} 4700n {vdd} 4701n 0 4760n 0 4761n {vdd}
+ 4780n {vdd} 4781n 0 4840n 0 4841n {vdd} 4880n {vdd} 4881n 0 4900n 0 4901n {vdd} 4960n {vdd}
+ 4961n 0 4980n 0 4981n {vdd} 5040n {vdd} 5041n 0 5060n 0 5061n {vdd} 5100n {vdd} 5101n 0
+ 5120n 0 5121n {vdd} 5140n {vdd} 5141n 0 5200n 0 5201n {vdd} 5220n {vdd} 5221n 0 5280n 0
+ 5281n {vdd} 5320n {vdd} 5321n 0 5340n 0 5341n {vdd} 5400n {vdd} 5401n 0 5420n 0 5421n {vdd}
+ 5460n {vdd} 5461n 0 5480n 0 5481n {vdd} 5500n {vdd} 5501n 0 5560n 0 5561n {vdd} 5600n {vdd}
+ 5601n 0 5620n 0 5621n {vdd} 5660n {vdd} 5661n 0 5680n 0 5681n {vdd} 5700n {vdd} 5701n 0
+ 5720n 0 5721n {vdd} 5740n {vdd} 5741n 0 5760n 0 5761n {vdd} 5820n {vdd} 5821n 0 5840n 0
+ 5841n {vdd} 5900n {vdd} 5901n 0 5920n 0 5921n {vdd} 5980n {vdd} 5981n 0 6020n 0 6021n {vdd}
+ 6040n {vdd} 6041n 0 6100n 0 6101n {vdd} 6120n {vdd} 6121n 0 6180n 0 6181n {vdd} 6200n {vdd}
+ 6201n 0 6240n 0 6241n {vdd} 6260n {vdd} 6261n 0 6280n 0 6281n {vdd} 6340n {vdd} 6341n 0
+ 6360n 0 6361n {vdd} 6420n {vdd} 6421n 0 6460n 0 6461n {vdd} 6480n {vdd} 6481n 0 6540n 0
+ 6541n {vdd} 6560n {vdd} 6561n 0 6600n 0 6601n {vdd} 6620n {vdd} 6621n 0 6640n 0 6641n {vdd}
+ 6700n {vdd} 6701n 0 6740n 0 6741n {vdd} 6760n {vdd} 6761n 0 6800n 0 6801n {vdd} 6820n {vdd}
+ 6821n 0 6840n 0 6841n {vdd} 6880n {vdd} 6881n 0 6900n 0 6901n {vdd} 6920n {vdd} 6921n 0
+ 6960n 0 6961n {vdd} 6980n {vdd} 6981n 0)

.control
set num_threads=1
echo "running the code walk, 349 codes in 7 us"
option reltol=1e-3
tran 0.5n 7u 0 5n
write hb_drv_stress.raw
echo "wrote hb_drv_stress.raw for benches/stress.py"

* check every output 15 ns after each input edge has ended
linearize v(vdrv) v(en) v(rng) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(eni) v(enb) v(rngi) v(rngb) v(zero) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
if length(v(vdrv)) < 14001
  echo "error: the transient stopped before 7 us"
else
  echo "checking the outputs of 349 codes"
  let vd = v(vdrv)[0]
  let bad = 0
  let step = 0
  while step < 349
    let at = 2*(36 + 20*step)
    let low = 1
    foreach bit 5 4 3 2 1 0
      let want = v(d$bit)[at]/vd
      let low = low * (want lt 0.5)
      let true_level = abs(v(dp$bit)[at]/vd - want)
      let false_level = abs(v(dn$bit)[at]/vd - (1 - want))
      if true_level > 0.1 | false_level > 0.1
        echo "code step $&step: bit $bit not settled, dp $&true_level dn $&false_level off"
        let bad = bad + 1
      end
    end
    let zero_level = abs(v(zero)[at]/vd - low)
    if zero_level > 0.1
      echo "code step $&step: ZERO $&zero_level off"
      let bad = bad + 1
    end
    let step = step + 1
  end

  * EN and RNG at the same points; ENI is EN with code 0 removed, and RNGI is RNG while ENI is high
  let at = 2*40 + 32
  while at < length(v(en))
    let all_low = (v(d5)[at] lt vd/2)*(v(d4)[at] lt vd/2)*(v(d3)[at] lt vd/2)*(v(d2)[at] lt vd/2)*(v(d1)[at] lt vd/2)*(v(d0)[at] lt vd/2)
    let en_level = (v(en)[at] gt vd/2)*(1 - all_low)
    let rng_level = (v(rng)[at] gt vd/2)*en_level
    let miss = abs(v(eni)[at]/vd - en_level) + abs(v(enb)[at]/vd - (1 - en_level))
    let miss = miss + abs(v(rngi)[at]/vd - rng_level) + abs(v(rngb)[at]/vd - (1 - rng_level))
    if miss > 0.2
      echo "EN or RNG outputs off by $&miss of VDD at index $&at"
      let bad = bad + 1
    end
    let at = at + 40
  end
  echo "bad_outputs = $&bad"
end
.endc
.end
