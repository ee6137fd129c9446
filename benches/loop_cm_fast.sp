notaboost loop_cm_fast: main common-mode loop in both phases, 4 MS/s mode
* typed out by loops.py, do not edit
.param fast=1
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
save outp outn vca vcb vprp#branch
tran 0.2n 5000n 0 0.2n
meas tran tran_outp_p2 find v(outp) at=4743n
set tran_outp_p2 = "$&tran_outp_p2"
meas tran tran_outn_p2 find v(outn) at=4743n
set tran_outn_p2 = "$&tran_outn_p2"
meas tran tran_vctl_p2 find v(vca) at=4743n
set tran_vctl_p2 = "$&tran_vctl_p2"
meas tran tran_outp_p1 find v(outp) at=4993n
set tran_outp_p1 = "$&tran_outp_p1"
meas tran tran_outn_p1 find v(outn) at=4993n
set tran_outn_p1 = "$&tran_outn_p1"
meas tran tran_vctl_p1 find v(vca) at=4993n
set tran_vctl_p1 = "$&tran_vctl_p1"
echo "phase node op tran" > opcheck.txt
echo "held-phase operating points"

alterparam hold1 = 0
reset
op
let op_outp = v(outp)
echo "p2 outp $&op_outp $tran_outp_p2" >> opcheck.txt
let op_outn = v(outn)
echo "p2 outn $&op_outn $tran_outn_p2" >> opcheck.txt
let op_vctl = v(vca)
echo "p2 vctl $&op_vctl $tran_vctl_p2" >> opcheck.txt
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
echo "p1 outp $&op_outp $tran_outp_p1" >> opcheck.txt
let op_outn = v(outn)
echo "p1 outn $&op_outn $tran_outn_p1" >> opcheck.txt
let op_vctl = v(vca)
echo "p1 vctl $&op_vctl $tran_vctl_p1" >> opcheck.txt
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
