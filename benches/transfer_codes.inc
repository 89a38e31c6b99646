* =============================================================================
* transfer_codes.inc : forced codes and input levels of model_transfer1
* =============================================================================
* Written by `python3 -m hued.transfer --write-stimulus benches/transfer_codes.inc`
* from hued/transfer.py; do not edit by hand.
* levels -0.85 -0.5 -0.25 0 0.25 0.5 0.85 FS, 16 cycles each, after 16 cycles of zero codes
.param t_stop = 6450.0n

vup_src up_pin 0 pwl(
+ 0.000n {0 * vdd} 3410.000n {0 * vdd} 3410.200n {1 * vdd} 3460.000n {1 * vdd}
+ 3460.200n {0 * vdd} 3760.000n {0 * vdd} 3760.200n {1 * vdd} 3810.000n {1 * vdd}
+ 3810.200n {0 * vdd} 4010.000n {0 * vdd} 4010.200n {1 * vdd} 4060.000n {1 * vdd}
+ 4060.200n {0 * vdd} 4210.000n {0 * vdd} 4210.200n {1 * vdd} 4260.000n {1 * vdd}
+ 4260.200n {0 * vdd} 4410.000n {0 * vdd} 4410.200n {1 * vdd} 4460.000n {1 * vdd}
+ 4460.200n {0 * vdd} 4610.000n {0 * vdd} 4610.200n {1 * vdd} 4660.000n {1 * vdd}
+ 4660.200n {0 * vdd} 4810.000n {0 * vdd} 4810.200n {1 * vdd} 4860.000n {1 * vdd}
+ 4860.200n {0 * vdd} 4910.000n {0 * vdd} 4910.200n {1 * vdd} 5010.000n {1 * vdd}
+ 5010.200n {0 * vdd} 5110.000n {0 * vdd} 5110.200n {1 * vdd} 5160.000n {1 * vdd}
+ 5160.200n {0 * vdd} 5210.000n {0 * vdd} 5210.200n {1 * vdd} 5310.000n {1 * vdd}
+ 5310.200n {0 * vdd} 5410.000n {0 * vdd} 5410.200n {1 * vdd} 5460.000n {1 * vdd}
+ 5460.200n {0 * vdd} 5510.000n {0 * vdd} 5510.200n {1 * vdd} 5560.000n {1 * vdd}
+ 5560.200n {0 * vdd} 5610.000n {0 * vdd} 5610.200n {1 * vdd} 5860.000n {1 * vdd}
+ 5860.200n {0 * vdd} 5910.000n {0 * vdd} 5910.200n {1 * vdd} 6260.000n {1 * vdd}
+ 6260.200n {0 * vdd} 6310.000n {0 * vdd} 6310.200n {1 * vdd}
+ )
vdn_src dn_pin 0 pwl(
+ 0.000n {0 * vdd} 860.000n {0 * vdd} 860.200n {1 * vdd} 1360.000n {1 * vdd}
+ 1360.200n {0 * vdd} 1410.000n {0 * vdd} 1410.200n {1 * vdd} 1560.000n {1 * vdd}
+ 1560.200n {0 * vdd} 1610.000n {0 * vdd} 1610.200n {1 * vdd} 1710.000n {1 * vdd}
+ 1710.200n {0 * vdd} 1760.000n {0 * vdd} 1760.200n {1 * vdd} 1810.000n {1 * vdd}
+ 1810.200n {0 * vdd} 1860.000n {0 * vdd} 1860.200n {1 * vdd} 1910.000n {1 * vdd}
+ 1910.200n {0 * vdd} 2010.000n {0 * vdd} 2010.200n {1 * vdd} 2110.000n {1 * vdd}
+ 2110.200n {0 * vdd} 2160.000n {0 * vdd} 2160.200n {1 * vdd} 2210.000n {1 * vdd}
+ 2210.200n {0 * vdd} 2310.000n {0 * vdd} 2310.200n {1 * vdd} 2410.000n {1 * vdd}
+ 2410.200n {0 * vdd} 2510.000n {0 * vdd} 2510.200n {1 * vdd} 2560.000n {1 * vdd}
+ 2560.200n {0 * vdd} 2810.000n {0 * vdd} 2810.200n {1 * vdd} 2860.000n {1 * vdd}
+ 2860.200n {0 * vdd} 2910.000n {0 * vdd} 2910.200n {1 * vdd} 2960.000n {1 * vdd}
+ 2960.200n {0 * vdd} 3210.000n {0 * vdd} 3210.200n {1 * vdd} 3260.000n {1 * vdd}
+ 3260.200n {0 * vdd} 3560.000n {0 * vdd} 3560.200n {1 * vdd} 3610.000n {1 * vdd}
+ 3610.200n {0 * vdd} 3860.000n {0 * vdd} 3860.200n {1 * vdd} 3910.000n {1 * vdd}
+ 3910.200n {0 * vdd}
+ )
vinp_src inp_pin 0 pwl(
+ 0 0 {t_ramp} {vcm} 785.000n {vcm + 0.0000} 785.200n {vcm + -0.4250}
+ 1585.000n {vcm + -0.4250} 1585.200n {vcm + -0.2500} 2385.000n {vcm + -0.2500} 2385.200n {vcm + -0.1250}
+ 3185.000n {vcm + -0.1250} 3185.200n {vcm + 0.0000} 3985.000n {vcm + 0.0000} 3985.200n {vcm + 0.1250}
+ 4785.000n {vcm + 0.1250} 4785.200n {vcm + 0.2500} 5585.000n {vcm + 0.2500} 5585.200n {vcm + 0.4250}
+ )
vinn_src inn_pin 0 pwl(
+ 0 0 {t_ramp} {vcm} 785.000n {vcm + -0.0000} 785.200n {vcm + 0.4250}
+ 1585.000n {vcm + 0.4250} 1585.200n {vcm + 0.2500} 2385.000n {vcm + 0.2500} 2385.200n {vcm + 0.1250}
+ 3185.000n {vcm + 0.1250} 3185.200n {vcm + -0.0000} 3985.000n {vcm + -0.0000} 3985.200n {vcm + -0.1250}
+ 4785.000n {vcm + -0.1250} 4785.200n {vcm + -0.2500} 5585.000n {vcm + -0.2500} 5585.200n {vcm + -0.4250}
+ )
