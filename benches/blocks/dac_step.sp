* pwcdc offset DAC local step mismatch testbench, tt
* ============================================================================
* dac_step.sp         offset DAC segments and local steps
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vdd = 1.8
.option reltol=1e-5 itl1=500 itl2=500
.include ../../cells/pwcdc_bias.spice
.include ../../cells/pwcdc_sources.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.param vnode = 0.6

Vsupply   vdd    0      {vdd}
Ibias     0      ibias  0.75u
Rbias     ibias  0      10meg

* ----------------------------------------------------------------------------
* Trim pins, RTRIM 8 and OTRIM 0
* ----------------------------------------------------------------------------
* OTB pins are the frontend inverter outputs, so OTBk high keeps bit k on
* channel 2.
Vrtrim0   rtrim0 0      0
Vrtrim1   rtrim1 0      0
Vrtrim2   rtrim2 0      0
Vrtrim3   rtrim3 0      {vdd}
Votb0     otb0   0      {vdd}
Votb1     otb1   0      {vdd}
Votb2     otb2   0      {vdd}
Votb3     otb3   0      {vdd}
Votb4     otb4   0      {vdd}

* ----------------------------------------------------------------------------
* Chain under test
* ----------------------------------------------------------------------------
* RST, VO1 and VO2 are held low, so each source feeds its own node.
Vlow      low    0      0
Xbias     vdd 0 ibias rtrim0 rtrim1 rtrim2 rtrim3 pb pc pd pwcdc_bias
Xsources  vdd 0 pb pc pd low low low otb0 otb1 otb2 otb3 otb4 s1 s2 pwcdc_sources

* ----------------------------------------------------------------------------
* Held nodes, mid-ramp
* ----------------------------------------------------------------------------
Vnode1    s1     0      {vnode}
Vnode2    s2     0      {vnode}

.control
set num_threads=1
set noaskquit

* A failed op would otherwise fall back to a short transient and return its
* unsettled state. A zero optran step turns that fallback off.
optran 1 1 1 0 10u 0
let v_dd = @vsupply[dc]

* ----------------------------------------------------------------------------
* Conversion and limits
* ----------------------------------------------------------------------------
* The trim bench reads offset as (t1 - t2) over the tumble sensitivity UTP/IC,
* which is c_node (I2 - I1) / IC. Its ramp time at rest over that sensitivity
* gives c_node, 1.29 pF at tt (sensor, stray and macro node).
* The record run sets the sample count with ngspice -D samples=300.
if $?samples = 0
  set samples = 30
end
setplot const
let c_node    = 1.29e-12
let step_low  = 2.7
let step_high = 3.3
let samples   = $samples
let units     = 31
let segments  = 7
let offset    = vector(10)
let current   = vector(units)
let step_max  = vector(samples)
let step_min  = vector(samples)
let step_mean = vector(samples)
let carry_sum = 0
let carry_square = 0
let carry_count = 0
let unit_square = 0
let ic = 0
let sample = 0

* ----------------------------------------------------------------------------
* Decoder table
* ----------------------------------------------------------------------------
* Binary bits 0 and 1 take one and two units. Segment j of four units is on
* once the code over 4 reaches j, as in the decoder of pwcdc_sources.
let code_list = vector(32)
let upper     = floor(code_list / 4)
let bit_0     = code_list - 2 * floor(code_list / 2)
let bit_1     = floor(code_list / 2) - 2 * upper

