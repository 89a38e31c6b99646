* quantizer_decision : comparator decision time 1 mV beyond each trip point
* =============================================================================
* quantizer_decision.sp : decision time of both comparators
* =============================================================================

.include spice/quantizer.spice

* -----------------------------------------------------------------------------
* Supply and references
* -----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vrefp_s vrefp_s 0 {vrefp}
vrefn_s vrefn_s 0 {vrefn}
rrefp   vrefp_s vrefp 50
rrefn   vrefn_s vrefn 50

* -----------------------------------------------------------------------------
* Input x2 around vcm
* -----------------------------------------------------------------------------
* Each side is a DC level (vxp_dc, vxn_dc) plus a step (vxp_step,
* vxn_step) in phase 1 of the first cycle, behind the second integrator's
* output impedance.
vxp_dc   x2p_a 0     dc {vcm}
vxp_step x2p_b x2p_a pulse(0 0 35n 0.2n 0.2n 1 1)
vxn_dc   x2n_a 0     dc {vcm}
vxn_step x2n_b x2n_a pulse(0 0 35n 0.2n 0.2n 1 1)
rx2p    x2p_b x2p   1k
rx2n    x2n_b x2n   1k

* -----------------------------------------------------------------------------
* Clock phases, 50 ns period
* -----------------------------------------------------------------------------
* Phase 1 of cycle k starts at 25 ns + k * 50 ns. Edges are 150 ps and every
* time below is the start of an edge.
vp1d     p1d_s   0 pulse(0     {vdd} 24.925n 0.15n 0.15n 23.85n 50n)
vp1d_b   p1d_bs  0 pulse({vdd} 0     24.925n 0.15n 0.15n 23.85n 50n)
vp2      p2_s    0 pulse({vdd} 0     23.925n 0.15n 0.15n 25.35n 50n)
vp2_b    p2_bs   0 pulse(0     {vdd} 23.925n 0.15n 0.15n 25.35n 50n)
vp2d     p2d_s   0 pulse({vdd} 0     24.425n 0.15n 0.15n 24.85n 50n)
vp2d_b   p2d_bs  0 pulse(0     {vdd} 24.425n 0.15n 0.15n 24.85n 50n)
vlatch   latch_s 0 pulse(0     {vdd} 26.925n 0.15n 0.15n 21.35n 50n)
rp1d     p1d_s   p1d    100
rp1d_b   p1d_bs  p1d_b  100
rp2      p2_s    p2     100
rp2_b    p2_bs   p2_b   100
rp2d     p2d_s   p2d    100
rp2d_b   p2d_bs  p2d_b  100
rlatch   latch_s latch  100

* -----------------------------------------------------------------------------
* Quantizer and its load
* -----------------------------------------------------------------------------
xdut vdd 0 x2p x2n vrefp vrefn p1d p1d_b p2 p2_b p2d p2d_b latch up dn quantizer
cup up 0 10f
cdn dn 0 10f

.control
set num_threads=1
save v(latch) v(up) v(dn) i(vsupply)
let supply = @vsupply[dc]
let vcm = @vxp_dc[dc]
let half = supply / 2

* -----------------------------------------------------------------------------
* Trip points
* -----------------------------------------------------------------------------
* Three decisions at each DC level, so the SR latch state from the operating
* point is overwritten. The output is read after the third decision.
let trips = vector(2)
let out = 0
let side = 0
while side < 2
  if side = 0
    let low = 0.15
    let high = 0.35
  else
    let low = -0.35
    let high = -0.15
  end
  let step = 0
  while step < 14
    let level = (low + high) / 2
    let xp = vcm + level / 2
    let xn = vcm - level / 2
    alter vxp_dc dc = $&xp
    alter vxn_dc dc = $&xn
    tran 0.5n 135n
    if side = 0
      let const.out = v(up)[length(v(up)) - 1]
    else
      let const.out = v(dn)[length(v(dn)) - 1]
    end
    setplot const
    destroy all
    * up = 1 above the upper trip point, dn = 1 below the lower one
    if side = 0
      if out > half
        let high = level
      else
        let low = level
      end
    else
      if out > half
        let low = level
      else
        let high = level
      end
    end
    let step = step + 1
  end
  let trips[side] = (low + high) / 2
  let side = side + 1
