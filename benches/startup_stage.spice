* the start-up bench of either mode: supply, vcm, input and iref ramp together over 5 us while the
* clocks of the including deck's period and full-scale steps run; the deck sets fast and period
.include ../cells/stage.spice
.param vicm=1.5 vfs=0.25 tramp=5u
.option method=gear

* every source scales with the supply ramp, so nothing drives the stage before its wells are up
vramp ramp 0 pwl(0 0 {tramp} 1)
bsup vsupply 0 v={vdd}*v(ramp)
rsup vsupply vdd 1
biref vdd iref i=10u*v(ramp)
bvcm svcm 0 v=1.5*v(ramp)
rvcm svcm vcm 10

* full-scale input of alternate sign each period, changed during the sampling phase
vsign sign 0 pulse(-1 1 10n 5n 5n {period-5e-9} {2*period})
bvinp svinp 0 v=v(ramp)*({vicm}+v(sign)*{vfs/2})
bvinn svinn 0 v=v(ramp)*({vicm}-v(sign)*{vfs/2})
rinp svinp vinp 1k
rinn svinn vinn 1k

* clocks, sampling phase first, their high level follows the supply; p1 and p2 end 6 ns before
* the half period and the period, p1e and p2e 3 ns earlier
vu1 u1 0 pulse(1 0 {period/2-6e-9} 1n 1n {period/2+5e-9} {period})
vu1e u1e 0 pulse(1 0 {period/2-9e-9} 1n 1n {period/2+8e-9} {period})
vu2 u2 0 pulse(0 1 {period/2} 1n 1n {period/2-7e-9} {period})
vu2e u2e 0 pulse(0 1 {period/2} 1n 1n {period/2-10e-9} {period})
bp1 sp1 0 v=v(vsupply)*v(u1)
bp1b sp1b 0 v=v(vsupply)*(1-v(u1))
bp1e sp1e 0 v=v(vsupply)*v(u1e)
bp1eb sp1eb 0 v=v(vsupply)*(1-v(u1e))
bp2 sp2 0 v=v(vsupply)*v(u2)
bp2b sp2b 0 v=v(vsupply)*(1-v(u2))
bp2e sp2e 0 v=v(vsupply)*v(u2e)
bp2eb sp2eb 0 v=v(vsupply)*(1-v(u2e))
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp1eb sp1eb p1eb 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2e sp2e p2e 100
rp2eb sp2eb p2eb 100

* mode pin, its high level following the supply as the clocks do
* the parentheses matter: a b source takes {1-fast} in as bare text, so v*{1-fast} read v*1-fast
bfast sfast 0 v=v(vsupply)*({fast})
bfastb sfastb 0 v=v(vsupply)*(1-{fast})
rfast sfast fast 100
rfastb sfastb fastb 100

xstage vdd 0 vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb fast fastb stage
xcadcp adcp 0 cap_cmim w=25.82u l=25.82u
xcadcn adcn 0 cap_cmim w=25.82u l=25.82u
