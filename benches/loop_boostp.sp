notaboost loop_boostp: pmos-cascode booster loop in both phases
* typed out by loops.py, do not edit
.param fast=0
.include loop_fixture.spice

* tian probe, and the other loops closed
.param vinj=1 iinj=0 nphase=180
vprp gpbp gpap dc 0 ac {vinj}
iprp 0 gpbp dc 0 ac {iinj}
vprn gpbn gpan dc 0 ac {vinj} {nphase}
iprn 0 gpbn dc 0 ac {iinj} {nphase}
vwmainp ybp yap 0
vwmainn ybn yan 0
vwboostnp gnbp gnap 0
vwboostnn gnbn gnan 0
vwcmp vcb vca 0

.control
save outp outn vca gpbp gpbn vprp#branch vprn#branch
echo "held-phase operating points"

alterparam hold1 = 0
reset
op
let op_outp = v(outp)
set op_outp_p2 = "$&op_outp"
let op_outn = v(outn)
set op_outn_p2 = "$&op_outn"
let op_vctl = v(vca)
set op_vctl_p2 = "$&op_vctl"
alterparam nphase = 180
alterparam vinj = 1
alterparam iinj = 0
reset
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata vinj_dm_p2.dat v(gpbp) v(gpbn)
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 20 1k 10g
wrdata iinj_dm_p2.dat i(vprp) i(vprn)
alterparam nphase = 0
alterparam vinj = 1
alterparam iinj = 0
reset
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata vinj_cm_p2.dat v(gpbp) v(gpbn)
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 20 1k 10g
wrdata iinj_cm_p2.dat i(vprp) i(vprn)

alterparam hold1 = 1
reset
op
let op_outp = v(outp)
set op_outp_p1 = "$&op_outp"
let op_outn = v(outn)
set op_outn_p1 = "$&op_outn"
let op_vctl = v(vca)
set op_vctl_p1 = "$&op_vctl"
alterparam nphase = 180
alterparam vinj = 1
alterparam iinj = 0
reset
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata vinj_dm_p1.dat v(gpbp) v(gpbn)
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 20 1k 10g
wrdata iinj_dm_p1.dat i(vprp) i(vprn)
alterparam nphase = 0
alterparam vinj = 1
alterparam iinj = 0
reset
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata vinj_cm_p1.dat v(gpbp) v(gpbn)
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 20 1k 10g
wrdata iinj_cm_p1.dat i(vprp) i(vprn)

alterparam hold1 = 0
alterparam vinj = 1
alterparam iinj = 0
reset
tran 0.2n 5000n 0 0.2n
echo "phase node op tran" > opcheck.txt
meas tran tran_outp_p2 find v(outp) at=4743n
echo "p2 outp $op_outp_p2 $&tran_outp_p2" >> opcheck.txt
meas tran tran_outn_p2 find v(outn) at=4743n
echo "p2 outn $op_outn_p2 $&tran_outn_p2" >> opcheck.txt
meas tran tran_vctl_p2 find v(vca) at=4743n
echo "p2 vctl $op_vctl_p2 $&tran_vctl_p2" >> opcheck.txt
meas tran tran_outp_p1 find v(outp) at=4993n
echo "p1 outp $op_outp_p1 $&tran_outp_p1" >> opcheck.txt
meas tran tran_outn_p1 find v(outn) at=4993n
echo "p1 outn $op_outn_p1 $&tran_outn_p1" >> opcheck.txt
meas tran tran_vctl_p1 find v(vca) at=4993n
echo "p1 vctl $op_vctl_p1 $&tran_vctl_p1" >> opcheck.txt
.endc
.end
