* typed out by settle_clocks.py, do not edit
vp1 sp1 0 pwl(0n {vdd} 119n {vdd} 120n 0 250n 0 251n {vdd} 369n {vdd} 370n 0 500n 0 501n {vdd} 619n {vdd} 620n 0 750n 0 751n {vdd} 869n {vdd} 870n 0 1000n 0 1001n {vdd} 1119n {vdd} 1120n 0 1250n 0 1251n {vdd} 1369n {vdd} 1370n 0 2500n 0 2501n {vdd} 2619n {vdd} 2620n 0)
vp1b sp1b 0 pwl(0n 0 119n 0 120n {vdd} 250n {vdd} 251n 0 369n 0 370n {vdd} 500n {vdd} 501n 0 619n 0 620n {vdd} 750n {vdd} 751n 0 869n 0 870n {vdd} 1000n {vdd} 1001n 0 1119n 0 1120n {vdd} 1250n {vdd} 1251n 0 1369n 0 1370n {vdd} 2500n {vdd} 2501n 0 2619n 0 2620n {vdd})
rp1 sp1 p1 100
rp1b sp1b p1b 100
vp1e sp1e 0 pwl(0n {vdd} 116n {vdd} 117n 0 250n 0 251n {vdd} 366n {vdd} 367n 0 500n 0 501n {vdd} 616n {vdd} 617n 0 750n 0 751n {vdd} 866n {vdd} 867n 0 1000n 0 1001n {vdd} 1116n {vdd} 1117n 0 1250n 0 1251n {vdd} 1366n {vdd} 1367n 0 2500n 0 2501n {vdd} 2616n {vdd} 2617n 0)
vp1eb sp1eb 0 pwl(0n 0 116n 0 117n {vdd} 250n {vdd} 251n 0 366n 0 367n {vdd} 500n {vdd} 501n 0 616n 0 617n {vdd} 750n {vdd} 751n 0 866n 0 867n {vdd} 1000n {vdd} 1001n 0 1116n 0 1117n {vdd} 1250n {vdd} 1251n 0 1366n 0 1367n {vdd} 2500n {vdd} 2501n 0 2616n 0 2617n {vdd})
rp1e sp1e p1e 100
rp1eb sp1eb p1eb 100
vp2 sp2 0 pwl(125n 0 126n {vdd} 244n {vdd} 245n 0 375n 0 376n {vdd} 494n {vdd} 495n 0 625n 0 626n {vdd} 744n {vdd} 745n 0 875n 0 876n {vdd} 994n {vdd} 995n 0 1125n 0 1126n {vdd} 1244n {vdd} 1245n 0 1375n 0 1376n {vdd} 2375n {vdd} 2376n 0 2625n 0 2626n {vdd} 2744n {vdd} 2745n 0)
vp2b sp2b 0 pwl(125n {vdd} 126n 0 244n 0 245n {vdd} 375n {vdd} 376n 0 494n 0 495n {vdd} 625n {vdd} 626n 0 744n 0 745n {vdd} 875n {vdd} 876n 0 994n 0 995n {vdd} 1125n {vdd} 1126n 0 1244n 0 1245n {vdd} 1375n {vdd} 1376n 0 2375n 0 2376n {vdd} 2625n {vdd} 2626n 0 2744n 0 2745n {vdd})
rp2 sp2 p2 100
rp2b sp2b p2b 100
vp2e sp2e 0 pwl(125n 0 126n {vdd} 241n {vdd} 242n 0 375n 0 376n {vdd} 491n {vdd} 492n 0 625n 0 626n {vdd} 741n {vdd} 742n 0 875n 0 876n {vdd} 991n {vdd} 992n 0 1125n 0 1126n {vdd} 1241n {vdd} 1242n 0 1375n 0 1376n {vdd} 2372n {vdd} 2373n 0 2625n 0 2626n {vdd} 2741n {vdd} 2742n 0)
vp2eb sp2eb 0 pwl(125n {vdd} 126n 0 241n 0 242n {vdd} 375n {vdd} 376n 0 491n 0 492n {vdd} 625n {vdd} 626n 0 741n 0 742n {vdd} 875n {vdd} 876n 0 991n 0 992n {vdd} 1125n {vdd} 1126n 0 1241n 0 1242n {vdd} 1375n {vdd} 1376n 0 2372n 0 2373n {vdd} 2625n {vdd} 2626n 0 2741n 0 2742n {vdd})
rp2e sp2e p2e 100
rp2eb sp2eb p2eb 100