end
let upper_trip_mv = trips[0] * 1000
let lower_trip_mv = trips[1] * 1000
print upper_trip_mv
print lower_trip_mv

* -----------------------------------------------------------------------------
* Decision time
* -----------------------------------------------------------------------------
* Cycle 0 decides 50 mV away on the far side, the step in its phase 1 moves
* x2 to 1 mV beyond the trip point, and cycle 1 decides at 77 ns. Each case
* must flip its output, and every measure starts out of range so a miss
* shows. Only the comparators draw from vdd, so half the supply current over
* one whole cycle is the current of one comparator.
let times = vector(4)
let currents = vector(4)
let valid = 1
let case = 0
while case < 4
  let side = floor(case / 2)
  let rising = 1 - case + 2 * side
  let trip = trips[side]
  * away: sign of the move that sets the output, rising up or falling dn
  if side = 0
    let away = 2 * rising - 1
  else
    let away = 1 - 2 * rising
  end
  let before = trip - 0.05 * away
  let after = trip + 0.001 * away
  let xp = vcm + before / 2
  let xn = vcm - before / 2
  let stepp = (after - before) / 2
  let stepn = -stepp
  alter vxp_dc dc = $&xp
  alter vxn_dc dc = $&xn
  alter @vxp_step[pulse] = [ 0 $&stepp 35n 0.2n 0.2n 1 1 ]
  alter @vxn_step[pulse] = [ 0 $&stepn 35n 0.2n 0.2n 1 1 ]
  tran 20p 95n 0 100p

  let level_before = -1
  let level_after = -1
  let delay = -1
  let supply_current = 1
  meas tran supply_current avg i(vsupply) from=45n to=95n
  if side = 0
    meas tran level_before find v(up) at=76n
    meas tran level_after find v(up) at=95n
    if rising = 1
      meas tran delay trig v(latch) val=$&half td=70n rise=1 targ v(up) val=$&half td=70n rise=1
    else
      meas tran delay trig v(latch) val=$&half td=70n rise=1 targ v(up) val=$&half td=70n fall=1
    end
  else
    meas tran level_before find v(dn) at=76n
    meas tran level_after find v(dn) at=95n
    if rising = 1
      meas tran delay trig v(latch) val=$&half td=70n rise=1 targ v(dn) val=$&half td=70n rise=1
    else
      meas tran delay trig v(latch) val=$&half td=70n rise=1 targ v(dn) val=$&half td=70n fall=1
    end
  end

  let flipped = 0
  if rising = 1
    if level_before < 0.1 * supply
      if level_after > 0.9 * supply
        let flipped = 1
      end
    end
  else
    if level_before > 0.9 * supply
      if level_after < 0.1 * supply
        let flipped = 1
      end
    end
  end
  if flipped = 0
    echo "error: case $&case did not flip its output"
    let const.valid = 0
  end
  if delay <= 0
    echo "error: case $&case has no decision edge"
    let const.valid = 0
  end
  if supply_current >= 0
    echo "error: case $&case has no supply current"
    let const.valid = 0
  end
  let const.times[case] = delay * 1e9
  let const.currents[case] = -supply_current * 1e6 / 2
  setplot const
  destroy all
  let case = case + 1
end

let upper_rise_ns = times[0]
let upper_fall_ns = times[1]
let lower_rise_ns = times[2]
let lower_fall_ns = times[3]
print upper_rise_ns upper_fall_ns lower_rise_ns lower_fall_ns
if valid = 1
  let time_ns = vecmax(times)
  let comparator_ua = vecmax(currents)
  print time_ns
  print comparator_ua
end
.endc

.end
