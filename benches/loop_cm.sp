notaboost loop_cm: main common-mode loop in both phases
* typed out by loops.py, do not edit
.param fast=0
.include loop_fixture.spice

* tian probe, and the other loops closed
vprp vcb vca dc 0 ac 1
iprp 0 vcb dc 0 ac 0
vwmainp ybp yap 0
vwmainn ybn yan 0
vwboostnp gnbp gnap 0
vwboostnn gnbn gnan 0
vwboostpp gpbp gpap 0
vwboostpn gpbn gpan 0

.control
save outp outn vca xstage.xsampler.bp xstage.xsampler.bn vcb vprp#branch
tran 0.2n 3000n 0 5n
set wr_singlescale
set wr_vecnames
wrdata held_tran.dat v(outp) v(outn) v(vca) v(xstage.xsampler.bp) v(xstage.xsampler.bn)
meas tran bottomp find v(xstage.xsampler.bp) at=2743n
meas tran bottomn find v(xstage.xsampler.bn) at=2743n
let bottom = (bottomp + bottomn)/2
alterparam vbottom = $&bottom
echo "phase node op" > opcheck.txt
echo "held-phase operating points"

alterparam hold1 = 0
reset
op
let op_outp = v(outp)
echo "p2 outp $&op_outp" >> opcheck.txt
let op_outn = v(outn)
echo "p2 outn $&op_outn" >> opcheck.txt
let op_vctl = v(vca)
echo "p2 vctl $&op_vctl" >> opcheck.txt
let op_bp = v(xstage.xsampler.bp)
echo "p2 bp $&op_bp" >> opcheck.txt
let op_bn = v(xstage.xsampler.bn)
echo "p2 bn $&op_bn" >> opcheck.txt
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata vinj_single_p2.dat v(vcb)
alter @vprp[acmag] = 0
alter @iprp[acmag] = 1
ac dec 20 1k 10g
wrdata iinj_single_p2.dat i(vprp)
alter @vprp[acmag] = 1
alter @iprp[acmag] = 0

alterparam hold1 = 1
reset
op
let op_outp = v(outp)
echo "p1 outp $&op_outp" >> opcheck.txt
let op_outn = v(outn)
echo "p1 outn $&op_outn" >> opcheck.txt
let op_vctl = v(vca)
echo "p1 vctl $&op_vctl" >> opcheck.txt
let op_bp = v(xstage.xsampler.bp)
echo "p1 bp $&op_bp" >> opcheck.txt
let op_bn = v(xstage.xsampler.bn)
echo "p1 bn $&op_bn" >> opcheck.txt
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata vinj_single_p1.dat v(vcb)
alter @vprp[acmag] = 0
alter @iprp[acmag] = 1
ac dec 20 1k 10g
wrdata iinj_single_p1.dat i(vprp)
alter @vprp[acmag] = 1
alter @iprp[acmag] = 0
.endc
.end
