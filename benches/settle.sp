notaboost settle: alternating full-scale steps, then one long amplification phase
.include ../cells/stage.spice
.param vicm=1.5 vfs=0.25
.option method=gear

* supply, reference and common mode
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
iref vdd iref 10u
vvcm svcm 0 1.5
rvcm svcm vcm 10

* inputs through the source impedance, full scale of opposite sign in turn, then zero for the offset
vvinp svinp 0 pwl(0n {vicm-vfs/2} 510n {vicm-vfs/2} 515n {vicm+vfs/2} 1010n {vicm+vfs/2} 1015n {vicm-vfs/2} 1510n {vicm-vfs/2} 1515n {vicm+vfs/2} 2010n {vicm+vfs/2} 2015n {vicm-vfs/2} 2510n {vicm-vfs/2} 2515n {vicm+vfs/2} 5010n {vicm+vfs/2} 5015n {vicm})
vvinn svinn 0 pwl(0n {vicm+vfs/2} 510n {vicm+vfs/2} 515n {vicm-vfs/2} 1010n {vicm-vfs/2} 1015n {vicm+vfs/2} 1510n {vicm+vfs/2} 1515n {vicm-vfs/2} 2010n {vicm-vfs/2} 2015n {vicm+vfs/2} 2510n {vicm+vfs/2} 2515n {vicm-vfs/2} 5010n {vicm-vfs/2} 5015n {vicm})
rinp svinp vinp 1k
rinn svinn vinn 1k

* clocks through 100 ohm, the fifth amplification phase lasts 2 us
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

* stage and the adc sampling capacitors
xstage vdd 0 vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b stage
xcadcp adcp 0 cap_cmim w=25.82u l=25.82u
xcadcn adcn 0 cap_cmim w=25.82u l=25.82u

* the cmfb control node holds only capacitors, so it starts from its refresh level
.ic v(xstage.xcore.vctl)=1.07

.control
save v(adcp) v(adcn) v(xstage.outp) v(xstage.outn) v(p1) v(p2) v(svinp) v(svinn) i(vsup)
tran 0.1n 5600n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(adcp) v(adcn) v(xstage.outp) v(xstage.outn) v(p1) v(p2) v(svinp) v(svinn) i(vsup)
.endc
.end
