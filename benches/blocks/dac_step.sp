* pwcdc offset DAC local step mismatch testbench, tt
* ============================================================================
* dac_step.sp         offset DAC bit weights and local steps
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
setplot const
let c_node    = 1.29e-12
let step_low  = 2.7
let step_high = 3.3
let samples   = 30
let units     = 31
let offset    = vector(6)
let current   = vector(units)
let step_max  = vector(samples)
let step_min  = vector(samples)
let step_mid  = vector(samples)
let step_mean = vector(samples)
let unit_square = 0
let ic = 0
let sample = 0

* ----------------------------------------------------------------------------
* Samples
* ----------------------------------------------------------------------------
* setseed reseeds the kit mismatch before mc_source reads the deck again,
* which also puts every pin back to OTRIM 0.
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  setseed $seed
  mc_source
  let ic = 0

  * Code 0 and each bit alone
  let index = 0
  foreach code 0 1 2 4 8 16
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
      echo "seed $seed code $code: no operating point"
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
      foreach stack dac0_0_0 dac1_0_0 dac1_1_0 dac2_0_0 dac2_1_0 dac2_2_0 dac2_3_0 dac3_0_0 dac3_1_0 dac3_2_0 dac3_3_0 dac3_4_0 dac3_5_0 dac3_6_0 dac3_7_0 dac4_0_0 dac4_1_0 dac4_2_0 dac4_3_0 dac4_4_0 dac4_5_0 dac4_6_0 dac4_7_0 dac4_8_0 dac4_9_0 dac4_10_0 dac4_11_0 dac4_12_0 dac4_13_0 dac4_14_0 dac4_15_0
        let current[unit] = abs(@m.xsources.x{$stack}.msky130_fd_pr__pfet_01v8[id])
        let unit = unit + 1
      end
    end
    let index = index + 1
  end

  if (ic lt 0.5e-6) or (ic gt 1e-6)
    echo "seed $seed: IC of $&ic A is outside 0.5 to 1 uA"
    quit 1
  end
  if vecmin(current) lt 0.1 * mean(current)
    echo "seed $seed: a DAC unit carries no current"
    quit 1
  end

  * Unit spread about the sample mean
  let relative = current / mean(current) - 1
  let unit_square = unit_square + units * mean(relative * relative)

  * Bit weights in fF, as the trim bench builds them
  let weight = 1e15 * c_node * (offset[1,5] - offset[0]) / ic
  let code_list = vector(32)
  let level = 0 * code_list
  let bit = 0
  while bit < 5
    let set_bit = floor(code_list / 2^bit) - 2 * floor(code_list / 2^(bit + 1))
    let level = level + set_bit * weight[bit]
    let bit = bit + 1
  end
  let step = level[0,30] - level[1,31]
  let const.step_max[sample]  = vecmax(abs(step))
  let const.step_min[sample]  = vecmin(step)
  let const.step_mid[sample]  = step[15]
  let const.step_mean[sample] = (level[0] - level[31]) / 31
  let largest  = step_max[sample]
  let smallest = step_min[sample]
  let middle   = step_mid[sample]
  let average  = step_mean[sample]
  echo "seed $seed  step_max_ff $&largest  step_min_ff $&smallest  step_15_16_ff $&middle  step_mean_ff $&average"
  let sample = sample + 1
end

* ----------------------------------------------------------------------------
* Worst steps over the samples
* ----------------------------------------------------------------------------
setplot const
let step_max_ff  = vecmax(step_max)
let step_min_ff  = vecmin(step_min)
let step_mean_ff = mean(step_mean)
let step_mean_sigma_pct = 100 * stddev(step_mean) / step_mean_ff
let step_15_16_sigma_ff = stddev(step_mid)

* Each sample's own mean is removed, which leaves 30 degrees of freedom
let sigma_unit_pct = 100 * sqrt(unit_square / (samples * (units - 1)))
let step_15_16_sigma_expected_ff = step_mean_ff * sigma_unit_pct / 100 * sqrt(31)
let step_window_met = (step_max_ff le step_high) * (step_min_ff ge step_low)
echo "step_max_ff = $&step_max_ff"
echo "step_min_ff = $&step_min_ff"
echo "step_mean_ff = $&step_mean_ff"
echo "step_mean_sigma_pct = $&step_mean_sigma_pct"
echo "sigma_unit_pct = $&sigma_unit_pct"
echo "step_15_16_sigma_ff = $&step_15_16_sigma_ff"
echo "step_15_16_sigma_expected_ff = $&step_15_16_sigma_expected_ff"
echo "step_window_met = $&step_window_met"

if step_window_met eq 0
  echo "a local DAC step lies outside 2.7 to 3.3 fF"
  quit 1
end
.endc

.end
