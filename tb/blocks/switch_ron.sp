* switch_ron: bootstrapped signal-plate switch, on-resistance and device stress

* supplies
vddd vddd 0 {vdd}
vvss vss 0 0

* phases
* The switch under test closes while phib is low. A second cell returns the
* plate to the common-mode level in the other phase, with 0.5 ns gaps, as the
* K4 bottom plate sees in the filter.
vclock clock 0 pulse(0 {vdd} 0 0.3n 0.3n 15.025n 31.25n)
rclock clock phib 50
vclock_rest clock_rest 0 pulse({vdd} 0 0.8n 0.3n 0.3n 13.8n 31.25n)
rclock_rest clock_rest phib_rest 50

* plate side
* sig steps through 0.39 V to 0.69 V, three clocks a level, and moves only
* while the switch under test is open.
vsig sig 0 pwl(0 0.39 256.25n 0.39 256.35n 0.465 350n 0.465 350.1n 0.54
+ 443.75n 0.54 443.85n 0.615 537.5n 0.615 537.6n 0.69)
vcm cm 0 0.54
xdut plate sig phib vddd vss swcap_bootsw
xrest plate cm phib_rest vddd vss swcap_bootsw
cplate plate 0 1.18p
cplate_wire plate 0 35f

* test current, 20 uA while the switch is closed
itest plate 0 pulse(0 20u 22n 0.2n 0.2n 8.1n 31.25n)

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 0.02n 625n 62.5n uic

* on-resistance, last clock of each level
let drop = v(sig) - v(plate)
let ron_max = 0
foreach start 240.25n 334n 427.75n 521.5n 615.25n
  * A failed measure keeps the value set here, which gives about 100 kohm.
  let v_ref = -1
  let v_load = 1
  meas tran v_ref find drop at=$start
  let t_end = $start + 8.5n
  meas tran v_load find drop at=$&t_end
  let ron = (v_load - v_ref) / 20u
  let v_gate = 0
  let v_plate = 0
  meas tran v_gate find v(xdut.gate) at=$start
  meas tran v_plate find v(sig) at=$start
  echo "ron at $start: $&ron ohm, plate $&v_plate V, gate $&v_gate V"
  if ron > ron_max
    let ron_max = ron
  end
end
echo "ron_max_ohm = $&ron_max"

* device stress, every node pair of the cell
set nodes = ( plate sig phib vddd vss xdut.gate xdut.boot_top xdut.boot_bottom xdut.gate_bar xdut.clear_mid )
let vmax = 0
foreach a $nodes
  foreach b $nodes
    let pair = vecmax(abs(v($a) - v($b)))
    if pair > vmax
      let vmax = pair
    end
  end
end
echo "vmax_device_v = $&vmax"

* junction forward bias, wells on boot_top and VDDD, n+ on VSS
let forward = vecmax(v(vddd) - v(xdut.boot_top))
let candidate = vecmax(v(xdut.gate) - v(xdut.boot_top))
if candidate > forward
  let forward = candidate
end
let candidate = vecmax(v(xdut.gate_bar) - v(vddd))
if candidate > forward
  let forward = candidate
end
foreach n plate sig xdut.gate xdut.boot_bottom xdut.gate_bar xdut.clear_mid
  let candidate = -vecmin(v($n))
  if candidate > forward
    let forward = candidate
  end
end
echo "vforward_max_v = $&forward"
let reverse = -forward
echo "junction_reverse_min_v = $&reverse"
.endc

.end
