notaboost noise_fast: input-referred sampled noise from kt/c of cs and cf and .noise in both phases, 4 MS/s mode
* typed out by fast_decks.py from noise.sp, do not edit
.param fast=1
.include held_fixture.spice
.include open_core.spice

* the stage on its drawn core, with the main loop closed through 0 V sources that the sampling
* phase uses to measure the ota's input capacitance
xstage vdd 0 vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb
+ fast fastb outp outn vbcm yap yan ybp ybn vca open_core
vwmainp ybp yap dc 0 ac 0
vwmainn ybn yan dc 0 ac 0 180

* a 1 pF capacitor the size of Cf (two of the sampler's units), measured at the corner in the same ac run as cin
xcunit cunit 0 cap_cmim w=25.82e-6 l=25.82e-6
rcunit cdrive cunit 1
vcunit cdrive 0 dc 0 ac 1

* ngspice aborts a .noise whose reference source has no ac value, and no input of the stage is live in both phases
vnref nref 0 dc 0 ac 1
rnref nref 0 1k

.control
save outp outn vca xstage.xsampler.bp xstage.xsampler.bn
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

* amplification phase: noise held on the adc capacitors
alterparam hold1 = 0
reset
op
let op_outp = v(outp)
let op_outn = v(outn)
let op_vctl = v(vca)
let op_bp = v(xstage.xsampler.bp)
let op_bn = v(xstage.xsampler.bn)
echo "p2 outp $&op_outp" >> opcheck.txt
echo "p2 outn $&op_outn" >> opcheck.txt
echo "p2 vctl $&op_vctl" >> opcheck.txt
echo "p2 bp $&op_bp" >> opcheck.txt
echo "p2 bn $&op_bn" >> opcheck.txt
noise v(adcp,adcn) vnref dec 20 1k 10g
let vout2 = onoise_total^2
set vout2v = "$&vout2"

* sampling phase: noise at the ota inputs, frozen on cin when sres opens
alterparam hold1 = 1
reset
op
let op_outp = v(outp)
let op_outn = v(outn)
let op_vctl = v(vca)
let op_bp = v(xstage.xsampler.bp)
let op_bn = v(xstage.xsampler.bn)
echo "p1 outp $&op_outp" >> opcheck.txt
echo "p1 outn $&op_outn" >> opcheck.txt
echo "p1 vctl $&op_vctl" >> opcheck.txt
echo "p1 bp $&op_bp" >> opcheck.txt
echo "p1 bn $&op_bn" >> opcheck.txt
alter @vwmainp[acmag] = 0.5
alter @vwmainn[acmag] = 0.5
ac lin 1 1meg 1meg
let cin = abs(imag((i(vwmainp) - i(vwmainn))/(v(ybp) - v(ybn))))/(2*pi*1e6)
set cinv = "$&cin"
let cu = abs(imag(i(vcunit)))/(2*pi*1e6)
set cuv = "$&cu"
alter @vwmainp[acmag] = 0
alter @vwmainn[acmag] = 0
noise v(ybp,ybn) vnref dec 20 1k 10g
let vin2 = onoise_total^2
set vin2v = "$&vin2"

echo "$cuv $cinv $vout2v $vin2v" > noise.txt
.endc
.end
