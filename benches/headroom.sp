notaboost headroom: vds - vdsat of every cascode, booster output device and booster tail at -1, 0 and +1 V
* the blocks are instantiated one by one, so their schematics are simulated and the device names
* stay those of the cells whatever view of the core the other benches use
* 10 Gohm on every node, like the loop benches, lets the first point converge at the cold corners
.option method=gear rshunt=1e10

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
iref vdd iref 10u
vvcm vcm 0 1.5

* clocks held in the amplification phase
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xbias vdd 0 iref vbp vbcn vbcp vbcm ibn ibp bias
xota vdd 0 inp inn outp outn gcnp gcnn fnp fnn gcpp gcpn spp spn vbp vbp vbcm vctl ota
xboostn vdd 0 fnp fnn gcnp gcnn gcnp gcnn vbcn ibn boostn
xboostp vdd 0 spp spn gcpp gcpn gcpp gcpn vbcp ibp boostp
xcmfb vdd 0 outp outn vcm vbcm vctl p1 p1b p2 p2b cmfb

* dc law of the dcgain bench: each input follows the opposite output, offset by half of vset;
* vset is swept from -1.05 V up, because single operating points near 0 V failed at the cold corners
vset vset 0 0
elawp inn 0 vol='v(outp) - v(vset)/2'
elawn inp 0 vol='v(outn) + v(vset)/2'
ecm vctl 0 vol='(v(outp)+v(outn))/2+v(vbcm)-v(vcm)'

.control
save vset outp outn
save @n.xota.xcnp.nsg13_hv_nmos[vds] @n.xota.xcnp.nsg13_hv_nmos[vdss]
save @n.xota.xcnn.nsg13_hv_nmos[vds] @n.xota.xcnn.nsg13_hv_nmos[vdss]
save @n.xota.xcpp.nsg13_hv_pmos[vds] @n.xota.xcpp.nsg13_hv_pmos[vdss]
save @n.xota.xcpn.nsg13_hv_pmos[vds] @n.xota.xcpn.nsg13_hv_pmos[vdss]
save @n.xota.xsnp.nsg13_hv_nmos[vds] @n.xota.xsnp.nsg13_hv_nmos[vdss]
save @n.xota.xsnpc.nsg13_hv_nmos[vds] @n.xota.xsnpc.nsg13_hv_nmos[vdss]
save @n.xota.xsnn.nsg13_hv_nmos[vds] @n.xota.xsnn.nsg13_hv_nmos[vdss]
save @n.xota.xsnnc.nsg13_hv_nmos[vds] @n.xota.xsnnc.nsg13_hv_nmos[vdss]
save @n.xota.xtpp.nsg13_hv_pmos[vds] @n.xota.xtpp.nsg13_hv_pmos[vdss]
save @n.xota.xtpn.nsg13_hv_pmos[vds] @n.xota.xtpn.nsg13_hv_pmos[vdss]
save @n.xota.xtail.nsg13_hv_pmos[vds] @n.xota.xtail.nsg13_hv_pmos[vdss]
save @n.xboostn.xmn6.nsg13_hv_nmos[vds] @n.xboostn.xmn6.nsg13_hv_nmos[vdss]
save @n.xboostn.xmn7.nsg13_hv_nmos[vds] @n.xboostn.xmn7.nsg13_hv_nmos[vdss]
save @n.xboostn.xmp6.nsg13_hv_pmos[vds] @n.xboostn.xmp6.nsg13_hv_pmos[vdss]
save @n.xboostn.xmp7.nsg13_hv_pmos[vds] @n.xboostn.xmp7.nsg13_hv_pmos[vdss]
save @n.xboostp.xmp7.nsg13_hv_pmos[vds] @n.xboostp.xmp7.nsg13_hv_pmos[vdss]
save @n.xboostp.xmp8.nsg13_hv_pmos[vds] @n.xboostp.xmp8.nsg13_hv_pmos[vdss]
save @n.xboostp.xmn7.nsg13_hv_nmos[vds] @n.xboostp.xmn7.nsg13_hv_nmos[vdss]
save @n.xboostp.xmn8.nsg13_hv_nmos[vds] @n.xboostp.xmn8.nsg13_hv_nmos[vdss]
save @n.xboostn.xmp3.nsg13_hv_pmos[vds] @n.xboostn.xmp3.nsg13_hv_pmos[vdss]
save @n.xboostp.xmn4.nsg13_hv_nmos[vds] @n.xboostp.xmn4.nsg13_hv_nmos[vdss]
dc vset -1.05 1.05 0.05
echo "level device vds vdsat" > headroom.txt
foreach index 1 21 41
  let level = v(vset)[$index]
  let vout = v(outp)[$index] - v(outn)[$index]
  echo "$&level output $&vout 0" >> headroom.txt
  foreach dev n.xota.xcnp.nsg13_hv_nmos n.xota.xcnn.nsg13_hv_nmos n.xota.xcpp.nsg13_hv_pmos n.xota.xcpn.nsg13_hv_pmos n.xota.xsnp.nsg13_hv_nmos n.xota.xsnpc.nsg13_hv_nmos n.xota.xsnn.nsg13_hv_nmos n.xota.xsnnc.nsg13_hv_nmos n.xota.xtpp.nsg13_hv_pmos n.xota.xtpn.nsg13_hv_pmos n.xota.xtail.nsg13_hv_pmos n.xboostn.xmn6.nsg13_hv_nmos n.xboostn.xmn7.nsg13_hv_nmos n.xboostn.xmp6.nsg13_hv_pmos n.xboostn.xmp7.nsg13_hv_pmos n.xboostp.xmp7.nsg13_hv_pmos n.xboostp.xmp8.nsg13_hv_pmos n.xboostp.xmn7.nsg13_hv_nmos n.xboostp.xmn8.nsg13_hv_nmos n.xboostn.xmp3.nsg13_hv_pmos n.xboostp.xmn4.nsg13_hv_nmos
    let vds = @{$dev}[vds][$index]
    let vdsat = @{$dev}[vdss][$index]
    echo "$&level $dev $&vds $&vdsat" >> headroom.txt
  end
end
.endc
.end
