* model_noise : input-referred noise of both amplifiers, estimate from .noise
* ============================================================================
* model_noise.sp : amplifier noise densities for the model
* ============================================================================

.include benches/vcmi.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vcmis  vcmis  0  {vcmi_level}
rcmi   vcmis  vcmi   100
vcms   vcms   0  {vcm}
rcm    vcms   vcm    100
ib1    ibias1 vss    20u
ib2    ibias2 vss    20u

* ----------------------------------------------------------------------------
* Each amplifier alone with its integrating capacitor on each output
* ----------------------------------------------------------------------------
xota1  vdd vss in1 vcmi outp1 outn1 vcm ibias1 hued_ota1
vid1   in1 vcmi dc 0 ac 1
xload1p outp1 vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xload1n outn1 vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

xota2  vdd vss in2 vcmi outp2 outn2 vcm ibias2 hued_ota
vid2   in2 vcmi dc 0 ac 1
xload2p outp2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xload2n outn2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* In-band input noise from 1 Hz to 78 kHz, then the white density from 1 to
* 100 MHz, whose part of the in-band total is taken off to leave the flicker
* term. Each noise run leaves its integrated plot current, with its spectrum
* in the plot before it.
.control
set num_threads=1
foreach amplifier 1 2
  noise v(outp$amplifier, outn$amplifier) vid$amplifier dec 20 1 78k
  let inband_v2 = inoise_total^2
  set inband = $&inband_v2
  noise v(outp$amplifier, outn$amplifier) vid$amplifier dec 10 1meg 100meg
  setplot previous
  let thermal_density_v2_per_hz$amplifier = inoise_spectrum[10]^2
  let inband_v2 = $inband
  let flicker_inband_v2$amplifier = inband_v2 - thermal_density_v2_per_hz$amplifier * 78e3
  print thermal_density_v2_per_hz$amplifier flicker_inband_v2$amplifier
end
.endc

.end
