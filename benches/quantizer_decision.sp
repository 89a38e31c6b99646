* quantizer_decision : comparator decisions and decision time with clockgen phases
* =============================================================================
* quantizer_decision.sp : decisions of both comparators, real clock phases
* =============================================================================

.include spice/hued_quantizer.spice

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
* The quantizer has a supply of its own, so its current is the comparators'.
vsupply vdd   0 {vdd}
vquant  vddq  0 {vdd}
vrefp_s vrefp_s 0 {vrefp}
vrefn_s vrefn_s 0 {vrefn}
rrefp   vrefp_s vrefp 50
rrefn   vrefn_s vrefn 50

* -----------------------------------------------------------------------------
* Clock, 20 MHz, high in phase 1
* -----------------------------------------------------------------------------
* Phase 1 of cycle k starts at 25 ns + k * 50 ns.
vclk    clk_s 0   pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk    clk_s clk 100
xclock  vdd 0 clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b latch hued_clockgen

* integrator switch loads, about 0.6 pF per phase line
xcl_p1    p1    0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcl_p1_b  p1_b  0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcl_p1d   p1d   0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcl_p1d_b p1d_b 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcl_p2    p2    0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcl_p2_b  p2_b  0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcl_p2d   p2d   0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcl_p2d_b p2d_b 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* -----------------------------------------------------------------------------
* Input x2 around vcm
* -----------------------------------------------------------------------------
* x2 = trip + sign * pattern, split evenly about vcm behind the second
* integrator's output impedance. The control block sets trip and sign. The
* pattern value for decision k is set 10 ns into phase 1 of cycle k - 1, after
* that cycle's decision, and is relative to the trip point under test.
vtrip   trip 0 dc 0
vsign   sign 0 dc 0
vpattern pattern 0 pwl(0 -0.05 35n -0.05 35.2n -0.05 85n -0.05 85.2n 0.001
+ 135n 0.001 135.2n 0.001 185n 0.001 185.2n -0.001 235n -0.001 235.2n -0.001
+ 285n -0.001 285.2n 0.35 335n 0.35 335.2n 0.005 385n 0.005 385.2n 0.35
+ 435n 0.35 435.2n -0.005 485n -0.005 485.2n -0.85 535n -0.85 535.2n 0.005
+ 585n 0.005 585.2n -0.85 635n -0.85 635.2n -0.005 685n -0.005 685.2n 0.35
+ 735n 0.35 735.2n -0.001 785n -0.001 785.2n -0.85 835n -0.85 835.2n 0.001)
bx2p    x2p_s 0 v = {vcm} + (v(trip) + v(sign) * v(pattern)) / 2
bx2n    x2n_s 0 v = {vcm} - (v(trip) + v(sign) * v(pattern)) / 2
rx2p    x2p_s x2p 1k
rx2n    x2n_s x2n 1k

* -----------------------------------------------------------------------------
* Quantizer and its load
* -----------------------------------------------------------------------------
xdut  vddq 0 x2p x2n vrefp vrefn p1d p1d_b p2 p2_b p2d p2d_b latch up dn hued_quantizer
xdac  vdd 0 up dn p2d dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b hued_dac_logic

* DAC switch loads, about 0.2 pF per line
xcl_dp   dac_p    0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl_dp_b dac_p_b  0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl_dn   dac_n    0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl_dn_b dac_n_b  0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl_za   dac_za   0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl_za_b dac_za_b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl_zb   dac_zb   0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl_zb_b dac_zb_b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1
save v(clk) v(latch) v(up) v(dn) v(x2p) v(x2n) i(vquant)
let supply = @vsupply[dc]
let half = supply / 2
let valid = 1

* -----------------------------------------------------------------------------
* Trip points
* -----------------------------------------------------------------------------
* Twelve halvings of a 200 mV window give 49 uV. Each step holds x2 at one
* DC level for three decisions and reads the output after the third, so the
* state left by the operating point plays no part.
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
  while step < 12
    let level = (low + high) / 2
    alter vtrip dc = $&level
    alter vsign dc = 0
    tran 50p 140n 0 100p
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
  let trips[side] = (low + high) / 2
  if abs(trips[side]) < 0.151
    echo "error: trip point $&side at the edge of its window"
    let valid = 0
  end
  if abs(trips[side]) > 0.349
    echo "error: trip point $&side at the edge of its window"
    let valid = 0
  end
  let side = side + 1
end
if valid = 1
  let upper_trip_mv = trips[0] * 1000
  let lower_trip_mv = trips[1] * 1000
  print upper_trip_mv
  print lower_trip_mv
end