* ----------------------------------------------------------------------------
* Samples
* ----------------------------------------------------------------------------
* setseed reseeds the kit mismatch before mc_source reads the deck again,
* which also puts every pin back to OTRIM 0.
let seed = 1
while seed le samples
  setseed $&seed
  mc_source
  let ic = 0

  * Code 0, each binary bit alone and each thermometer code
  let index = 0
  foreach code 0 1 2 4 8 12 16 20 24 28
    let o0 = v_dd * (1 - ($code - 2 * floor($code / 2)))
    let o1 = v_dd * (1 - (floor($code / 2) - 2 * floor($code / 4)))
    let o2 = v_dd * (1 - (floor($code / 4) - 2 * floor($code / 8)))
    let o3 = v_dd * (1 - (floor($code / 8) - 2 * floor($code / 16)))
    let o4 = v_dd * (1 - floor($code / 16))
    alter votb0 dc = $&o0
    alter votb1 dc = $&o1
    alter votb2 dc = $&o2
    alter votb3 dc = $&o3
    alter votb4 dc = $&o4

    * A failed op leaves the last plot in place, so its currents would be
    * read again. The plots are cleared first and the new one is checked.
    destroy all
    let valid = 0
    op
    let valid = v(pd) gt 0
    if valid eq 0
      echo "seed $&const.seed code $code: no operating point"
      quit 1
    end
    let const.offset[index] = i(vnode2) - i(vnode1)
    if $code eq 16
      let const.ic = (i(vnode1) + i(vnode2)) / 2
    end
    setplot const

    * Every unit stack at code 0
    if $code eq 0
      let unit = 0
      foreach stack dacb0_0_0 dacb1_0_0 dacb1_1_0 dact1_0_0 dact1_1_0 dact1_2_0 dact1_3_0 dact2_0_0 dact2_1_0 dact2_2_0 dact2_3_0 dact3_0_0 dact3_1_0 dact3_2_0 dact3_3_0 dact4_0_0 dact4_1_0 dact4_2_0 dact4_3_0 dact5_0_0 dact5_1_0 dact5_2_0 dact5_3_0 dact6_0_0 dact6_1_0 dact6_2_0 dact6_3_0 dact7_0_0 dact7_1_0 dact7_2_0 dact7_3_0
        let current[unit] = abs(@m.xsources.x{$stack}.msky130_fd_pr__pfet_01v8[id])
        let unit = unit + 1
      end
    end
    let index = index + 1
  end

  if (ic lt 0.5e-6) or (ic gt 1e-6)
    echo "seed $&seed: IC of $&ic A is outside 0.5 to 1 uA"
    quit 1
  end
  if vecmin(current) lt 0.1 * mean(current)
    echo "seed $&seed: a DAC unit carries no current"
    quit 1
  end

  * Unit spread about the sample mean
  let relative = current / mean(current) - 1
  let unit_square = unit_square + units * mean(relative * relative)

  * Each binary bit and segment alone, in fF, from the codes that turn it on
  let level_of = 1e15 * c_node * offset / ic
  let weight_0 = level_of[1] - level_of[0]
  let weight_1 = level_of[2] - level_of[0]
  let segment = vector(segments)
  let j = 0
  while j lt segments
    if j eq 0
      let segment[j] = level_of[3] - level_of[0]
    else
      let segment[j] = level_of[j + 3] - level_of[j + 2]
    end
    let j = j + 1
  end

  * Every code's level from the decoder table
  let level = level_of[0] + bit_0 * weight_0 + bit_1 * weight_1
  let j = 0
  while j lt segments
    let level = level + (upper ge (j + 1)) * segment[j]
    let j = j + 1
  end
  let step = level[0,30] - level[1,31]
  let const.step_max[sample]  = vecmax(abs(step))
  let const.step_min[sample]  = vecmin(step)
  let const.step_mean[sample] = (level[0] - level[31]) / 31

  * Carries, where a segment replaces the three binary units
  let carry = 3
  while carry lt 31
    let deviation = step[carry] - step_mean[sample]
    let carry_sum = carry_sum + deviation
    let carry_square = carry_square + deviation * deviation
    let carry_count = carry_count + 1
    let carry = carry + 4
  end
  let largest  = step_max[sample]
  let smallest = step_min[sample]
  let average  = step_mean[sample]
  echo "seed $&seed  step_max_ff $&largest  step_min_ff $&smallest  step_mean_ff $&average"
  let sample = sample + 1
  let seed = seed + 1
end

* ----------------------------------------------------------------------------
* Worst steps over the samples
* ----------------------------------------------------------------------------
setplot const
let step_max_ff  = vecmax(step_max)
let step_min_ff  = vecmin(step_min)
let step_mean_ff = mean(step_mean)
let step_mean_min_ff = vecmin(step_mean)
let step_mean_sigma_pct = 100 * sqrt(mean((step_mean - step_mean_ff)^2) * samples / (samples - 1)) / step_mean_ff
let range_min_ff = 15.5 * step_mean_min_ff

* Each sample's own mean is removed, which leaves 30 degrees of freedom
* a sample
let sigma_unit_pct = 100 * sqrt(unit_square / (samples * (units - 1)))
let carry_sigma_ff = sqrt(carry_square / carry_count - (carry_sum / carry_count)^2)
let carry_sigma_expected_ff = step_mean_ff * sigma_unit_pct / 100 * sqrt(7)
let step_window_met = (step_max_ff le step_high) * (step_min_ff ge step_low)
echo "samples = $&samples"
echo "step_max_ff = $&step_max_ff"
echo "step_min_ff = $&step_min_ff"
echo "step_mean_ff = $&step_mean_ff"
echo "step_mean_min_ff = $&step_mean_min_ff"
echo "step_mean_sigma_pct = $&step_mean_sigma_pct"
echo "range_min_ff = $&range_min_ff"
echo "sigma_unit_pct = $&sigma_unit_pct"
echo "carry_sigma_ff = $&carry_sigma_ff"
echo "carry_sigma_expected_ff = $&carry_sigma_expected_ff"
echo "step_window_met = $&step_window_met"

if step_window_met eq 0
  echo "a local DAC step lies outside 2.7 to 3.3 fF"
  quit 1
end
.endc

.end
