* typed out by mode_change_clocks.py, do not edit

* clocks
vp1 sp1 0 pwl(0n {vdd} 244n {vdd} 245n 0 500n 0 501n {vdd} 744n {vdd} 745n 0 1000n 0 1001n {vdd} 1244n {vdd} 1245n 0 1500n 0 1501n {vdd} 1744n {vdd} 1745n 0 2000n 0 2001n {vdd} 2119n {vdd} 2120n 0 2250n 0 2251n {vdd} 2369n {vdd} 2370n 0 2500n 0 2501n {vdd} 2619n {vdd} 2620n 0 2750n 0 2751n {vdd} 2869n {vdd} 2870n 0 3000n 0 3001n {vdd} 3119n {vdd} 3120n 0 3250n 0 3251n {vdd} 3369n {vdd} 3370n 0 3500n 0 3501n {vdd} 3619n {vdd} 3620n 0 3750n 0 3751n {vdd} 3869n {vdd} 3870n 0 4000n 0 4001n {vdd} 4119n {vdd} 4120n 0 4250n 0 4251n {vdd} 4369n {vdd} 4370n 0 4500n 0 4501n {vdd} 4744n {vdd} 4745n 0 5000n 0 5001n {vdd} 5244n {vdd} 5245n 0 5500n 0 5501n {vdd} 5744n {vdd} 5745n 0 6000n 0 6001n {vdd} 6244n {vdd} 6245n 0 6500n 0 6501n {vdd} 6744n {vdd} 6745n 0 7000n 0 7001n {vdd} 7244n {vdd} 7245n 0 7500n 0 7501n {vdd} 7744n {vdd} 7745n 0 8000n 0 8001n {vdd} 8244n {vdd} 8245n 0 8500n 0 8501n {vdd} 8744n {vdd} 8745n 0 9000n 0 9001n {vdd} 9244n {vdd} 9245n 0 9500n 0 9501n {vdd} 9619n {vdd} 9620n 0 9750n 0 9751n {vdd} 9869n {vdd} 9870n 0 10000n 0 10001n {vdd} 10119n {vdd} 10120n 0 10250n 0 10251n {vdd} 10369n {vdd} 10370n 0 10500n 0 10501n {vdd} 10619n {vdd} 10620n 0 10750n 0 10751n {vdd} 10869n {vdd} 10870n 0 11000n 0 11001n {vdd} 11119n {vdd} 11120n 0 11250n 0 11251n {vdd} 11369n {vdd} 11370n 0 11500n 0 11501n {vdd} 11619n {vdd} 11620n 0 11750n 0 11751n {vdd} 11869n {vdd} 11870n 0 12000n 0 12001n {vdd} 12244n {vdd} 12245n 0 12500n 0 12501n {vdd} 12744n {vdd} 12745n 0 13000n 0 13001n {vdd} 13244n {vdd} 13245n 0 13500n 0 13501n {vdd} 13744n {vdd} 13745n 0 14000n 0 14001n {vdd} 14244n {vdd} 14245n 0 14500n 0 14501n {vdd} 14744n {vdd} 14745n 0 15000n 0 15001n {vdd} 15244n {vdd} 15245n 0 15500n 0 15501n {vdd} 15744n {vdd} 15745n 0 16000n 0 16001n {vdd} 16244n {vdd} 16245n 0 16500n 0 16501n {vdd} 16744n {vdd} 16745n 0)
vp1b sp1b 0 pwl(0n 0 244n 0 245n {vdd} 500n {vdd} 501n 0 744n 0 745n {vdd} 1000n {vdd} 1001n 0 1244n 0 1245n {vdd} 1500n {vdd} 1501n 0 1744n 0 1745n {vdd} 2000n {vdd} 2001n 0 2119n 0 2120n {vdd} 2250n {vdd} 2251n 0 2369n 0 2370n {vdd} 2500n {vdd} 2501n 0 2619n 0 2620n {vdd} 2750n {vdd} 2751n 0 2869n 0 2870n {vdd} 3000n {vdd} 3001n 0 3119n 0 3120n {vdd} 3250n {vdd} 3251n 0 3369n 0 3370n {vdd} 3500n {vdd} 3501n 0 3619n 0 3620n {vdd} 3750n {vdd} 3751n 0 3869n 0 3870n {vdd} 4000n {vdd} 4001n 0 4119n 0 4120n {vdd} 4250n {vdd} 4251n 0 4369n 0 4370n {vdd} 4500n {vdd} 4501n 0 4744n 0 4745n {vdd} 5000n {vdd} 5001n 0 5244n 0 5245n {vdd} 5500n {vdd} 5501n 0 5744n 0 5745n {vdd} 6000n {vdd} 6001n 0 6244n 0 6245n {vdd} 6500n {vdd} 6501n 0 6744n 0 6745n {vdd} 7000n {vdd} 7001n 0 7244n 0 7245n {vdd} 7500n {vdd} 7501n 0 7744n 0 7745n {vdd} 8000n {vdd} 8001n 0 8244n 0 8245n {vdd} 8500n {vdd} 8501n 0 8744n 0 8745n {vdd} 9000n {vdd} 9001n 0 9244n 0 9245n {vdd} 9500n {vdd} 9501n 0 9619n 0 9620n {vdd} 9750n {vdd} 9751n 0 9869n 0 9870n {vdd} 10000n {vdd} 10001n 0 10119n 0 10120n {vdd} 10250n {vdd} 10251n 0 10369n 0 10370n {vdd} 10500n {vdd} 10501n 0 10619n 0 10620n {vdd} 10750n {vdd} 10751n 0 10869n 0 10870n {vdd} 11000n {vdd} 11001n 0 11119n 0 11120n {vdd} 11250n {vdd} 11251n 0 11369n 0 11370n {vdd} 11500n {vdd} 11501n 0 11619n 0 11620n {vdd} 11750n {vdd} 11751n 0 11869n 0 11870n {vdd} 12000n {vdd} 12001n 0 12244n 0 12245n {vdd} 12500n {vdd} 12501n 0 12744n 0 12745n {vdd} 13000n {vdd} 13001n 0 13244n 0 13245n {vdd} 13500n {vdd} 13501n 0 13744n 0 13745n {vdd} 14000n {vdd} 14001n 0 14244n 0 14245n {vdd} 14500n {vdd} 14501n 0 14744n 0 14745n {vdd} 15000n {vdd} 15001n 0 15244n 0 15245n {vdd} 15500n {vdd} 15501n 0 15744n 0 15745n {vdd} 16000n {vdd} 16001n 0 16244n 0 16245n {vdd} 16500n {vdd} 16501n 0 16744n 0 16745n {vdd})
rp1 sp1 p1 100
rp1b sp1b p1b 100
vp1e sp1e 0 pwl(0n {vdd} 241n {vdd} 242n 0 500n 0 501n {vdd} 741n {vdd} 742n 0 1000n 0 1001n {vdd} 1241n {vdd} 1242n 0 1500n 0 1501n {vdd} 1741n {vdd} 1742n 0 2000n 0 2001n {vdd} 2116n {vdd} 2117n 0 2250n 0 2251n {vdd} 2366n {vdd} 2367n 0 2500n 0 2501n {vdd} 2616n {vdd} 2617n 0 2750n 0 2751n {vdd} 2866n {vdd} 2867n 0 3000n 0 3001n {vdd} 3116n {vdd} 3117n 0 3250n 0 3251n {vdd} 3366n {vdd} 3367n 0 3500n 0 3501n {vdd} 3616n {vdd} 3617n 0 3750n 0 3751n {vdd} 3866n {vdd} 3867n 0 4000n 0 4001n {vdd} 4116n {vdd} 4117n 0 4250n 0 4251n {vdd} 4366n {vdd} 4367n 0 4500n 0 4501n {vdd} 4741n {vdd} 4742n 0 5000n 0 5001n {vdd} 5241n {vdd} 5242n 0 5500n 0 5501n {vdd} 5741n {vdd} 5742n 0 6000n 0 6001n {vdd} 6241n {vdd} 6242n 0 6500n 0 6501n {vdd} 6741n {vdd} 6742n 0 7000n 0 7001n {vdd} 7241n {vdd} 7242n 0 7500n 0 7501n {vdd} 7741n {vdd} 7742n 0 8000n 0 8001n {vdd} 8241n {vdd} 8242n 0 8500n 0 8501n {vdd} 8741n {vdd} 8742n 0 9000n 0 9001n {vdd} 9241n {vdd} 9242n 0 9500n 0 9501n {vdd} 9616n {vdd} 9617n 0 9750n 0 9751n {vdd} 9866n {vdd} 9867n 0 10000n 0 10001n {vdd} 10116n {vdd} 10117n 0 10250n 0 10251n {vdd} 10366n {vdd} 10367n 0 10500n 0 10501n {vdd} 10616n {vdd} 10617n 0 10750n 0 10751n {vdd} 10866n {vdd} 10867n 0 11000n 0 11001n {vdd} 11116n {vdd} 11117n 0 11250n 0 11251n {vdd} 11366n {vdd} 11367n 0 11500n 0 11501n {vdd} 11616n {vdd} 11617n 0 11750n 0 11751n {vdd} 11866n {vdd} 11867n 0 12000n 0 12001n {vdd} 12241n {vdd} 12242n 0 12500n 0 12501n {vdd} 12741n {vdd} 12742n 0 13000n 0 13001n {vdd} 13241n {vdd} 13242n 0 13500n 0 13501n {vdd} 13741n {vdd} 13742n 0 14000n 0 14001n {vdd} 14241n {vdd} 14242n 0 14500n 0 14501n {vdd} 14741n {vdd} 14742n 0 15000n 0 15001n {vdd} 15241n {vdd} 15242n 0 15500n 0 15501n {vdd} 15741n {vdd} 15742n 0 16000n 0 16001n {vdd} 16241n {vdd} 16242n 0 16500n 0 16501n {vdd} 16741n {vdd} 16742n 0)
vp1eb sp1eb 0 pwl(0n 0 241n 0 242n {vdd} 500n {vdd} 501n 0 741n 0 742n {vdd} 1000n {vdd} 1001n 0 1241n 0 1242n {vdd} 1500n {vdd} 1501n 0 1741n 0 1742n {vdd} 2000n {vdd} 2001n 0 2116n 0 2117n {vdd} 2250n {vdd} 2251n 0 2366n 0 2367n {vdd} 2500n {vdd} 2501n 0 2616n 0 2617n {vdd} 2750n {vdd} 2751n 0 2866n 0 2867n {vdd} 3000n {vdd} 3001n 0 3116n 0 3117n {vdd} 3250n {vdd} 3251n 0 3366n 0 3367n {vdd} 3500n {vdd} 3501n 0 3616n 0 3617n {vdd} 3750n {vdd} 3751n 0 3866n 0 3867n {vdd} 4000n {vdd} 4001n 0 4116n 0 4117n {vdd} 4250n {vdd} 4251n 0 4366n 0 4367n {vdd} 4500n {vdd} 4501n 0 4741n 0 4742n {vdd} 5000n {vdd} 5001n 0 5241n 0 5242n {vdd} 5500n {vdd} 5501n 0 5741n 0 5742n {vdd} 6000n {vdd} 6001n 0 6241n 0 6242n {vdd} 6500n {vdd} 6501n 0 6741n 0 6742n {vdd} 7000n {vdd} 7001n 0 7241n 0 7242n {vdd} 7500n {vdd} 7501n 0 7741n 0 7742n {vdd} 8000n {vdd} 8001n 0 8241n 0 8242n {vdd} 8500n {vdd} 8501n 0 8741n 0 8742n {vdd} 9000n {vdd} 9001n 0 9241n 0 9242n {vdd} 9500n {vdd} 9501n 0 9616n 0 9617n {vdd} 9750n {vdd} 9751n 0 9866n 0 9867n {vdd} 10000n {vdd} 10001n 0 10116n 0 10117n {vdd} 10250n {vdd} 10251n 0 10366n 0 10367n {vdd} 10500n {vdd} 10501n 0 10616n 0 10617n {vdd} 10750n {vdd} 10751n 0 10866n 0 10867n {vdd} 11000n {vdd} 11001n 0 11116n 0 11117n {vdd} 11250n {vdd} 11251n 0 11366n 0 11367n {vdd} 11500n {vdd} 11501n 0 11616n 0 11617n {vdd} 11750n {vdd} 11751n 0 11866n 0 11867n {vdd} 12000n {vdd} 12001n 0 12241n 0 12242n {vdd} 12500n {vdd} 12501n 0 12741n 0 12742n {vdd} 13000n {vdd} 13001n 0 13241n 0 13242n {vdd} 13500n {vdd} 13501n 0 13741n 0 13742n {vdd} 14000n {vdd} 14001n 0 14241n 0 14242n {vdd} 14500n {vdd} 14501n 0 14741n 0 14742n {vdd} 15000n {vdd} 15001n 0 15241n 0 15242n {vdd} 15500n {vdd} 15501n 0 15741n 0 15742n {vdd} 16000n {vdd} 16001n 0 16241n 0 16242n {vdd} 16500n {vdd} 16501n 0 16741n 0 16742n {vdd})
rp1e sp1e p1e 100
rp1eb sp1eb p1eb 100
vp2 sp2 0 pwl(250n 0 251n {vdd} 494n {vdd} 495n 0 750n 0 751n {vdd} 994n {vdd} 995n 0 1250n 0 1251n {vdd} 1494n {vdd} 1495n 0 1750n 0 1751n {vdd} 1994n {vdd} 1995n 0 2125n 0 2126n {vdd} 2244n {vdd} 2245n 0 2375n 0 2376n {vdd} 2494n {vdd} 2495n 0 2625n 0 2626n {vdd} 2744n {vdd} 2745n 0 2875n 0 2876n {vdd} 2994n {vdd} 2995n 0 3125n 0 3126n {vdd} 3244n {vdd} 3245n 0 3375n 0 3376n {vdd} 3494n {vdd} 3495n 0 3625n 0 3626n {vdd} 3744n {vdd} 3745n 0 3875n 0 3876n {vdd} 3994n {vdd} 3995n 0 4125n 0 4126n {vdd} 4244n {vdd} 4245n 0 4375n 0 4376n {vdd} 4494n {vdd} 4495n 0 4750n 0 4751n {vdd} 4994n {vdd} 4995n 0 5250n 0 5251n {vdd} 5494n {vdd} 5495n 0 5750n 0 5751n {vdd} 5994n {vdd} 5995n 0 6250n 0 6251n {vdd} 6494n {vdd} 6495n 0 6750n 0 6751n {vdd} 6994n {vdd} 6995n 0 7250n 0 7251n {vdd} 7494n {vdd} 7495n 0 7750n 0 7751n {vdd} 7994n {vdd} 7995n 0 8250n 0 8251n {vdd} 8494n {vdd} 8495n 0 8750n 0 8751n {vdd} 8994n {vdd} 8995n 0 9250n 0 9251n {vdd} 9494n {vdd} 9495n 0 9625n 0 9626n {vdd} 9744n {vdd} 9745n 0 9875n 0 9876n {vdd} 9994n {vdd} 9995n 0 10125n 0 10126n {vdd} 10244n {vdd} 10245n 0 10375n 0 10376n {vdd} 10494n {vdd} 10495n 0 10625n 0 10626n {vdd} 10744n {vdd} 10745n 0 10875n 0 10876n {vdd} 10994n {vdd} 10995n 0 11125n 0 11126n {vdd} 11244n {vdd} 11245n 0 11375n 0 11376n {vdd} 11494n {vdd} 11495n 0 11625n 0 11626n {vdd} 11744n {vdd} 11745n 0 11875n 0 11876n {vdd} 11994n {vdd} 11995n 0 12250n 0 12251n {vdd} 12494n {vdd} 12495n 0 12750n 0 12751n {vdd} 12994n {vdd} 12995n 0 13250n 0 13251n {vdd} 13494n {vdd} 13495n 0 13750n 0 13751n {vdd} 13994n {vdd} 13995n 0 14250n 0 14251n {vdd} 14494n {vdd} 14495n 0 14750n 0 14751n {vdd} 14994n {vdd} 14995n 0 15250n 0 15251n {vdd} 15494n {vdd} 15495n 0 15750n 0 15751n {vdd} 15994n {vdd} 15995n 0 16250n 0 16251n {vdd} 16494n {vdd} 16495n 0 16750n 0 16751n {vdd} 16994n {vdd} 16995n 0)
vp2b sp2b 0 pwl(250n {vdd} 251n 0 494n 0 495n {vdd} 750n {vdd} 751n 0 994n 0 995n {vdd} 1250n {vdd} 1251n 0 1494n 0 1495n {vdd} 1750n {vdd} 1751n 0 1994n 0 1995n {vdd} 2125n {vdd} 2126n 0 2244n 0 2245n {vdd} 2375n {vdd} 2376n 0 2494n 0 2495n {vdd} 2625n {vdd} 2626n 0 2744n 0 2745n {vdd} 2875n {vdd} 2876n 0 2994n 0 2995n {vdd} 3125n {vdd} 3126n 0 3244n 0 3245n {vdd} 3375n {vdd} 3376n 0 3494n 0 3495n {vdd} 3625n {vdd} 3626n 0 3744n 0 3745n {vdd} 3875n {vdd} 3876n 0 3994n 0 3995n {vdd} 4125n {vdd} 4126n 0 4244n 0 4245n {vdd} 4375n {vdd} 4376n 0 4494n 0 4495n {vdd} 4750n {vdd} 4751n 0 4994n 0 4995n {vdd} 5250n {vdd} 5251n 0 5494n 0 5495n {vdd} 5750n {vdd} 5751n 0 5994n 0 5995n {vdd} 6250n {vdd} 6251n 0 6494n 0 6495n {vdd} 6750n {vdd} 6751n 0 6994n 0 6995n {vdd} 7250n {vdd} 7251n 0 7494n 0 7495n {vdd} 7750n {vdd} 7751n 0 7994n 0 7995n {vdd} 8250n {vdd} 8251n 0 8494n 0 8495n {vdd} 8750n {vdd} 8751n 0 8994n 0 8995n {vdd} 9250n {vdd} 9251n 0 9494n 0 9495n {vdd} 9625n {vdd} 9626n 0 9744n 0 9745n {vdd} 9875n {vdd} 9876n 0 9994n 0 9995n {vdd} 10125n {vdd} 10126n 0 10244n 0 10245n {vdd} 10375n {vdd} 10376n 0 10494n 0 10495n {vdd} 10625n {vdd} 10626n 0 10744n 0 10745n {vdd} 10875n {vdd} 10876n 0 10994n 0 10995n {vdd} 11125n {vdd} 11126n 0 11244n 0 11245n {vdd} 11375n {vdd} 11376n 0 11494n 0 11495n {vdd} 11625n {vdd} 11626n 0 11744n 0 11745n {vdd} 11875n {vdd} 11876n 0 11994n 0 11995n {vdd} 12250n {vdd} 12251n 0 12494n 0 12495n {vdd} 12750n {vdd} 12751n 0 12994n 0 12995n {vdd} 13250n {vdd} 13251n 0 13494n 0 13495n {vdd} 13750n {vdd} 13751n 0 13994n 0 13995n {vdd} 14250n {vdd} 14251n 0 14494n 0 14495n {vdd} 14750n {vdd} 14751n 0 14994n 0 14995n {vdd} 15250n {vdd} 15251n 0 15494n 0 15495n {vdd} 15750n {vdd} 15751n 0 15994n 0 15995n {vdd} 16250n {vdd} 16251n 0 16494n 0 16495n {vdd} 16750n {vdd} 16751n 0 16994n 0 16995n {vdd})
rp2 sp2 p2 100
rp2b sp2b p2b 100
vp2e sp2e 0 pwl(250n 0 251n {vdd} 491n {vdd} 492n 0 750n 0 751n {vdd} 991n {vdd} 992n 0 1250n 0 1251n {vdd} 1491n {vdd} 1492n 0 1750n 0 1751n {vdd} 1991n {vdd} 1992n 0 2125n 0 2126n {vdd} 2241n {vdd} 2242n 0 2375n 0 2376n {vdd} 2491n {vdd} 2492n 0 2625n 0 2626n {vdd} 2741n {vdd} 2742n 0 2875n 0 2876n {vdd} 2991n {vdd} 2992n 0 3125n 0 3126n {vdd} 3241n {vdd} 3242n 0 3375n 0 3376n {vdd} 3491n {vdd} 3492n 0 3625n 0 3626n {vdd} 3741n {vdd} 3742n 0 3875n 0 3876n {vdd} 3991n {vdd} 3992n 0 4125n 0 4126n {vdd} 4241n {vdd} 4242n 0 4375n 0 4376n {vdd} 4491n {vdd} 4492n 0 4750n 0 4751n {vdd} 4991n {vdd} 4992n 0 5250n 0 5251n {vdd} 5491n {vdd} 5492n 0 5750n 0 5751n {vdd} 5991n {vdd} 5992n 0 6250n 0 6251n {vdd} 6491n {vdd} 6492n 0 6750n 0 6751n {vdd} 6991n {vdd} 6992n 0 7250n 0 7251n {vdd} 7491n {vdd} 7492n 0 7750n 0 7751n {vdd} 7991n {vdd} 7992n 0 8250n 0 8251n {vdd} 8491n {vdd} 8492n 0 8750n 0 8751n {vdd} 8991n {vdd} 8992n 0 9250n 0 9251n {vdd} 9491n {vdd} 9492n 0 9625n 0 9626n {vdd} 9741n {vdd} 9742n 0 9875n 0 9876n {vdd} 9991n {vdd} 9992n 0 10125n 0 10126n {vdd} 10241n {vdd} 10242n 0 10375n 0 10376n {vdd} 10491n {vdd} 10492n 0 10625n 0 10626n {vdd} 10741n {vdd} 10742n 0 10875n 0 10876n {vdd} 10991n {vdd} 10992n 0 11125n 0 11126n {vdd} 11241n {vdd} 11242n 0 11375n 0 11376n {vdd} 11491n {vdd} 11492n 0 11625n 0 11626n {vdd} 11741n {vdd} 11742n 0 11875n 0 11876n {vdd} 11991n {vdd} 11992n 0 12250n 0 12251n {vdd} 12491n {vdd} 12492n 0 12750n 0 12751n {vdd} 12991n {vdd} 12992n 0 13250n 0 13251n {vdd} 13491n {vdd} 13492n 0 13750n 0 13751n {vdd} 13991n {vdd} 13992n 0 14250n 0 14251n {vdd} 14491n {vdd} 14492n 0 14750n 0 14751n {vdd} 14991n {vdd} 14992n 0 15250n 0 15251n {vdd} 15491n {vdd} 15492n 0 15750n 0 15751n {vdd} 15991n {vdd} 15992n 0 16250n 0 16251n {vdd} 16491n {vdd} 16492n 0 16750n 0 16751n {vdd} 16991n {vdd} 16992n 0)
vp2eb sp2eb 0 pwl(250n {vdd} 251n 0 491n 0 492n {vdd} 750n {vdd} 751n 0 991n 0 992n {vdd} 1250n {vdd} 1251n 0 1491n 0 1492n {vdd} 1750n {vdd} 1751n 0 1991n 0 1992n {vdd} 2125n {vdd} 2126n 0 2241n 0 2242n {vdd} 2375n {vdd} 2376n 0 2491n 0 2492n {vdd} 2625n {vdd} 2626n 0 2741n 0 2742n {vdd} 2875n {vdd} 2876n 0 2991n 0 2992n {vdd} 3125n {vdd} 3126n 0 3241n 0 3242n {vdd} 3375n {vdd} 3376n 0 3491n 0 3492n {vdd} 3625n {vdd} 3626n 0 3741n 0 3742n {vdd} 3875n {vdd} 3876n 0 3991n 0 3992n {vdd} 4125n {vdd} 4126n 0 4241n 0 4242n {vdd} 4375n {vdd} 4376n 0 4491n 0 4492n {vdd} 4750n {vdd} 4751n 0 4991n 0 4992n {vdd} 5250n {vdd} 5251n 0 5491n 0 5492n {vdd} 5750n {vdd} 5751n 0 5991n 0 5992n {vdd} 6250n {vdd} 6251n 0 6491n 0 6492n {vdd} 6750n {vdd} 6751n 0 6991n 0 6992n {vdd} 7250n {vdd} 7251n 0 7491n 0 7492n {vdd} 7750n {vdd} 7751n 0 7991n 0 7992n {vdd} 8250n {vdd} 8251n 0 8491n 0 8492n {vdd} 8750n {vdd} 8751n 0 8991n 0 8992n {vdd} 9250n {vdd} 9251n 0 9491n 0 9492n {vdd} 9625n {vdd} 9626n 0 9741n 0 9742n {vdd} 9875n {vdd} 9876n 0 9991n 0 9992n {vdd} 10125n {vdd} 10126n 0 10241n 0 10242n {vdd} 10375n {vdd} 10376n 0 10491n 0 10492n {vdd} 10625n {vdd} 10626n 0 10741n 0 10742n {vdd} 10875n {vdd} 10876n 0 10991n 0 10992n {vdd} 11125n {vdd} 11126n 0 11241n 0 11242n {vdd} 11375n {vdd} 11376n 0 11491n 0 11492n {vdd} 11625n {vdd} 11626n 0 11741n 0 11742n {vdd} 11875n {vdd} 11876n 0 11991n 0 11992n {vdd} 12250n {vdd} 12251n 0 12491n 0 12492n {vdd} 12750n {vdd} 12751n 0 12991n 0 12992n {vdd} 13250n {vdd} 13251n 0 13491n 0 13492n {vdd} 13750n {vdd} 13751n 0 13991n 0 13992n {vdd} 14250n {vdd} 14251n 0 14491n 0 14492n {vdd} 14750n {vdd} 14751n 0 14991n 0 14992n {vdd} 15250n {vdd} 15251n 0 15491n 0 15492n {vdd} 15750n {vdd} 15751n 0 15991n 0 15992n {vdd} 16250n {vdd} 16251n 0 16491n 0 16492n {vdd} 16750n {vdd} 16751n 0 16991n 0 16992n {vdd})
rp2e sp2e p2e 100
rp2eb sp2eb p2eb 100

