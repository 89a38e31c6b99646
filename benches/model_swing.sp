* model_swing : output swing of both amplifiers at a closed-loop gain of ten
* ============================================================================
* model_swing.sp : output swing of both amplifiers for the model
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------
* The inputs sit at 0.46 V, so that the summing nodes stay at 0.5 V with the
* outputs at 0.9 V. einn mirrors vdin about 0.46 V, so only the differential
* input moves.
vdd    vdd    0  {vdd}
vss    vss    0  0
vcms   vcms   0  {vcm}
rcm    vcms   vcm    100
ib1    ibias1 vss    20u
ib2    ibias2 vss    20u
vdin   inp    0  dc 0.46
einn   inn_m  0  inp 0 -1
voffn  inn    inn_m  dc 0.92

* ----------------------------------------------------------------------------
* First amplifier, 100k in and 1M in feedback on each side
* ----------------------------------------------------------------------------
xota1  vdd vss sumn1 sump1 outp1 outn1 vcm ibias1 hued_ota1
rinp1  inp  sump1 100k
rinn1  inn  sumn1 100k
rfbp1  sump1 outp1 1meg
rfbn1  sumn1 outn1 1meg

* ----------------------------------------------------------------------------
* Second amplifier, the same network
* ----------------------------------------------------------------------------
xota2  vdd vss sumn2 sump2 outp2 outn2 vcm ibias2 hued_ota
rinp2  inp  sump2 100k
rinn2  inn  sumn2 100k
rfbp2  sump2 outp2 1meg
rfbn2  sumn2 outn2 1meg

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Each swing is the largest differential output, either way from zero, up to
* which the output stays within 1% (and 2 mV) of ten times the input.
.control
set num_threads=1
dc vdin 0.36 0.56 0.001
let ideal_diff = -20 * (v(inp) - 0.46)
let points = length(ideal_diff)
let centre = floor(points / 2)
foreach amplifier 1 2
  let out_diff = v(outp$amplifier) - v(outn$amplifier)
  let excess = abs(out_diff - ideal_diff) - 0.01 * abs(ideal_diff) - 0.002
  let upward = centre
  while upward < points - 1
    if excess[upward + 1] > 0
      break
    end
    let upward = upward + 1
  end
  let downward = centre
  while downward > 0
    if excess[downward - 1] > 0
      break
    end
    let downward = downward - 1
  end
  if upward < points - 1
    if downward > 0
      let swing_v$amplifier = min(abs(ideal_diff[upward]), abs(ideal_diff[downward]))
      print swing_v$amplifier
    end
  end
end
.endc

.end
