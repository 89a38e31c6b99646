* quantizer_offset : trip points of both comparators by bisection
* =============================================================================
* quantizer_offset.sp : offset of both comparators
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
* DC levels behind the second integrator's output impedance
vxp_dc  x2p_a 0    dc {vcm}
vxn_dc  x2n_a 0    dc {vcm}
rx2p    x2p_a x2p  1k
rx2n    x2n_a x2n  1k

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
* Trip points
* -----------------------------------------------------------------------------
* Ten halvings of a 96 mV window around each ideal threshold give 94 uV.
* Each step runs two decisions at one DC level and reads the output after
* the second, so the SR latch state from the operating point plays no part.
* A result at the edge of its window is not printed.
let ideal = vector(2)
let ideal[0] = 0.25
let ideal[1] = -0.25
let offsets = vector(2)
let valid = 1
let out = 0
let side = 0
while side < 2
  let low = ideal[side] - 0.048
  let high = ideal[side] + 0.048
  let step = 0
  while step < 10
    let level = (low + high) / 2
    let xp = vcm + level / 2
    let xn = vcm - level / 2
    alter vxp_dc dc = $&xp
    alter vxn_dc dc = $&xn
    tran 0.5n 85n
    if side = 0
      let const.out = v(up)[length(v(up)) - 1]
    else
      let const.out = v(dn)[length(v(dn)) - 1]
    end
    setplot const
    destroy all

    * up is high above the upper trip point, dn below the lower one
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

  let trip = (low + high) / 2
  if abs(trip - ideal[side]) > 0.047
    echo "error: trip point $&side at the edge of its window"
    let valid = 0
  end
  let offsets[side] = (trip - ideal[side]) * 1000
  let side = side + 1
end

if valid = 1
  let upper_mv = offsets[0]
  let lower_mv = offsets[1]
  print upper_mv
  print lower_mv
end
.endc

.end