* -----------------------------------------------------------------------------
* Decision sequence
* -----------------------------------------------------------------------------
* Each run takes 18 decisions around one trip point (mirrored for the lower
* one). Cycle 0 settles the clock generator. Cycles 2 to 5 step 1 mV
* beyond the trip point and back, each once after the opposite decision and
* once after the same one. Cycles 6 to 13 alternate x2 near +-0.6 V with
* 5 mV either side of the trip point, and cycles 14 to 17 step 1 mV beyond it
* straight after x2 near +-0.6 V. Both outputs are checked in every cycle,
* at the falling clk edge where the decimator reads them and again at the
* end of phase 2, against x2 read 5 ns before the sampling edge.
let cycles = 18
let wrong = 0
let slowest = 0
let changes = 0
let currents = vector(2)
let run = 0
while run < 2
  let trip = trips[run]
  let sign = 1 - 2 * run
  alter vtrip dc = $&trip
  alter vsign dc = $&sign
  tran 50p 925n 0 100p

  * one whole cycle with a 1 mV decision, half of it per comparator
  let supply_current = 1
  meas tran supply_current avg i(vquant) from=125n to=175n
  if supply_current >= 0
    echo "error: run $&run has no supply current"
    let const.valid = 0
  end
  let const.currents[run] = -supply_current * 1e6 / 2

  let previous_up = -1
  let previous_dn = -1
  let cycle = 1
  while cycle < cycles
    let t_cycle = 50e-9 * cycle
    let t_sample = t_cycle + 20e-9
    let t_read = t_cycle + 50.1e-9
    let t_hold = t_cycle + 74.9e-9
    let t_start = t_cycle + 24e-9
    let x2p_level = -10
    let x2n_level = 10
    meas tran x2p_level find v(x2p) at=$&t_sample
    meas tran x2n_level find v(x2n) at=$&t_sample
    let x2_level = x2p_level - x2n_level
    if abs(x2_level) > 2
      echo "error: run $&run cycle $&cycle has no input level"
      let const.valid = 0
    end
    let up_expected = 0
    if x2_level > trips[0]
      let up_expected = 1
    end
    let dn_expected = 0
    if x2_level < trips[1]
      let dn_expected = 1
    end

    * both outputs at the clk fall and at the end of phase 2
    let up_read = -10
    let up_hold = -10
    let dn_read = -10
    let dn_hold = -10
    meas tran up_read find v(up) at=$&t_read
    meas tran up_hold find v(up) at=$&t_hold
    meas tran dn_read find v(dn) at=$&t_read
    meas tran dn_hold find v(dn) at=$&t_hold
    let levels = vector(4)
    let levels[0] = up_read
    let levels[1] = up_hold
    let levels[2] = dn_read
    let levels[3] = dn_hold
    let index = 0
    let up_correct = 1
    let dn_correct = 1
    while index < 4
      let expected = up_expected
      if index > 1
        let expected = dn_expected
      end
      let correct = 0
      if expected = 1
        if levels[index] > 0.9 * supply
          let correct = 1
        end
      else
        if levels[index] > -1
          if levels[index] < 0.1 * supply
            let correct = 1
          end
        end
      end
      if levels[index] < -1
        echo "error: run $&run cycle $&cycle output $&index not read"
        let const.valid = 0
      end
      if correct = 0
        echo "wrong: run $&run cycle $&cycle output $&index x2 $&x2_level"
        let const.wrong = const.wrong + 1
        if index < 2
          let up_correct = 0
        else
          let dn_correct = 0
        end
      end
      let index = index + 1
    end

    * decision time of every output that changes, latch to vdd/2
    let output = 0
    while output < 2
      let now = up_expected
      let before = previous_up
      let correct = up_correct
      if output = 1
        let now = dn_expected
        let before = previous_dn
        let correct = dn_correct
      end
      if before >= 0
        if now <> before
          if correct = 1
            let delay = -1
            if output = 0
              if now = 1
                meas tran delay trig v(latch) val=$&half td=$&t_start rise=1 targ v(up) val=$&half td=$&t_start rise=1
              else
                meas tran delay trig v(latch) val=$&half td=$&t_start rise=1 targ v(up) val=$&half td=$&t_start fall=1
              end
            else
              if now = 1
                meas tran delay trig v(latch) val=$&half td=$&t_start rise=1 targ v(dn) val=$&half td=$&t_start rise=1
              else
                meas tran delay trig v(latch) val=$&half td=$&t_start rise=1 targ v(dn) val=$&half td=$&t_start fall=1
              end
            end
            if delay <= 0
              echo "error: run $&run cycle $&cycle output $&output has no decision edge"
              let const.valid = 0
            end
            * an edge left to the end of phase 1 counts as a wrong decision
            if delay > 10e-9
              echo "wrong: run $&run cycle $&cycle output $&output decided late"
              let const.wrong = const.wrong + 1
            end
            if delay > const.slowest
              let const.slowest = delay
            end
            let const.changes = const.changes + 1
          end
        end
      end
      let output = output + 1
    end
    let previous_up = up_expected
    let previous_dn = dn_expected
    let cycle = cycle + 1
  end

  setplot const
  destroy all
  let run = run + 1
end

* the two runs expect 30 output changes
if changes + wrong < 20
  echo "error: only $&changes output changes"
  let valid = 0
end
if valid = 1
  let wrong_decisions = wrong
  let time_ns = slowest * 1e9
  let comparator_ua = vecmax(currents)
  print wrong_decisions
  print time_ns
  print comparator_ua
end
.endc

.end