* mode pin
vfast sfast 0 pwl(0n 0 2000n 0 2001n {vdd} 4500n {vdd} 4501n 0 9372n 0 9373n {vdd} 11934n {vdd} 11935n 0)
vfastb sfastb 0 pwl(0n {vdd} 2000n {vdd} 2001n 0 4500n 0 4501n {vdd} 9372n {vdd} 9373n 0 11934n 0 11935n {vdd})
rfast sfast fast 100
rfastb sfastb fastb 100

* inputs
vvinp svinp 0 pwl(0n {vicm-vfs/2} 510n {vicm-vfs/2} 515n {vicm+vfs/2} 1010n {vicm+vfs/2} 1015n {vicm-vfs/2} 1510n {vicm-vfs/2} 1515n {vicm+vfs/2} 2010n {vicm+vfs/2} 2015n {vicm-vfs/2} 2260n {vicm-vfs/2} 2265n {vicm+vfs/2} 2510n {vicm+vfs/2} 2515n {vicm-vfs/2} 2760n {vicm-vfs/2} 2765n {vicm+vfs/2} 3010n {vicm+vfs/2} 3015n {vicm-vfs/2} 3260n {vicm-vfs/2} 3265n {vicm+vfs/2} 3510n {vicm+vfs/2} 3515n {vicm-vfs/2} 3760n {vicm-vfs/2} 3765n {vicm+vfs/2} 4010n {vicm+vfs/2} 4015n {vicm-vfs/2} 4260n {vicm-vfs/2} 4265n {vicm+vfs/2} 4510n {vicm+vfs/2} 4515n {vicm-vfs/2} 5010n {vicm-vfs/2} 5015n {vicm+vfs/2} 5510n {vicm+vfs/2} 5515n {vicm-vfs/2} 6010n {vicm-vfs/2} 6015n {vicm+vfs/2} 6510n {vicm+vfs/2} 6515n {vicm-vfs/2} 7010n {vicm-vfs/2} 7015n {vicm+vfs/2} 7510n {vicm+vfs/2} 7515n {vicm-vfs/2} 8010n {vicm-vfs/2} 8015n {vicm+vfs/2} 8510n {vicm+vfs/2} 8515n {vicm-vfs/2} 9010n {vicm-vfs/2} 9015n {vicm+vfs/2} 9510n {vicm+vfs/2} 9515n {vicm-vfs/2} 9760n {vicm-vfs/2} 9765n {vicm+vfs/2} 10010n {vicm+vfs/2} 10015n {vicm-vfs/2} 10260n {vicm-vfs/2} 10265n {vicm+vfs/2} 10510n {vicm+vfs/2} 10515n {vicm-vfs/2} 10760n {vicm-vfs/2} 10765n {vicm+vfs/2} 11010n {vicm+vfs/2} 11015n {vicm-vfs/2} 11260n {vicm-vfs/2} 11265n {vicm+vfs/2} 11510n {vicm+vfs/2} 11515n {vicm-vfs/2} 11760n {vicm-vfs/2} 11765n {vicm+vfs/2} 12010n {vicm+vfs/2} 12015n {vicm-vfs/2} 12510n {vicm-vfs/2} 12515n {vicm+vfs/2} 13010n {vicm+vfs/2} 13015n {vicm-vfs/2} 13510n {vicm-vfs/2} 13515n {vicm+vfs/2} 14010n {vicm+vfs/2} 14015n {vicm-vfs/2} 14510n {vicm-vfs/2} 14515n {vicm+vfs/2} 15010n {vicm+vfs/2} 15015n {vicm-vfs/2} 15510n {vicm-vfs/2} 15515n {vicm+vfs/2} 16010n {vicm+vfs/2} 16015n {vicm-vfs/2} 16510n {vicm-vfs/2} 16515n {vicm+vfs/2})
vvinn svinn 0 pwl(0n {vicm+vfs/2} 510n {vicm+vfs/2} 515n {vicm-vfs/2} 1010n {vicm-vfs/2} 1015n {vicm+vfs/2} 1510n {vicm+vfs/2} 1515n {vicm-vfs/2} 2010n {vicm-vfs/2} 2015n {vicm+vfs/2} 2260n {vicm+vfs/2} 2265n {vicm-vfs/2} 2510n {vicm-vfs/2} 2515n {vicm+vfs/2} 2760n {vicm+vfs/2} 2765n {vicm-vfs/2} 3010n {vicm-vfs/2} 3015n {vicm+vfs/2} 3260n {vicm+vfs/2} 3265n {vicm-vfs/2} 3510n {vicm-vfs/2} 3515n {vicm+vfs/2} 3760n {vicm+vfs/2} 3765n {vicm-vfs/2} 4010n {vicm-vfs/2} 4015n {vicm+vfs/2} 4260n {vicm+vfs/2} 4265n {vicm-vfs/2} 4510n {vicm-vfs/2} 4515n {vicm+vfs/2} 5010n {vicm+vfs/2} 5015n {vicm-vfs/2} 5510n {vicm-vfs/2} 5515n {vicm+vfs/2} 6010n {vicm+vfs/2} 6015n {vicm-vfs/2} 6510n {vicm-vfs/2} 6515n {vicm+vfs/2} 7010n {vicm+vfs/2} 7015n {vicm-vfs/2} 7510n {vicm-vfs/2} 7515n {vicm+vfs/2} 8010n {vicm+vfs/2} 8015n {vicm-vfs/2} 8510n {vicm-vfs/2} 8515n {vicm+vfs/2} 9010n {vicm+vfs/2} 9015n {vicm-vfs/2} 9510n {vicm-vfs/2} 9515n {vicm+vfs/2} 9760n {vicm+vfs/2} 9765n {vicm-vfs/2} 10010n {vicm-vfs/2} 10015n {vicm+vfs/2} 10260n {vicm+vfs/2} 10265n {vicm-vfs/2} 10510n {vicm-vfs/2} 10515n {vicm+vfs/2} 10760n {vicm+vfs/2} 10765n {vicm-vfs/2} 11010n {vicm-vfs/2} 11015n {vicm+vfs/2} 11260n {vicm+vfs/2} 11265n {vicm-vfs/2} 11510n {vicm-vfs/2} 11515n {vicm+vfs/2} 11760n {vicm+vfs/2} 11765n {vicm-vfs/2} 12010n {vicm-vfs/2} 12015n {vicm+vfs/2} 12510n {vicm+vfs/2} 12515n {vicm-vfs/2} 13010n {vicm-vfs/2} 13015n {vicm+vfs/2} 13510n {vicm+vfs/2} 13515n {vicm-vfs/2} 14010n {vicm-vfs/2} 14015n {vicm+vfs/2} 14510n {vicm+vfs/2} 14515n {vicm-vfs/2} 15010n {vicm-vfs/2} 15015n {vicm+vfs/2} 15510n {vicm+vfs/2} 15515n {vicm-vfs/2} 16010n {vicm-vfs/2} 16015n {vicm+vfs/2} 16510n {vicm+vfs/2} 16515n {vicm-vfs/2})
