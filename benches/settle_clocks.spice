* typed out by settle_clocks.py, do not edit
vp1 sp1 0 pwl(0n {vdd} 244n {vdd} 245n 0 500n 0 501n {vdd} 744n {vdd} 745n 0 1000n 0 1001n {vdd} 1244n {vdd} 1245n 0 1500n 0 1501n {vdd} 1744n {vdd} 1745n 0 2000n 0 2001n {vdd} 2244n {vdd} 2245n 0 2500n 0 2501n {vdd} 2744n {vdd} 2745n 0 5000n 0 5001n {vdd} 5244n {vdd} 5245n 0)
vp1b sp1b 0 pwl(0n 0 244n 0 245n {vdd} 500n {vdd} 501n 0 744n 0 745n {vdd} 1000n {vdd} 1001n 0 1244n 0 1245n {vdd} 1500n {vdd} 1501n 0 1744n 0 1745n {vdd} 2000n {vdd} 2001n 0 2244n 0 2245n {vdd} 2500n {vdd} 2501n 0 2744n 0 2745n {vdd} 5000n {vdd} 5001n 0 5244n 0 5245n {vdd})
rp1 sp1 p1 100
rp1b sp1b p1b 100
vp1e sp1e 0 pwl(0n {vdd} 241n {vdd} 242n 0 500n 0 501n {vdd} 741n {vdd} 742n 0 1000n 0 1001n {vdd} 1241n {vdd} 1242n 0 1500n 0 1501n {vdd} 1741n {vdd} 1742n 0 2000n 0 2001n {vdd} 2241n {vdd} 2242n 0 2500n 0 2501n {vdd} 2741n {vdd} 2742n 0 5000n 0 5001n {vdd} 5241n {vdd} 5242n 0)
vp1eb sp1eb 0 pwl(0n 0 241n 0 242n {vdd} 500n {vdd} 501n 0 741n 0 742n {vdd} 1000n {vdd} 1001n 0 1241n 0 1242n {vdd} 1500n {vdd} 1501n 0 1741n 0 1742n {vdd} 2000n {vdd} 2001n 0 2241n 0 2242n {vdd} 2500n {vdd} 2501n 0 2741n 0 2742n {vdd} 5000n {vdd} 5001n 0 5241n 0 5242n {vdd})
rp1e sp1e p1e 100
rp1eb sp1eb p1eb 100
vp2 sp2 0 pwl(250n 0 251n {vdd} 494n {vdd} 495n 0 750n 0 751n {vdd} 994n {vdd} 995n 0 1250n 0 1251n {vdd} 1494n {vdd} 1495n 0 1750n 0 1751n {vdd} 1994n {vdd} 1995n 0 2250n 0 2251n {vdd} 2494n {vdd} 2495n 0 2750n 0 2751n {vdd} 4750n {vdd} 4751n 0 5250n 0 5251n {vdd} 5494n {vdd} 5495n 0)
vp2b sp2b 0 pwl(250n {vdd} 251n 0 494n 0 495n {vdd} 750n {vdd} 751n 0 994n 0 995n {vdd} 1250n {vdd} 1251n 0 1494n 0 1495n {vdd} 1750n {vdd} 1751n 0 1994n 0 1995n {vdd} 2250n {vdd} 2251n 0 2494n 0 2495n {vdd} 2750n {vdd} 2751n 0 4750n 0 4751n {vdd} 5250n {vdd} 5251n 0 5494n 0 5495n {vdd})
rp2 sp2 p2 100
rp2b sp2b p2b 100
vp2e sp2e 0 pwl(250n 0 251n {vdd} 491n {vdd} 492n 0 750n 0 751n {vdd} 991n {vdd} 992n 0 1250n 0 1251n {vdd} 1491n {vdd} 1492n 0 1750n 0 1751n {vdd} 1991n {vdd} 1992n 0 2250n 0 2251n {vdd} 2491n {vdd} 2492n 0 2750n 0 2751n {vdd} 4747n {vdd} 4748n 0 5250n 0 5251n {vdd} 5491n {vdd} 5492n 0)
vp2eb sp2eb 0 pwl(250n {vdd} 251n 0 491n 0 492n {vdd} 750n {vdd} 751n 0 991n 0 992n {vdd} 1250n {vdd} 1251n 0 1491n 0 1492n {vdd} 1750n {vdd} 1751n 0 1991n 0 1992n {vdd} 2250n {vdd} 2251n 0 2491n 0 2492n {vdd} 2750n {vdd} 2751n 0 4747n 0 4748n {vdd} 5250n {vdd} 5251n 0 5491n 0 5492n {vdd})
rp2e sp2e p2e 100
rp2eb sp2eb p2eb 100
