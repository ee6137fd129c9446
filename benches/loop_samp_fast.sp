notaboost loop_samp_fast: main amplifier loop, sampling-phase reset held, 4 MS/s mode
* typed out by loops.py, do not edit
.param fast=1
.include loop_fixture.spice

* tian probe, and the other loops closed
.param vinj=1 iinj=0 nphase=180
vprp ybp yap dc 0 ac {vinj}
iprp 0 ybp dc 0 ac {iinj}
vprn ybn yan dc 0 ac {vinj} {nphase}
iprn 0 ybn dc 0 ac {iinj} {nphase}
vwboostnp gnbp gnap 0
vwboostnn gnbn gnan 0
vwboostpp gpbp gpap 0
vwboostpn gpbn gpan 0
vwcmp vcb vca 0

.control
save outp outn vca ybp ybn vprp#branch vprn#branch
echo "held-phase operating points"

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
wrdata vinj_dm_p1.dat v(ybp) v(ybn)
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 20 1k 10g
wrdata iinj_dm_p1.dat i(vprp) i(vprn)

alterparam hold1 = 0
alterparam vinj = 1
alterparam iinj = 0
reset
tran 0.2n 5000n 0 0.2n
echo "phase node op tran" > opcheck.txt
meas tran tran_outp_p1 find v(outp) at=4993n
echo "p1 outp $op_outp_p1 $&tran_outp_p1" >> opcheck.txt
meas tran tran_outn_p1 find v(outn) at=4993n
echo "p1 outn $op_outn_p1 $&tran_outn_p1" >> opcheck.txt
meas tran tran_vctl_p1 find v(vca) at=4993n
echo "p1 vctl $op_vctl_p1 $&tran_vctl_p1" >> opcheck.txt
.endc
.end
