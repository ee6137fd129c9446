notaboost loop_boostn_fast: nmos-cascode booster loop in both phases, 4 MS/s mode
* typed out by loops.py, do not edit
.param fast=1
.include loop_fixture.spice

* tian probe, and the other loops closed
vprp gnbp gnap dc 0 ac 1
iprp 0 gnbp dc 0 ac 0
vprn gnbn gnan dc 0 ac 1 180
iprn 0 gnbn dc 0 ac 0 180
vwmainp ybp yap 0
vwmainn ybn yan 0
vwboostpp gpbp gpap 0
vwboostpn gpbn gpan 0
vwcmp vcb vca 0

.control
save outp outn vca xstage.xsampler.bp xstage.xsampler.bn gnbp gnbn vprp#branch vprn#branch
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
alter @vprn[acphase] = 180
alter @iprn[acphase] = 180
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata vinj_dm_p2.dat v(gnbp) v(gnbn)
alter @vprp[acmag] = 0
alter @iprp[acmag] = 1
alter @vprn[acmag] = 0
alter @iprn[acmag] = 1
ac dec 20 1k 10g
wrdata iinj_dm_p2.dat i(vprp) i(vprn)
alter @vprp[acmag] = 1
alter @iprp[acmag] = 0
alter @vprn[acmag] = 1
alter @iprn[acmag] = 0
alter @vprn[acphase] = 0
alter @iprn[acphase] = 0
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata vinj_cm_p2.dat v(gnbp) v(gnbn)
alter @vprp[acmag] = 0
alter @iprp[acmag] = 1
alter @vprn[acmag] = 0
alter @iprn[acmag] = 1
ac dec 20 1k 10g
wrdata iinj_cm_p2.dat i(vprp) i(vprn)
alter @vprp[acmag] = 1
alter @iprp[acmag] = 0
alter @vprn[acmag] = 1
alter @iprn[acmag] = 0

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
alter @vprn[acphase] = 180
alter @iprn[acphase] = 180
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata vinj_dm_p1.dat v(gnbp) v(gnbn)
alter @vprp[acmag] = 0
alter @iprp[acmag] = 1
alter @vprn[acmag] = 0
alter @iprn[acmag] = 1
ac dec 20 1k 10g
wrdata iinj_dm_p1.dat i(vprp) i(vprn)
alter @vprp[acmag] = 1
alter @iprp[acmag] = 0
alter @vprn[acmag] = 1
alter @iprn[acmag] = 0
alter @vprn[acphase] = 0
alter @iprn[acphase] = 0
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata vinj_cm_p1.dat v(gnbp) v(gnbn)
alter @vprp[acmag] = 0
alter @iprp[acmag] = 1
alter @vprn[acmag] = 0
alter @iprn[acmag] = 1
ac dec 20 1k 10g
wrdata iinj_cm_p1.dat i(vprp) i(vprn)
alter @vprp[acmag] = 1
alter @iprp[acmag] = 0
alter @vprn[acmag] = 1
alter @iprn[acmag] = 0
.endc
.end
