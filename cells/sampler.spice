.subckt sampler vdd vss vinp vinn yp yn outp outn adcp adcn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb

* capacitor array: 0.5 pF cap_cmim units, so that every capacitor of both sides has two or more
* units and all four share the array's centroid (a 1 pF Cf would be one unit, and two such units
* can't both sit at the centre); the units and their dummy ring are drawn by layout/sampler.py
* sampling capacitors, p side
xcsp1 xp bp cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit, eight units make cs = 4*cf
xcsp2 xp bp cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsp3 xp bp cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsp4 xp bp cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsp5 xp bp cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsp6 xp bp cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsp7 xp bp cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsp8 xp bp cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit

* sampling capacitors, n side
xcsn1 xn bn cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit, eight units make cs = 4*cf
xcsn2 xn bn cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsn3 xn bn cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsn4 xn bn cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsn5 xn bn cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsn6 xn bn cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsn7 xn bn cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcsn8 xn bn cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit

* feedback capacitors, two units a side, and the output loads beside the array
xcfp1 yp outp cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit, two make cf = 1 pF, which sets gain 4 with cs
xcfp2 yp outp cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcfn1 yn outn cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcfn2 yn outn cap_cmim w=18.26e-6 l=18.26e-6 $ 0.5 pF unit
xcxp outp vss cap_cmim w=36.5e-6 l=36.5e-6 $ 2.0 pF fixed output load, sized for the noise at 85 C with bcs capacitors; the 0.01 % settling at 150 ns still holds at ss_hot
xcxn outn vss cap_cmim w=36.5e-6 l=36.5e-6 $ 2.0 pF fixed output load

* sin, input to bottom plate
xminp vinp p1 bp vss sg13_hv_nmos w=20u l=0.45u ng=4 $ with the 40u pmos: 123-133 ohm over 1.375-1.625 V at tt 3.3 V, flat ron for low thd
xmipp vinp p1b bp vdd sg13_hv_pmos w=40u l=0.4u ng=4 $ wide pmos flattens ron at the top of the input range
xminn vinn p1 bn vss sg13_hv_nmos w=20u l=0.45u ng=4 $ as xminp
xmipn vinn p1b bn vdd sg13_hv_pmos w=40u l=0.4u ng=4 $ as xmipp

* stop, top plate to vcm, opens first
xmtnp xp p1e vcm vss sg13_hv_nmos w=10u l=0.45u ng=2 $ 390 ohm at ss 3.0 V -40 C (620 ohm at 85 C), under 2.5 ns with cs, small to keep xp parasitic low
xmtpp xp p1eb vcm vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ minimal pmos, partly cancels the nmos injection
xmtnn xn p1e vcm vss sg13_hv_nmos w=10u l=0.45u ng=2 $ as xmtnp
xmtpn xn p1eb vcm vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ as xmtpp

* sxy, top plate to summing node
xmxnp xp p2 yp vss sg13_hv_nmos w=40u l=0.45u ng=8 $ 100 ohm at ss 3.0 V -40 C (160 ohm at 85 C) at 1.5 V; in series with cs it slowed the closed loop and added noise at the first cut's 10 um
xmxpp xp p2b yp vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ minimal pmos, both terminals sit on the summing node in p2
xmxnn xn p2 yn vss sg13_hv_nmos w=40u l=0.45u ng=8 $ as xmxnp
xmxpn xn p2b yn vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ as xmxpp

* sres, cf reset and unity gain
xmrnp yp p1 outp vss sg13_hv_nmos w=16u l=0.45u ng=2 $ 263 ohm at ss 3.0 V -40 C with the node at 1.5 V (target 300), nmos carries it all
xmrpp yp p1b outp vdd sg13_hv_pmos w=4u l=0.4u ng=1 $ small pmos, hardly conducts at 1.5 V, kept for injection balance
xmrnn yn p1 outn vss sg13_hv_nmos w=16u l=0.45u ng=2 $ as xmrnp
xmrpn yn p1b outn vdd sg13_hv_pmos w=4u l=0.4u ng=1 $ as xmrpp

* sbb, bottom plate short
* Each switch is two mirrored halves, one with its drain on each plate. As one device of eight
* fingers it put more junction on bp than on bn, which moved the two sides' gains 0.06 % apart.
xmbn1 bp p2 bn vss sg13_hv_nmos w=20u l=0.45u ng=4 $ 40 um in all, four times the first cut for the same reason as sxy, sits inside the amplification loop
xmbn2 bn p2 bp vss sg13_hv_nmos w=20u l=0.45u ng=4 $ mirror half
xmbp1 bp p2b bn vdd sg13_hv_pmos w=20u l=0.4u ng=4 $ 40 um in all, covers the upper input range where the nmos fades
xmbp2 bn p2b bp vdd sg13_hv_pmos w=20u l=0.4u ng=4 $ mirror half

* sadc, output to adc sampling capacitor
* sadc opens on p2e, 3 ns ahead of p2, because the kick of sxy and sbb opening would otherwise
* reach the adc capacitor through the output (-73 dBc of third harmonic at tt)
xmanp outp p2e adcp vss sg13_hv_nmos w=2u l=0.45u ng=1 $ with the 4u pmos: 2.8 kohm worst at ss 3.0 V 85 C over 1.0-2.0 V, 2.8 ns with the adc cap; half the first cut, because the dummies cancel its kick less well away from tt (-75 dBc at ff_cold with 4 um)
xmapp outp p2eb adcp vdd sg13_hv_pmos w=4u l=0.4u ng=2 $ carries the top of the output swing where the nmos is off
xmann outn p2e adcn vss sg13_hv_nmos w=2u l=0.45u ng=1 $ as xmanp
xmapn outn p2eb adcn vdd sg13_hv_pmos w=4u l=0.4u ng=2 $ as xmapp

* sadc dummies
* Half-size dummies on the adc side take back most of the charge that sadc dumps when it opens. That charge follows the output level and otherwise shows up as gain error and third-order distortion in the adc samples.
xmdnp adcp p2eb adcp vss sg13_hv_nmos w=1u l=0.45u ng=1 $ half of xmanp, the split is close to 50/50 with 1 ns clock edges
xmdpp adcp p2e adcp vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ half of xmapp
xmdnn adcn p2eb adcn vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as xmdnp
xmdpn adcn p2e adcn vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ as xmdpp

.ends sampler
