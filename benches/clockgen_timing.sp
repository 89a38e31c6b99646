* clockgen_timing: non-overlap, phase widths and edges of the clock generator

* ==============================================================================
* clockgen_timing.sp : clock generator timing with switch loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vclk     clk_src  0        pulse(0 {vdd} 0 150p 150p 24.85n 50n)
rclk     clk_src  clk      100

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------
xdut     vdd 0 clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b latch hued_clockgen

* ------------------------------------------------------------------------------
* Switch loads, 0.6 pF per phase line and 50 fF on latch
* ------------------------------------------------------------------------------
xc1      p1       0        sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2      p1_b     0        sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc3      p1d      0        sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc4      p1d_b    0        sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc5      p2       0        sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc6      p2_b     0        sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc7      p2d      0        sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc8      p2d_b    0        sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc9      latch    0        sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* ------------------------------------------------------------------------------
* Transient and figures
* ------------------------------------------------------------------------------
.control
save vdd clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b latch vdd#branch
tran 5p 160n

let supply = v(vdd)[0]
let level_half = 0.5 * supply
let level_low  = 0.1 * supply
let level_high = 0.9 * supply
set half = $&level_half
set low  = $&level_low
set high = $&level_high

* phase 1 opens after 100 ns, closes near 125 ns, phase 2 closes after 150 ns
meas tran p2_off     when v(p2)=$half     fall=1 td=100n
meas tran p2b_off    when v(p2_b)=$half   rise=1 td=100n
meas tran p2d_off    when v(p2d)=$half    fall=1 td=100n
meas tran p2db_off   when v(p2d_b)=$half  rise=1 td=100n
meas tran p1_on      when v(p1)=$half     rise=1 td=100n
meas tran p1b_on     when v(p1_b)=$half   fall=1 td=100n
meas tran p1d_on     when v(p1d)=$half    rise=1 td=100n
meas tran p1db_on    when v(p1d_b)=$half  fall=1 td=100n
meas tran latch_on   when v(latch)=$half  rise=1 td=100n
meas tran p1_off     when v(p1)=$half     fall=1 td=110n
meas tran p1b_off    when v(p1_b)=$half   rise=1 td=110n
meas tran p1d_off    when v(p1d)=$half    fall=1 td=110n
meas tran p1db_off   when v(p1d_b)=$half  rise=1 td=110n
meas tran latch_off  when v(latch)=$half  fall=1 td=110n
meas tran p2_on      when v(p2)=$half     rise=1 td=110n
meas tran p2b_on     when v(p2_b)=$half   fall=1 td=110n
meas tran p2d_on     when v(p2d)=$half    rise=1 td=110n
meas tran p2db_on    when v(p2d_b)=$half  fall=1 td=110n
meas tran p2_end     when v(p2)=$half     fall=1 td=140n
meas tran p2b_end    when v(p2_b)=$half   rise=1 td=140n
meas tran clk_fall   when v(clk)=$half    fall=1 td=110n

let p2_closed  = max(max(p2_off, p2b_off), max(p2d_off, p2db_off))
let p1_opened  = min(min(p1_on, p1b_on), min(p1d_on, p1db_on))
let p1_closed  = max(max(p1_off, p1b_off), max(p1d_off, p1db_off))
let p2_opened  = min(min(p2_on, p2b_on), min(p2d_on, p2db_on))
let gap_21_ns  = 1e9 * (p1_opened - p2_closed)
let gap_12_ns  = 1e9 * (p2_opened - p1_closed)
let gap_ns     = min(gap_21_ns, gap_12_ns)
let lag_p1d_ns = 1e9 * (min(p1d_off, p1db_off) - max(p1_off, p1b_off))
let lag_p2d_ns = 1e9 * (min(p2d_off, p2db_off) - max(p2_off, p2b_off))
let p1_width_ns = 1e9 * (min(p1_off, p1b_off) - max(p1_on, p1b_on))
let p2_width_ns = 1e9 * (min(p2_end, p2b_end) - max(p2_on, p2b_on))
let latch_delay_ns = 1e9 * (latch_on - max(p1d_on, p1db_on))
let latch_fall_ns  = 1e9 * (latch_off - p1_off)

* 10 to 90 percent edges
let edge_ps = 0
foreach node p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b latch
  meas tran rise_$node trig v($node) val=$low rise=1 td=100n targ v($node) val=$high rise=1 td=100n
  meas tran fall_$node trig v($node) val=$high fall=1 td=100n targ v($node) val=$low fall=1 td=100n
  let edge_ps = max(edge_ps, 1e12 * max(rise_$node, fall_$node))
end

meas tran supply_avg avg vdd#branch from=100n to=150n
let current_ua = -1e6 * supply_avg

print gap_21_ns gap_12_ns gap_ns lag_p1d_ns lag_p2d_ns p1_width_ns p2_width_ns latch_delay_ns latch_fall_ns edge_ps current_ua
.endc

.end
