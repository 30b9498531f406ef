bias start-up from a fast and a slow supply ramp

* supplies ramped from 0 in 10 ns and in 10 us
vsupf vddf 0 pwl(0 0 10n {vdd})
vsups vdds 0 pwl(0 0 10u {vdd})
.csparam vdd={vdd}

* bias under test, fast ramp
xbf ibp1f ibp2f ibn1f ibn2f vcmrf vcmof vcmif vddf 0 bias
vp1f ibp1f dp1f 0
xdp1f dp1f dp1f 0 0 sg13_lv_nmos w=4u l=1u
vp2f ibp2f dp2f 0
xdp2f dp2f dp2f 0 0 sg13_lv_nmos w=4u l=1u
vn1f dn1f ibn1f 0
xdn1f_1 dn1f dn1f vddf vddf sg13_lv_pmos w=8u l=1u
xdn1f_2 dn1f dn1f vddf vddf sg13_lv_pmos w=8u l=1u
vn2f dn2f ibn2f 0
xdn2f_1 dn2f dn2f vddf vddf sg13_lv_pmos w=8u l=1u
xdn2f_2 dn2f dn2f vddf vddf sg13_lv_pmos w=8u l=1u
cplf vcmof 0 2p
rplf vcmof vcmif 20k
* plate load of the bootstrapped switches, 0.32 pC at every PHI1D rise
* It starts once both ramps are over, because a bench current sink would drag a dead VCMO below VSS.
iplf vcmof 0 pulse(0 320u 12u 0.2n 0.2n 0.8n 31.25n)

* bias under test, slow ramp
xbs ibp1s ibp2s ibn1s ibn2s vcmrs vcmos vcmis vdds 0 bias
vp1s ibp1s dp1s 0
xdp1s dp1s dp1s 0 0 sg13_lv_nmos w=4u l=1u
vp2s ibp2s dp2s 0
xdp2s dp2s dp2s 0 0 sg13_lv_nmos w=4u l=1u
vn1s dn1s ibn1s 0
xdn1s_1 dn1s dn1s vdds vdds sg13_lv_pmos w=8u l=1u
xdn1s_2 dn1s dn1s vdds vdds sg13_lv_pmos w=8u l=1u
vn2s dn2s ibn2s 0
xdn2s_1 dn2s dn2s vdds vdds sg13_lv_pmos w=8u l=1u
xdn2s_2 dn2s dn2s vdds vdds sg13_lv_pmos w=8u l=1u
cpls vcmos 0 2p
rpls vcmos vcmis 20k
ipls vcmos 0 pulse(0 320u 12u 0.2n 0.2n 0.8n 31.25n)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vddf) v(vdds) v(vcmrf) v(vcmof) v(vcmif) v(vcmrs) v(vcmos) v(vcmis) i(vp1f) i(vp2f) i(vn1f) i(vn2f) i(vp1s) i(vp2s) i(vn1s) i(vn2s) i(vsupf) i(vsups)
tran 2n 20u uic

foreach ramp f s
  * a failed measure leaves these defaults, which print as a start-up of about 1 s
  let t95 = 0
  meas tran t95 when v(vdd$ramp)=0.95*vdd rise=1
  let worst = t95

  * last entry of every output current into its 10 % window
  foreach out p1 p2 n1 n2
    meas tran ifinal avg i(v$out$ramp) from=19u to=20u
    let err = abs(i(v$out$ramp)/ifinal - 1) - 0.1
    let tlast = 1
    meas tran tlast when err=0 fall=last
    if tlast > worst
      let worst = tlast
    end
    let ua = abs(ifinal)*1e6
    set name = i{$out}{$ramp}_ua
    echo "$name = $&ua"
  end
  let start = (worst - t95)*1e6
  set name = start{$ramp}_us
  echo "$name = $&start"

  * final references and supply current
  meas tran vcmr avg v(vcmr$ramp) from=19u to=20u
  meas tran vcmo avg v(vcmo$ramp) from=19u to=20u
  meas tran vcmi avg v(vcmi$ramp) from=19u to=20u
  meas tran idd avg i(vsup$ramp) from=19u to=20u
  let iddua = -idd*1e6
  echo "vcmr$ramp = $&vcmr"
  echo "vcmo$ramp = $&vcmo"
  echo "vcmi$ramp = $&vcmi"
  let offset = (vcmo - vcmr)*1e3
  set name = vcmo_offset{$ramp}_mv
  echo "$name = $&offset"
  set name = idd{$ramp}_ua
  echo "$name = $&iddua"

  * references never above VDDA or below VSS
  let over = max(max(vecmax(v(vcmr$ramp) - v(vdd$ramp)), vecmax(v(vcmo$ramp) - v(vdd$ramp))), vecmax(v(vcmi$ramp) - v(vdd$ramp)))*1e3
  let under = -min(min(vecmin(v(vcmr$ramp)), vecmin(v(vcmo$ramp))), vecmin(v(vcmi$ramp)))*1e3
  set name = over_vdda{$ramp}_mv
  echo "$name = $&over"
  set name = under_vss{$ramp}_mv
  echo "$name = $&under"
end
.endc
.end
