tian probe check, two-pole vcvs loop with finite impedance on both sides of the break
* writes tian_loop.dat beside it: cd tests/cases && ngspice -b tian_loop.sp
* forward path from b to a: -2000, poles at 10 kHz and 20 MHz, 10k output resistance
e1 n1 0 b 0 -2000
r1 n1 n2 1k
c1 n2 0 15.915494309n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 7.9577471546p
e3 n5 0 n4 0 1
ro n5 a 10k
* loop input side: 10k parallel 1p
rin b 0 10k
cin b 0 1p
* probe: + at the loop input side b, current injected into b
vprobe b a dc 0 ac 1
iprobe 0 b dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
ac dec 20 1k 1g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 1g
let v_vinj = ac1.v(b)
let i_iinj = ac2.i(vprobe)
wrdata tian_loop.dat v_vinj i_iinj
.endc
.end
