* model_comparators : trip points after each previous decision
* =============================================================================
* model_comparators.sp : comparator trip points and hysteresis for the model
* =============================================================================

.include spice/hued_quantizer.spice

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
* DC levels behind the second integrator's output impedance. The pulse
* sources add the first cycle's level until 36 ns, in phase 1 of cycle 0,
* after which x2 sits at the level under test.
vxp_dc  x2p_a 0     dc {vcm}
vxn_dc  x2n_a 0     dc {vcm}
vxp_pre x2p_b x2p_a pulse(0 0 36n 0.2n 0.2n 1 2)
vxn_pre x2n_b x2n_a pulse(0 0 36n 0.2n 0.2n 1 2)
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
xdut vdd 0 x2p x2n vrefp vrefn p1d p1d_b p2 p2_b p2d p2d_b latch up dn hued_quantizer
cup up 0 10f
cdn dn 0 10f

.control
set num_threads=1
save v(up) v(dn)
let supply = @vsupply[dc]
let vcm = @vxp_dc[dc]
let half = supply / 2

* -----------------------------------------------------------------------------
* Trip points after an asserted and after a released output
* -----------------------------------------------------------------------------
* The decision of cycle 0 is taken 0.1 FS beyond (asserted) or short of
* (released) the threshold, the one of cycle 1 at the level under test, and
* the output is read after it. Ten halvings of a 96 mV window give 94 uV. A
* result at the edge of its window is not printed.
let ideal = vector(4)
let ideal[0] = 0.25
let ideal[1] = 0.25
let ideal[2] = -0.25
let ideal[3] = -0.25
let before = vector(4)
let before[0] = 0.35
let before[1] = 0.15
let before[2] = -0.35
let before[3] = -0.15
let trips = vector(4)
let valid = 1
let out = 0
let index = 0
while index < 4
  let low = ideal[index] - 0.048
  let high = ideal[index] + 0.048
  let step = 0
  while step < 10
    let level = (low + high) / 2
    let xp = vcm + level / 2
    let xn = vcm - level / 2
    let shift = (before[index] - level) / 2
    let shift_n = -shift
    alter vxp_dc dc = $&xp
    alter vxn_dc dc = $&xn
    alter @vxp_pre[pulse] = [ $&shift 0 36n 0.2n 0.2n 1 2 ]
    alter @vxn_pre[pulse] = [ $&shift_n 0 36n 0.2n 0.2n 1 2 ]
    tran 0.5n 85n
    if index < 2
      let const.out = v(up)[length(v(up)) - 1]
    else
      let const.out = v(dn)[length(v(dn)) - 1]
    end
    setplot const
    destroy all

    * up is high above the upper trip point, dn below the lower one
    if index < 2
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

  let trips[index] = (low + high) / 2
  if abs(trips[index] - ideal[index]) > 0.047
    echo "error: trip point $&index at the edge of its window"
    let valid = 0
  end
  let index = index + 1
end

if valid = 1
  let upper_after_asserted_v = trips[0]
  let upper_after_released_v = trips[1]
  let lower_after_asserted_v = trips[2]
  let lower_after_released_v = trips[3]
  print upper_after_asserted_v upper_after_released_v
  print lower_after_asserted_v lower_after_released_v
end
.endc

.end
