* tone start kick, shared by the tone and settle benches
* For its first three half periods the tone carries a second copy of itself,
* kick_gain times as large and shifted by kick_phase, which charges the
* resonance near its steady state so that little of the start-up ring is left
* by the record. The copy was sized from the ring of two runs at typical. It
* starts and ends on its own zero crossings, because a copy that started with a
* step at the reset release stopped ngspice with "timestep too small" at fast.
* The including deck defines ftone and trelease first.
.param kick_gain=0.892 kick_phase=-0.2635 tkick={1.5 / ftone} wtone={2 * 3.14159265 * ftone}
.param tkick_start={trelease - kick_phase / wtone}
.func kick(t) { (t > tkick_start) * (t < tkick_start + tkick) * kick_gain * sin(wtone * (t - trelease) + kick_phase) }
