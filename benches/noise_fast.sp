notaboost noise_fast: input-referred sampled noise from kt/c of cs and cf and .noise in both phases, 4 MS/s mode
* typed out by fast_decks.py from noise.sp, do not edit
.param fast=1
.include held_fixture.spice
.include open_core.spice

* the stage on its drawn core, with the main loop closed through 0 V sources that the sampling
* phase uses to measure the ota's input capacitance
xstage vdd 0 vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb
+ fast fastb outp outn vbcm yap yan ybp ybn vca open_core
* their ac value is a parameter, because every analysis starts from a reset circuit: a second
* operating point solved on the same circuit failed at ss_cold
.param wac=0
vwmainp ybp yap dc 0 ac {wac}
vwmainn ybn yan dc 0 ac {wac} 180

* one capacitor unit of the sampler, measured at the corner
xcunit cunit 0 cap_cmim w=25.82e-6 l=25.82e-6
rcunit cdrive cunit 1
vcunit cdrive 0 dc 0 ac 1

* ngspice aborts a .noise whose reference source has no ac value, and no input of the stage is live in both phases
vnref nref 0 dc 0 ac 1
rnref nref 0 1k

.control
save outp outn vca
echo "held-phase operating points"

* amplification phase: noise held on the adc capacitors; the held phases come before the
* transient, because at ss_cold their operating points failed when solved after it
alterparam hold1 = 0
reset
op
let op_outp = v(outp)
set op_outp_p2 = "$&op_outp"
let op_outn = v(outn)
set op_outn_p2 = "$&op_outn"
reset
ac lin 1 1meg 1meg
let cu = abs(imag(i(vcunit)))/(2*pi*1e6)
set cuv = "$&cu"
reset
noise v(adcp,adcn) vnref dec 20 1k 10g
let vout2 = onoise_total^2
set vout2v = "$&vout2"

* sampling phase: noise at the ota inputs, frozen on cin when sres opens
alterparam hold1 = 1
reset
op
let op_outp = v(outp)
set op_outp_p1 = "$&op_outp"
let op_outn = v(outn)
set op_outn_p1 = "$&op_outn"
alterparam wac = 0.5
reset
ac lin 1 1meg 1meg
let cin = abs(imag((i(vwmainp) - i(vwmainn))/(v(ybp) - v(ybn))))/(2*pi*1e6)
set cinv = "$&cin"
alterparam wac = 0
reset
noise v(ybp,ybn) vnref dec 20 1k 10g
let vin2 = onoise_total^2
set vin2v = "$&vin2"

* the clocked circuit, against which the held operating points are checked
alterparam hold1 = 0
reset
tran 0.2n 5000n 0 0.2n
echo "phase node op tran" > opcheck.txt
meas tran tran_outp find v(outp) at=4743n
echo "p2 outp $op_outp_p2 $&tran_outp" >> opcheck.txt
meas tran tran_outn find v(outn) at=4743n
echo "p2 outn $op_outn_p2 $&tran_outn" >> opcheck.txt
meas tran tran_outp1 find v(outp) at=4993n
echo "p1 outp $op_outp_p1 $&tran_outp1" >> opcheck.txt
meas tran tran_outn1 find v(outn) at=4993n
echo "p1 outn $op_outn_p1 $&tran_outn1" >> opcheck.txt

echo "$cuv $cinv $vout2v $vin2v" > noise.txt
.endc
.end
