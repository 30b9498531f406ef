bias supply ripple, 10 mV at 1 MHz on VDDA

vsup vdda 0 dc {vdd} sin({vdd} 10m 1meg 0 0 0)

xb ibp1 ibp2 ibn1 ibn2 vcmr vcmo vcmi vdda 0 bias
vp1 ibp1 dp1 0
xdp1 dp1 dp1 0 0 sg13_lv_nmos w=4u l=1u
vp2 ibp2 dp2 0
xdp2 dp2 dp2 0 0 sg13_lv_nmos w=4u l=1u
vn1 dn1 ibn1 0
xdn1_1 dn1 dn1 vdda vdda sg13_lv_pmos w=8u l=1u
xdn1_2 dn1 dn1 vdda vdda sg13_lv_pmos w=8u l=1u
vn2 dn2 ibn2 0
xdn2_1 dn2 dn2 vdda vdda sg13_lv_pmos w=8u l=1u
xdn2_2 dn2 dn2 vdda vdda sg13_lv_pmos w=8u l=1u
cpl vcmo 0 2p
rpl vcmo vcmi 20k

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vcmr) v(vcmo) v(vcmi) i(vp1) i(vp2) i(vn1) i(vn2)
tran 2n 12u

* 1 MHz content over the last six periods
linearize
let t = time[3000,5999]
let s = sin(2*pi*1e6*t)
let c = cos(2*pi*1e6*t)
foreach node vcmr vcmo vcmi
  let x = v($node)[3000,5999]
  let amp = 2*sqrt(mean(x*s)^2 + mean(x*c)^2)*1e3
  set name = {$node}_ripple_mv
  echo "$name = $&amp"
end
foreach node vcmr vcmo vcmi
  let level = mean(v($node)[3000,5999])
  set name = {$node}_v
  echo "$name = $&level"
end
foreach out p1 p2 n1 n2
  let x = i(v$out)[3000,5999]
  let amp = 2*sqrt(mean(x*s)^2 + mean(x*c)^2)/abs(mean(x))*100
  set name = i{$out}_ripple_pct
  echo "$name = $&amp"
end
.endc
.end
