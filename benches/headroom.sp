notaboost headroom: vds - vdsat of every cascode, booster output device and booster tail at -1, 0 and +1 V
* the blocks are instantiated one by one, so their schematics are simulated and the device names
* stay those of the cells whatever view of the core the other benches use
.param fast=0
.include dc_fixture.spice

xota vdd 0 inp inn outp outn gcnp gcnn fnp fnn gcpp gcpn spp spn vbp vbp vbcm vctl vbpf vbpf vbnf ota
xboostn vdd 0 fnp fnn gcnp gcnn gcnp gcnn vbcn ibn boostn
xboostp vdd 0 spp spn gcpp gcpn gcpp gcpn vbcp ibp boostp
xcmfb vdd 0 outp outn vcm vbcm vctl p1 p1b p2 p2b cmfb

.control
save vset outp outn
* the devices whose vds and vdsat are read, one list for the save and the readout
set devices = ( n.xota.xcnp.nsg13_hv_nmos n.xota.xcnn.nsg13_hv_nmos n.xota.xcpp.nsg13_hv_pmos n.xota.xcpn.nsg13_hv_pmos n.xota.xsnp.nsg13_hv_nmos n.xota.xsnpc.nsg13_hv_nmos n.xota.xsnn.nsg13_hv_nmos n.xota.xsnnc.nsg13_hv_nmos n.xota.xtpp.nsg13_hv_pmos n.xota.xtpn.nsg13_hv_pmos n.xota.xtail.nsg13_hv_pmos n.xota.xtailf.nsg13_hv_pmos n.xota.xsnpf.nsg13_hv_nmos n.xota.xsnnf.nsg13_hv_nmos n.xota.xtppf.nsg13_hv_pmos n.xota.xtpnf.nsg13_hv_pmos n.xboostn.xmn6.nsg13_hv_nmos n.xboostn.xmn7.nsg13_hv_nmos n.xboostn.xmp6.nsg13_hv_pmos n.xboostn.xmp7.nsg13_hv_pmos n.xboostp.xmp7.nsg13_hv_pmos n.xboostp.xmp8.nsg13_hv_pmos n.xboostp.xmn7.nsg13_hv_nmos n.xboostp.xmn8.nsg13_hv_nmos n.xboostn.xmp3.nsg13_hv_pmos n.xboostp.xmn4.nsg13_hv_nmos )
foreach dev $devices
  save @{$dev}[vds] @{$dev}[vdss]
end
dc vset -1.05 1.05 0.05
echo "level device vds vdsat" > headroom.txt
foreach index 1 21 41
  let level = v(vset)[$index]
  let vout = v(outp)[$index] - v(outn)[$index]
  echo "$&level output $&vout 0" >> headroom.txt
  foreach dev $devices
    let vds = @{$dev}[vds][$index]
    let vdsat = @{$dev}[vdss][$index]
    echo "$&level $dev $&vds $&vdsat" >> headroom.txt
  end
end
.endc
.end
