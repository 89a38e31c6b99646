* model_dac_mismatch : split-DAC half mismatch from the kit's MIM statistics
* =============================================================================
* model_dac_mismatch.sp : half-capacitor mismatch of both split DACs
* =============================================================================

.include spice/hued_mim_units.spice

* The corners run with mismatch off, and this deck turns it on for its own
* capacitors only. Each instance draws its own deviation from the run's seed.
.param MC_MM_SWITCH=1

* -----------------------------------------------------------------------------
* Thirty pairs of Cs1 halves (six units) and of Cs2b halves (one unit)
* -----------------------------------------------------------------------------
va0 a0 0 dc 0 ac 1
xa0 a0 0 hued_mim_x6
vb0 b0 0 dc 0 ac 1
xb0 b0 0 hued_mim_x6
va1 a1 0 dc 0 ac 1
xa1 a1 0 hued_mim_x6
vb1 b1 0 dc 0 ac 1
xb1 b1 0 hued_mim_x6
va2 a2 0 dc 0 ac 1
xa2 a2 0 hued_mim_x6
vb2 b2 0 dc 0 ac 1
xb2 b2 0 hued_mim_x6
va3 a3 0 dc 0 ac 1
xa3 a3 0 hued_mim_x6
vb3 b3 0 dc 0 ac 1
xb3 b3 0 hued_mim_x6
va4 a4 0 dc 0 ac 1
xa4 a4 0 hued_mim_x6
vb4 b4 0 dc 0 ac 1
xb4 b4 0 hued_mim_x6
va5 a5 0 dc 0 ac 1
xa5 a5 0 hued_mim_x6
vb5 b5 0 dc 0 ac 1
xb5 b5 0 hued_mim_x6
va6 a6 0 dc 0 ac 1
xa6 a6 0 hued_mim_x6
vb6 b6 0 dc 0 ac 1
xb6 b6 0 hued_mim_x6
va7 a7 0 dc 0 ac 1
xa7 a7 0 hued_mim_x6
vb7 b7 0 dc 0 ac 1
xb7 b7 0 hued_mim_x6
va8 a8 0 dc 0 ac 1
xa8 a8 0 hued_mim_x6
vb8 b8 0 dc 0 ac 1
xb8 b8 0 hued_mim_x6
va9 a9 0 dc 0 ac 1
xa9 a9 0 hued_mim_x6
vb9 b9 0 dc 0 ac 1
xb9 b9 0 hued_mim_x6
va10 a10 0 dc 0 ac 1
xa10 a10 0 hued_mim_x6
vb10 b10 0 dc 0 ac 1
xb10 b10 0 hued_mim_x6
va11 a11 0 dc 0 ac 1
xa11 a11 0 hued_mim_x6
vb11 b11 0 dc 0 ac 1
xb11 b11 0 hued_mim_x6
va12 a12 0 dc 0 ac 1
xa12 a12 0 hued_mim_x6
vb12 b12 0 dc 0 ac 1
xb12 b12 0 hued_mim_x6
va13 a13 0 dc 0 ac 1
xa13 a13 0 hued_mim_x6
vb13 b13 0 dc 0 ac 1
xb13 b13 0 hued_mim_x6
va14 a14 0 dc 0 ac 1
xa14 a14 0 hued_mim_x6
vb14 b14 0 dc 0 ac 1
xb14 b14 0 hued_mim_x6
va15 a15 0 dc 0 ac 1
xa15 a15 0 hued_mim_x6
vb15 b15 0 dc 0 ac 1
xb15 b15 0 hued_mim_x6
va16 a16 0 dc 0 ac 1
xa16 a16 0 hued_mim_x6
vb16 b16 0 dc 0 ac 1
xb16 b16 0 hued_mim_x6
va17 a17 0 dc 0 ac 1
xa17 a17 0 hued_mim_x6
vb17 b17 0 dc 0 ac 1
xb17 b17 0 hued_mim_x6
va18 a18 0 dc 0 ac 1
xa18 a18 0 hued_mim_x6
vb18 b18 0 dc 0 ac 1
xb18 b18 0 hued_mim_x6
va19 a19 0 dc 0 ac 1
xa19 a19 0 hued_mim_x6
vb19 b19 0 dc 0 ac 1
xb19 b19 0 hued_mim_x6
va20 a20 0 dc 0 ac 1
xa20 a20 0 hued_mim_x6
vb20 b20 0 dc 0 ac 1
xb20 b20 0 hued_mim_x6
va21 a21 0 dc 0 ac 1
xa21 a21 0 hued_mim_x6
vb21 b21 0 dc 0 ac 1
xb21 b21 0 hued_mim_x6
va22 a22 0 dc 0 ac 1
xa22 a22 0 hued_mim_x6
vb22 b22 0 dc 0 ac 1
xb22 b22 0 hued_mim_x6
va23 a23 0 dc 0 ac 1
xa23 a23 0 hued_mim_x6
vb23 b23 0 dc 0 ac 1
xb23 b23 0 hued_mim_x6
va24 a24 0 dc 0 ac 1
xa24 a24 0 hued_mim_x6
vb24 b24 0 dc 0 ac 1
xb24 b24 0 hued_mim_x6
va25 a25 0 dc 0 ac 1
xa25 a25 0 hued_mim_x6
vb25 b25 0 dc 0 ac 1
xb25 b25 0 hued_mim_x6
va26 a26 0 dc 0 ac 1
xa26 a26 0 hued_mim_x6
vb26 b26 0 dc 0 ac 1
xb26 b26 0 hued_mim_x6
va27 a27 0 dc 0 ac 1
xa27 a27 0 hued_mim_x6
vb27 b27 0 dc 0 ac 1
xb27 b27 0 hued_mim_x6
va28 a28 0 dc 0 ac 1
xa28 a28 0 hued_mim_x6
vb28 b28 0 dc 0 ac 1
xb28 b28 0 hued_mim_x6
va29 a29 0 dc 0 ac 1
xa29 a29 0 hued_mim_x6
vb29 b29 0 dc 0 ac 1
xb29 b29 0 hued_mim_x6
vc0 c0 0 dc 0 ac 1
xc0 c0 0 hued_mim_unit
vd0 d0 0 dc 0 ac 1
xd0 d0 0 hued_mim_unit
vc1 c1 0 dc 0 ac 1
xc1 c1 0 hued_mim_unit
vd1 d1 0 dc 0 ac 1
xd1 d1 0 hued_mim_unit
vc2 c2 0 dc 0 ac 1
xc2 c2 0 hued_mim_unit
vd2 d2 0 dc 0 ac 1
xd2 d2 0 hued_mim_unit
vc3 c3 0 dc 0 ac 1
xc3 c3 0 hued_mim_unit
vd3 d3 0 dc 0 ac 1
xd3 d3 0 hued_mim_unit
vc4 c4 0 dc 0 ac 1
xc4 c4 0 hued_mim_unit
vd4 d4 0 dc 0 ac 1
xd4 d4 0 hued_mim_unit
vc5 c5 0 dc 0 ac 1
xc5 c5 0 hued_mim_unit
vd5 d5 0 dc 0 ac 1
xd5 d5 0 hued_mim_unit
vc6 c6 0 dc 0 ac 1
xc6 c6 0 hued_mim_unit
vd6 d6 0 dc 0 ac 1
xd6 d6 0 hued_mim_unit
vc7 c7 0 dc 0 ac 1
xc7 c7 0 hued_mim_unit
vd7 d7 0 dc 0 ac 1
xd7 d7 0 hued_mim_unit
vc8 c8 0 dc 0 ac 1
xc8 c8 0 hued_mim_unit
vd8 d8 0 dc 0 ac 1
xd8 d8 0 hued_mim_unit
vc9 c9 0 dc 0 ac 1
xc9 c9 0 hued_mim_unit
vd9 d9 0 dc 0 ac 1
xd9 d9 0 hued_mim_unit
vc10 c10 0 dc 0 ac 1
xc10 c10 0 hued_mim_unit
vd10 d10 0 dc 0 ac 1
xd10 d10 0 hued_mim_unit
vc11 c11 0 dc 0 ac 1
xc11 c11 0 hued_mim_unit
vd11 d11 0 dc 0 ac 1
xd11 d11 0 hued_mim_unit
vc12 c12 0 dc 0 ac 1
xc12 c12 0 hued_mim_unit
vd12 d12 0 dc 0 ac 1
xd12 d12 0 hued_mim_unit
vc13 c13 0 dc 0 ac 1
xc13 c13 0 hued_mim_unit
vd13 d13 0 dc 0 ac 1
xd13 d13 0 hued_mim_unit
vc14 c14 0 dc 0 ac 1
xc14 c14 0 hued_mim_unit
vd14 d14 0 dc 0 ac 1
xd14 d14 0 hued_mim_unit
vc15 c15 0 dc 0 ac 1
xc15 c15 0 hued_mim_unit
vd15 d15 0 dc 0 ac 1
xd15 d15 0 hued_mim_unit
vc16 c16 0 dc 0 ac 1
xc16 c16 0 hued_mim_unit
vd16 d16 0 dc 0 ac 1
xd16 d16 0 hued_mim_unit
vc17 c17 0 dc 0 ac 1
xc17 c17 0 hued_mim_unit
vd17 d17 0 dc 0 ac 1
xd17 d17 0 hued_mim_unit
vc18 c18 0 dc 0 ac 1
xc18 c18 0 hued_mim_unit
vd18 d18 0 dc 0 ac 1
xd18 d18 0 hued_mim_unit
vc19 c19 0 dc 0 ac 1
xc19 c19 0 hued_mim_unit
vd19 d19 0 dc 0 ac 1
xd19 d19 0 hued_mim_unit
vc20 c20 0 dc 0 ac 1
xc20 c20 0 hued_mim_unit
vd20 d20 0 dc 0 ac 1
xd20 d20 0 hued_mim_unit
vc21 c21 0 dc 0 ac 1
xc21 c21 0 hued_mim_unit
vd21 d21 0 dc 0 ac 1
xd21 d21 0 hued_mim_unit
vc22 c22 0 dc 0 ac 1
xc22 c22 0 hued_mim_unit
vd22 d22 0 dc 0 ac 1
xd22 d22 0 hued_mim_unit
vc23 c23 0 dc 0 ac 1
xc23 c23 0 hued_mim_unit
vd23 d23 0 dc 0 ac 1
xd23 d23 0 hued_mim_unit
vc24 c24 0 dc 0 ac 1
xc24 c24 0 hued_mim_unit
vd24 d24 0 dc 0 ac 1
xd24 d24 0 hued_mim_unit
vc25 c25 0 dc 0 ac 1
xc25 c25 0 hued_mim_unit
vd25 d25 0 dc 0 ac 1
xd25 d25 0 hued_mim_unit
vc26 c26 0 dc 0 ac 1
xc26 c26 0 hued_mim_unit
vd26 d26 0 dc 0 ac 1
xd26 d26 0 hued_mim_unit
vc27 c27 0 dc 0 ac 1
xc27 c27 0 hued_mim_unit
vd27 d27 0 dc 0 ac 1
xd27 d27 0 hued_mim_unit
vc28 c28 0 dc 0 ac 1
xc28 c28 0 hued_mim_unit
vd28 d28 0 dc 0 ac 1
xd28 d28 0 hued_mim_unit
vc29 c29 0 dc 0 ac 1
xc29 c29 0 hued_mim_unit
vd29 d29 0 dc 0 ac 1
xd29 d29 0 hued_mim_unit

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
.control
set num_threads=1
ac lin 1 1meg 1meg
let sum1 = 0
let sum2 = 0
let pair = 0
while pair < 30
  set tag = $&pair
  let ca = abs(imag(i(va$tag)))
  let cb = abs(imag(i(vb$tag)))
  let cc = abs(imag(i(vc$tag)))
  let cd = abs(imag(i(vd$tag)))
  let sum1 = sum1 + (2 * (ca - cb) / (ca + cb))^2
  let sum2 = sum2 + (2 * (cc - cd) / (cc + cd))^2
  let pair = pair + 1
end
let integrator1_half_sigma = sqrt(sum1 / 30)
let integrator2_half_sigma = sqrt(sum2 / 30)
print integrator1_half_sigma integrator2_half_sigma
.endc

.end
