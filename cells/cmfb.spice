.subckt cmfb vdd vss outp outn vcm vbcm vctl p1 p1b p2 p2b

* sense capacitors
xccp outp vctl cap_cmim w=14.14e-6 l=14.14e-6 $ 0.3 pF, twice the first cut, because the 2 um steered sinks load vctl with about 0.35 pF; it is part of the output load
xccn outn vctl cap_cmim w=14.14e-6 l=14.14e-6 $ 0.3 pF, as xccp

* refresh capacitors
xcrp rop rcp cap_cmim w=11.55e-6 l=11.55e-6 $ 0.2 pF, cr/cc = 2/3 as before
xcrn ron rcn cap_cmim w=11.55e-6 l=11.55e-6 $ 0.2 pF, as xcrp

* p2 refresh to vcm and vbcm
* The nmos on the 1.1 V side is 0.3u against 1u on the 1.5 V side. Its larger overdrive otherwise injects more charge into cr, which moved the output common mode up by 19 mV (3 mV now).
xm1n rop p2 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ 4.4 kohm at ss 3.0 V 27 C at 1.5 V, 0.45 ns with cr, minimum size for low injection
xm1p rop p2b vcm vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ same gate area as the nmos to balance injection
xm2n ron p2 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as xm1n
xm2p ron p2b vcm vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ as xm1p
xm3n rcp p2 vbcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ 10 kohm at ss 3.0 V 27 C at 1.1 V, 1 ns with cr, see note
xm3p rcp p2b vbcm vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ off at 1.1 V, kept for gate feedthrough balance
xm4n rcn p2 vbcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ as xm3n
xm4p rcn p2b vbcm vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ as xm3p

* p1 share with the sense capacitors
xm5n rop p1 outp vss sg13_hv_nmos w=1u l=0.45u ng=1 $ 4.4 kohm at ss 3.0 V 27 C, outputs sit near 1.5 V during reset
xm5p rop p1b outp vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ same gate area as the nmos to balance injection
xm6n ron p1 outn vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as xm5n
xm6p ron p1b outn vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ as xm5p
xm7n rcp p1 vctl vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ 10 kohm at ss 3.0 V 27 C at 1.1 V, see note
xm7p rcp p1b vctl vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ off at 1.1 V, kept for gate feedthrough balance
xm8n rcn p1 vctl vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ as xm7n
xm8p rcn p1b vctl vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ as xm7p

.ends cmfb
