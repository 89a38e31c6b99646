* dac_logic_check: decode, p2d gating and zero-code alternation of dac_logic

* ==============================================================================
* dac_logic_check.sp : dac_logic sequence from power-up with errors counted
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, ramped from zero over 1 us
* ------------------------------------------------------------------------------
vdd      vdd      0        pwl(0 0 1u {vdd})

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Cycles of 50 ns from 1.2 us. up and dn change 3 ns into phase 1 and p2d is
* high from 27 to 48 ns. The codes are +1, 0, 0, 0, -1, 0, 0, +1, 0, -1, -1,
* 0, 0, 0, +1, 0, and the zero cycles take up = dn = 0 and 1 in turn.
vup      up_src   0        pwl(0n 0 1203n 0 1203.15n {vdd} 1253n {vdd}
+ 1253.15n 0 1303n 0 1303.15n {vdd} 1353n {vdd}
+ 1353.15n 0 1453n 0 1453.15n {vdd} 1503n {vdd}
+ 1503.15n 0 1553n 0 1553.15n {vdd} 1653n {vdd}
+ 1653.15n 0 1803n 0 1803.15n {vdd} 1853n {vdd}
+ 1853.15n 0 1903n 0 1903.15n {vdd})
vdn      dn_src   0        pwl(0n 0 1303n 0 1303.15n {vdd} 1353n {vdd}
+ 1353.15n 0 1403n 0 1403.15n {vdd} 1503n {vdd}
+ 1503.15n 0 1603n 0 1603.15n {vdd} 1753n {vdd}
+ 1753.15n 0 1803n 0 1803.15n {vdd} 1853n {vdd}
+ 1853.15n 0 1953n 0 1953.15n {vdd})
vp2d     p2d_src  0        pulse(0 {vdd} 1227n 150p 150p 20.85n 50n)
rup      up_src   up       200
rdn      dn_src   dn       200
rp2d     p2d_src  p2d      200

* ------------------------------------------------------------------------------
* DAC logic and its switch loads, about 0.2 pF each
* ------------------------------------------------------------------------------
xdut     vdd 0 up dn p2d dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b hued_dac_logic
xc1      dac_p    0        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2      dac_p_b  0        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3      dac_n    0        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4      dac_n_b  0        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc5      dac_za   0        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc6      dac_za_b 0        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc7      dac_zb   0        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc8      dac_zb_b 0        sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Transient and checks
* ------------------------------------------------------------------------------
.control
save vdd p2d dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b vdd#branch
tran 20p 2u 0 100p uic
meas tran supply_avg avg vdd#branch from=1.2u to=2u
let current_ua = -1e6 * supply_avg
print current_ua

linearize vdd p2d dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b

compose code values 1 0 0 0 (-1) 0 0 1 0 (-1) (-1) 0 0 0 1 0
let half   = 0.5 * v(vdd)[length(v(vdd)) - 1]
let errors = 0
let zeros  = 0
let last_zb = 0

let cycle = 0
while cycle lt length(code)
  * levels in the middle of p2d, then in the middle of phase 1
  let at_p2d = floor((1227n + cycle * 50n + 13n) / 20p + 0.5)
  let at_p1  = floor((1200n + cycle * 50n + 15n) / 20p + 0.5)

  let p    = v(dac_p)[at_p2d] gt half
  let n    = v(dac_n)[at_p2d] gt half
  let za   = v(dac_za)[at_p2d] gt half
  let zb   = v(dac_zb)[at_p2d] gt half
  let p_b  = v(dac_p_b)[at_p2d] gt half
  let n_b  = v(dac_n_b)[at_p2d] gt half
  let za_b = v(dac_za_b)[at_p2d] gt half
  let zb_b = v(dac_zb_b)[at_p2d] gt half

  let errors = errors + (p ne (code[cycle] eq 1)) + (n ne (code[cycle] eq -1))
  let errors = errors + ((za + zb) ne (code[cycle] eq 0))
  let errors = errors + (p_b eq p) + (n_b eq n) + (za_b eq za) + (zb_b eq zb)

  * successive zero codes must alternate halves
  if code[cycle] eq 0
    if zeros gt 0
      let errors = errors + (zb eq last_zb)
    end
    let last_zb = zb
    let zeros = zeros + 1
  end

  * everything off outside p2d
  let off = (v(dac_p)[at_p1] gt half) + (v(dac_n)[at_p1] gt half)
  let off = off + (v(dac_za)[at_p1] gt half) + (v(dac_zb)[at_p1] gt half)
  let off = off + (v(dac_p_b)[at_p1] lt half) + (v(dac_n_b)[at_p1] lt half)
  let off = off + (v(dac_za_b)[at_p1] lt half) + (v(dac_zb_b)[at_p1] lt half)
  let errors = errors + off

  let cycle = cycle + 1
end

print zeros errors
.endc

.end
