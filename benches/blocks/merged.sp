* pwcdc merged unit netlists block testbench, tt
* ============================================================================
* merged.sp           merged against repeated units, ramp ratio drift
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.option reltol=1e-5 itl1=500
.include merged_fixture.spice

.control
set num_threads=1
set noaskquit
let v_dd = @vsupply[dc]
let i_bias = @ibias_merged[dc]

* ----------------------------------------------------------------------------
* Merged against repeated
* ----------------------------------------------------------------------------
op
let ic1_merged_ua   = 1e6 * i(vmerged1)
let ic2_merged_ua   = 1e6 * i(vmerged2)
let ic1_repeated_ua = 1e6 * i(vrepeated1)
let ic2_repeated_ua = 1e6 * i(vrepeated2)
let ic1_deviation_pct = 100 * (ic1_merged_ua / ic1_repeated_ua - 1)
let ic2_deviation_pct = 100 * (ic2_merged_ua / ic2_repeated_ua - 1)
let deviation_max_pct = max(abs(ic1_deviation_pct), abs(ic2_deviation_pct))
let assist_max_v = max(v(xmerged.xbias.assist), v(xrepeated.xbias.assist))
echo "ic1_merged_ua = $&ic1_merged_ua"
echo "ic1_repeated_ua = $&ic1_repeated_ua"
echo "ic2_merged_ua = $&ic2_merged_ua"
echo "ic2_repeated_ua = $&ic2_repeated_ua"
echo "ic1_deviation_pct = $&ic1_deviation_pct"
echo "ic2_deviation_pct = $&ic2_deviation_pct"
echo "deviation_max_pct = $&deviation_max_pct"
echo "assist_max_v = $&assist_max_v"

* The netlists must agree within 0.1 %, with the start-up assist released.
if deviation_max_pct gt 0.1
  echo "merged and repeated netlists differ by more than 0.1 %"
  quit 1
end
if assist_max_v gt 0.1
  echo "start-up assist still on"
  quit 1
end

* ----------------------------------------------------------------------------
* Ramp ratio and DAC unit over temperature
* ----------------------------------------------------------------------------
* The merged chain only. RTRIM 8 and OTRIM 16 are restored after each loop.
setplot const
let ratio = vector(9)
let difference = vector(32)
compose celsius values -40 27 105
let point = 0
foreach suffix _cold _room _hot
  let t = const.celsius[point]
  option temp=$&t

* Ramp ratio at RTRIM 0, 8 and 15
  setplot const
  let slot = 0
  foreach code 0 8 15
    let b0 = $code - 2 * floor($code / 2)
    let b1 = floor($code / 2) - 2 * floor($code / 4)
    let b2 = floor($code / 4) - 2 * floor($code / 8)
    let b3 = floor($code / 8)
    let p0 = b0 * v_dd
    let p1 = b1 * v_dd
    let p2 = b2 * v_dd
    let p3 = b3 * v_dd
    alter vrtrim0 dc = $&p0
    alter vrtrim1 dc = $&p1
    alter vrtrim2 dc = $&p2
    alter vrtrim3 dc = $&p3
    op
    let gain = (i(vmerged1) + i(vmerged2)) / (2 * i_bias)
    let const.ratio[3 * slot + point] = gain
    echo "ic_over_ibias_rtrim$code$suffix = $&gain"
    let slot = slot + 1
  end
  alter vrtrim0 dc = 0
  alter vrtrim1 dc = 0
  alter vrtrim2 dc = 0
  alter vrtrim3 dc = $&v_dd

* Offset DAC, every OTRIM code
  setplot const
  let otrim = 0
  while otrim < 32
    let o0 = (1 - (otrim - 2 * floor(otrim / 2))) * v_dd
    let o1 = (1 - (floor(otrim / 2) - 2 * floor(otrim / 4))) * v_dd
    let o2 = (1 - (floor(otrim / 4) - 2 * floor(otrim / 8))) * v_dd
    let o3 = (1 - (floor(otrim / 8) - 2 * floor(otrim / 16))) * v_dd
    let o4 = (1 - floor(otrim / 16)) * v_dd
    alter votb0 dc = $&o0
    alter votb1 dc = $&o1
    alter votb2 dc = $&o2
    alter votb3 dc = $&o3
    alter votb4 dc = $&o4
    op
    let imean = (i(vmerged1) + i(vmerged2)) / 2
    let const.difference[otrim] = (i(vmerged1) - i(vmerged2)) / imean
    let otrim = otrim + 1
  end
  alter votb0 dc = $&v_dd
  alter votb1 dc = $&v_dd
  alter votb2 dc = $&v_dd
  alter votb3 dc = $&v_dd
  alter votb4 dc = 0

* A code moves two units from one channel to the other.
  let step = 100 * (const.difference[1,31] - const.difference[0,30])
  let unit_pct = 100 * (const.difference[31] - const.difference[0]) / 62
  let step_min = vecmin(step)
  let step_max = vecmax(step)
  echo "dac_unit_pct$suffix = $&unit_pct"
  echo "dac_step_min_pct$suffix = $&step_min"
  echo "dac_step_max_pct$suffix = $&step_max"
  let point = point + 1
end

* Drift of the ratio from -40 to 105 C
setplot const
let slot = 0
foreach code 0 8 15
  let row = const.ratio[3 * slot, 3 * slot + 2]
  let drift = 100 * (vecmax(row) - vecmin(row)) / row[1]
  let nominal = (32 + $code) / 40
  let gain_error = 100 * (row[1] / nominal - 1)
  echo "ratio_drift_pct_rtrim$code = $&drift"
  echo "ratio_error_room_pct_rtrim$code = $&gain_error"
  let slot = slot + 1
end
.endc

.end
