* pwcdc_schmitt block bench
* ============================================================================
* schmitt.sp    Trip points, delay, current and noise of pwcdc_schmitt
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27
.include ../../cells/pwcdc_schmitt.spice

* ----------------------------------------------------------------------------
* Bench parameters
* ----------------------------------------------------------------------------

.param rsource  = 1k
.param cload    = 25f
.param tslow    = 1m
.param tidle    = 0.3u
.param slope    = 0.6e6
.param vhold    = 1.2
.param thold    = 1u
.param tdis     = 20n
.param vbias    = 1.1
.param tramp    = {vhold / slope}
.param tdown    = {tidle + tramp + thold}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VSLOWDD  vdd_slow  0  {vdd}
VCYCDD   vdd_cycle 0  {vdd}
VDD      vdd       0  {vdd}
VPUPDD   vdd_pup   0  pwl(0 0 10u {vdd})

* ----------------------------------------------------------------------------
* Slow ramp, static UTP and LTP
* ----------------------------------------------------------------------------

VSLOW  slow_src 0 pwl(0 0 {tslow} {vdd} {2*tslow} 0)
RSLOW  slow_src in_slow {rsource}
XSLOW  vdd_slow 0 in_slow out_slow pwcdc_schmitt
CSLOW  out_slow 0 {cload}

* mismatch copies, nominal until MC_MM_SWITCH is raised
RMC01 slow_src in_mc01 {rsource}
XMC01 vdd_slow 0 in_mc01 out_mc01 pwcdc_schmitt
CMC01 out_mc01 0 {cload}
RMC02 slow_src in_mc02 {rsource}
XMC02 vdd_slow 0 in_mc02 out_mc02 pwcdc_schmitt
CMC02 out_mc02 0 {cload}
RMC03 slow_src in_mc03 {rsource}
XMC03 vdd_slow 0 in_mc03 out_mc03 pwcdc_schmitt
CMC03 out_mc03 0 {cload}
RMC04 slow_src in_mc04 {rsource}
XMC04 vdd_slow 0 in_mc04 out_mc04 pwcdc_schmitt
CMC04 out_mc04 0 {cload}
RMC05 slow_src in_mc05 {rsource}
XMC05 vdd_slow 0 in_mc05 out_mc05 pwcdc_schmitt
CMC05 out_mc05 0 {cload}
RMC06 slow_src in_mc06 {rsource}
XMC06 vdd_slow 0 in_mc06 out_mc06 pwcdc_schmitt
CMC06 out_mc06 0 {cload}
RMC07 slow_src in_mc07 {rsource}
XMC07 vdd_slow 0 in_mc07 out_mc07 pwcdc_schmitt
CMC07 out_mc07 0 {cload}
RMC08 slow_src in_mc08 {rsource}
XMC08 vdd_slow 0 in_mc08 out_mc08 pwcdc_schmitt
CMC08 out_mc08 0 {cload}
RMC09 slow_src in_mc09 {rsource}
XMC09 vdd_slow 0 in_mc09 out_mc09 pwcdc_schmitt
CMC09 out_mc09 0 {cload}
RMC10 slow_src in_mc10 {rsource}
XMC10 vdd_slow 0 in_mc10 out_mc10 pwcdc_schmitt
CMC10 out_mc10 0 {cload}
RMC11 slow_src in_mc11 {rsource}
XMC11 vdd_slow 0 in_mc11 out_mc11 pwcdc_schmitt
CMC11 out_mc11 0 {cload}
RMC12 slow_src in_mc12 {rsource}
XMC12 vdd_slow 0 in_mc12 out_mc12 pwcdc_schmitt
CMC12 out_mc12 0 {cload}
RMC13 slow_src in_mc13 {rsource}
XMC13 vdd_slow 0 in_mc13 out_mc13 pwcdc_schmitt
CMC13 out_mc13 0 {cload}
RMC14 slow_src in_mc14 {rsource}
XMC14 vdd_slow 0 in_mc14 out_mc14 pwcdc_schmitt
CMC14 out_mc14 0 {cload}
RMC15 slow_src in_mc15 {rsource}
XMC15 vdd_slow 0 in_mc15 out_mc15 pwcdc_schmitt
CMC15 out_mc15 0 {cload}
RMC16 slow_src in_mc16 {rsource}
XMC16 vdd_slow 0 in_mc16 out_mc16 pwcdc_schmitt
CMC16 out_mc16 0 {cload}
RMC17 slow_src in_mc17 {rsource}
XMC17 vdd_slow 0 in_mc17 out_mc17 pwcdc_schmitt
CMC17 out_mc17 0 {cload}
RMC18 slow_src in_mc18 {rsource}
XMC18 vdd_slow 0 in_mc18 out_mc18 pwcdc_schmitt
CMC18 out_mc18 0 {cload}
RMC19 slow_src in_mc19 {rsource}
XMC19 vdd_slow 0 in_mc19 out_mc19 pwcdc_schmitt
CMC19 out_mc19 0 {cload}
RMC20 slow_src in_mc20 {rsource}
XMC20 vdd_slow 0 in_mc20 out_mc20 pwcdc_schmitt
CMC20 out_mc20 0 {cload}

* ----------------------------------------------------------------------------
* One conversion at 0.6 V/us
* ----------------------------------------------------------------------------

* The node stops where the trigger fires because the channel's current is
* then steered away. The bench holds it 20 mV above the static UTP, which is
* past the trip at this slope.
VCYC   cycle_src 0 pwl(0 0 {tidle} 0 {tidle + tramp} {vhold} {tdown} {vhold}
+                      {tdown + tdis} 0)
RCYC   cycle_src in_cycle {rsource}
XCYC   vdd_cycle 0 in_cycle out_cycle pwcdc_schmitt
CCYC   out_cycle 0 {cload}

* ----------------------------------------------------------------------------
* Trip at the slope extremes
* ----------------------------------------------------------------------------

VR36   r36_src 0 pwl(0 0 {tidle} 0 {tidle + 1.6 / 0.36e6} 1.6)
RR36   r36_src in_r36 {rsource}
XR36   vdd 0 in_r36 out_r36 pwcdc_schmitt
CR36   out_r36 0 {cload}

VR70   r70_src 0 pwl(0 0 {tidle} 0 {tidle + 1.6 / 0.7e6} 1.6)
RR70   r70_src in_r70 {rsource}
XR70   vdd 0 in_r70 out_r70 pwcdc_schmitt
CR70   out_r70 0 {cload}

* ----------------------------------------------------------------------------
* Supply ramp from 0 V
* ----------------------------------------------------------------------------

* inputs follow the supply below LTP, inside the hysteresis and above UTP
EPLOW  pup_low_src  0 vdd_pup 0 0
EPMID  pup_mid_src  0 vdd_pup 0 0.45
EPHIGH pup_high_src 0 vdd_pup 0 0.85
RPLOW  pup_low_src  in_pup_low  {rsource}
RPMID  pup_mid_src  in_pup_mid  {rsource}
RPHIGH pup_high_src in_pup_high {rsource}
XPLOW  vdd_pup 0 in_pup_low  out_pup_low  pwcdc_schmitt
XPMID  vdd_pup 0 in_pup_mid  out_pup_mid  pwcdc_schmitt
XPHIGH vdd_pup 0 in_pup_high out_pup_high pwcdc_schmitt
CPLOW  out_pup_low  0 {cload}
CPMID  out_pup_mid  0 {cload}
CPHIGH out_pup_high 0 {cload}

* ----------------------------------------------------------------------------
* Noise and input capacitance
* ----------------------------------------------------------------------------

* Biased just below the DC fold on the untripped branch. The nodeset picks
* that branch because both states exist at this input. The output is outb,
* where the keeper current and the pull-down stack are compared.
VNOISE noise_src 0 dc {vbias} ac 1
RNOISE noise_src in_noise {rsource}
XNOISE vdd 0 in_noise out_noise pwcdc_schmitt
CNOISE out_noise 0 {cload}
.nodeset v(xnoise.outb)={vdd} v(xnoise.pmid)={vdd} v(out_noise)=0

VCAP   cap_src 0 dc 0.6 ac 1
RCAP   cap_src in_cap {rsource}
XCAP   vdd 0 in_cap out_cap pwcdc_schmitt
CCAP   out_cap 0 {cload}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Static trip points
* ----------------------------------------------------------------------------

tran 0.2u 2m 0 0.2u
meas tran vdd_v find v(vdd_slow) at=1u
let half = vdd_v / 2
meas tran utp_v find v(in_slow) when v(out_slow)=$&half rise=1
meas tran ltp_v find v(in_slow) when v(out_slow)=$&half fall=1
let hold = utp_v + 0.02
set vdd_s  = "$&vdd_v"
set half_s = "$&half"
set utp_s  = "$&utp_v"
set ltp_s  = "$&ltp_v"

* hold level follows the measured UTP
alterparam vhold = $&hold
reset

* ----------------------------------------------------------------------------
* Conversion, delay and power-up
* ----------------------------------------------------------------------------

tran 0.5n 16u 0 0.5n
let lo = 0.1 * $vdd_s
let hi = 0.9 * $vdd_s
let idd_cycle = -i(vcycdd)
meas tran t_cycle_end when v(cycle_src)=0.001 fall=1
meas tran idd_avg avg idd_cycle from=0 to=t_cycle_end
meas tran idd_peak max idd_cycle from=0 to=t_cycle_end
meas tran t_cycle_start when v(cycle_src)=0.001 rise=1
set idd_avg_s  = "$&idd_avg"
set idd_peak_s = "$&idd_peak"
let period = t_cycle_end - t_cycle_start + 0.3u
set period_s = "$&period"

meas tran t_cross60 when v(in_cycle)=$utp_s rise=1
meas tran t_out60 when v(out_cycle)=$half_s rise=1
meas tran trip60_v find v(in_cycle) when v(out_cycle)=$half_s rise=1
meas tran rise_start when v(out_cycle)=$&lo rise=1
meas tran rise_stop when v(out_cycle)=$&hi rise=1
meas tran fall_start when v(out_cycle)=$&hi fall=1
meas tran fall_stop when v(out_cycle)=$&lo fall=1
let delay60 = t_out60 - t_cross60
let rise = rise_stop - rise_start
let fall = fall_stop - fall_start
set delay60_s = "$&delay60"
set trip60_s  = "$&trip60_v"
set rise_s    = "$&rise"
set fall_s    = "$&fall"

meas tran t_cross36 when v(in_r36)=$utp_s rise=1
meas tran t_out36 when v(out_r36)=$half_s rise=1
meas tran trip36_v find v(in_r36) when v(out_r36)=$half_s rise=1
meas tran t_cross70 when v(in_r70)=$utp_s rise=1
meas tran t_out70 when v(out_r70)=$half_s rise=1
meas tran trip70_v find v(in_r70) when v(out_r70)=$half_s rise=1
let delay36 = t_out36 - t_cross36
let delay70 = t_out70 - t_cross70
set delay36_s = "$&delay36"
set delay70_s = "$&delay70"
set trip36_s  = "$&trip36_v"
set trip70_s  = "$&trip70_v"

* overshoot of each ramp's trip above the static UTP
let over36 = trip36_v - $utp_s
let over60 = trip60_v - $utp_s
let over70 = trip70_v - $utp_s
set over36_s = "$&over36"
set over60_s = "$&over60"
set over70_s = "$&over70"

* A trigger that acts as a fixed delay puts the line through both ramp trips
* at the static UTP for zero slope. The offset of that intercept is a gain
* error of the conversion against the static UTP.
let intercept = trip36_v - 0.36 * (trip70_v - trip36_v) / 0.34
let slope_error = 100 * (intercept - $utp_s) / $utp_s
set slope_error_s = "$&slope_error"

meas tran pup_low find v(out_pup_low) at=15u
meas tran pup_mid find v(out_pup_mid) at=15u
meas tran pup_high find v(out_pup_high) at=15u
set pup_low_s  = "$&pup_low"
set pup_mid_s  = "$&pup_mid"
set pup_high_s = "$&pup_high"

* ----------------------------------------------------------------------------
* DC fold
* ----------------------------------------------------------------------------

* The fold is found in 2 mV steps down from UTP. The nodeset keeps each
* operating point on the untripped branch.
set found = 0
set bias_s = "none"
foreach offset 0.002 0.004 0.006 0.008 0.010 0.012 0.014 0.016 0.018 0.020 0.022 0.024 0.026 0.028 0.030 0.032 0.034 0.036 0.038 0.040 0.042 0.044 0.046 0.048 0.050
  if $found = 0
    let bias = $utp_s - $offset
    set candidate_s = "$&bias"
    alter vnoise dc = $&bias
    op
    if v(xnoise.outb) > $half_s
      set found = 1
      set bias_s = $candidate_s
    end
  end
end
let fold = $bias_s + 0.001
set fold_s = "$&fold"

* ----------------------------------------------------------------------------
* Input capacitance
* ----------------------------------------------------------------------------

ac lin 1 1meg 1meg
let cin_mid = -imag(i(vcap)) / (2 * pi * 1e6)
let cin_utp = -imag(i(vnoise)) / (2 * pi * 1e6)
set cin_mid_s = "$&cin_mid"
set cin_utp_s = "$&cin_utp"

* ----------------------------------------------------------------------------
* Input noise at the trip point
* ----------------------------------------------------------------------------

* The trigger settles its decision within its delay after the crossing, so
* the input is averaged over a window of that length, with a noise bandwidth
* of 1/(2 td).
let bw = 1 / (2 * $delay60_s)
set bw_s = "$&bw"

noise v(xnoise.outb) vnoise dec 20 1 $bw_s
set noise_total_s = "$&inoise_total"
setplot previous
let density = inoise_spectrum
let density_1k   = density[60]
let density_100k = density[100]
let density_1m   = density[120]
set density_1k_s   = "$&density_1k"
set density_100k_s = "$&density_100k"
set density_1m_s   = "$&density_1m"
noise v(xnoise.outb) vnoise dec 20 300k $bw_s
set noise_white_s = "$&inoise_total"

* ----------------------------------------------------------------------------
* UTP mismatch, 20 copies
* ----------------------------------------------------------------------------

* Mismatch is raised only after the nominal runs, so one deck gives both.
alterparam MC_MM_SWITCH = 1
reset
tran 0.2u 750u 0 0.2u
let mc = vector(20)
let k = 0
foreach n 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20
  let utp_mc = -1
  meas tran utp_mc find v(in_mc$n) when v(out_mc$n)=$half_s rise=1
  let mc[k] = utp_mc
  let k = k + 1
end
let mc_mean = mean(mc)
let mc_sigma = sqrt(mean((mc - mc_mean)^2) * 20 / 19)
let mc_min = minimum(mc)
let mc_max = maximum(mc)
set mc_mean_s  = "$&mc_mean"
set mc_sigma_s = "$&mc_sigma"
set mc_min_s   = "$&mc_min"
set mc_max_s   = "$&mc_max"

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------

echo "RESULT vdd_v            $vdd_s"
echo "RESULT utp_v            $utp_s"
echo "RESULT dc_fold_v        $fold_s"
echo "RESULT noise_bias_v     $bias_s"
echo "RESULT ltp_v            $ltp_s"
echo "RESULT idd_avg_a        $idd_avg_s"
echo "RESULT idd_peak_a       $idd_peak_s"
echo "RESULT cycle_s          $period_s"
echo "RESULT trip36_v         $trip36_s"
echo "RESULT trip60_v         $trip60_s"
echo "RESULT trip70_v         $trip70_s"
echo "RESULT over36_v         $over36_s"
echo "RESULT over60_v         $over60_s"
echo "RESULT over70_v         $over70_s"
echo "RESULT slope_error_pct  $slope_error_s"
echo "RESULT delay36_s        $delay36_s"
echo "RESULT delay60_s        $delay60_s"
echo "RESULT delay70_s        $delay70_s"
echo "RESULT rise_s           $rise_s"
echo "RESULT fall_s           $fall_s"
echo "RESULT pup_low_v        $pup_low_s"
echo "RESULT pup_mid_v        $pup_mid_s"
echo "RESULT pup_high_v       $pup_high_s"
echo "RESULT cin_mid_f        $cin_mid_s"
echo "RESULT cin_utp_f        $cin_utp_s"
echo "RESULT bw_hz            $bw_s"
echo "RESULT noise_1k_vrthz   $density_1k_s"
echo "RESULT noise_100k_vrthz $density_100k_s"
echo "RESULT noise_1m_vrthz   $density_1m_s"
echo "RESULT noise_rms_v      $noise_total_s"
echo "RESULT noise_white_v    $noise_white_s"
echo "RESULT utp_mc_mean_v    $mc_mean_s"
echo "RESULT utp_mc_sigma_v   $mc_sigma_s"
echo "RESULT utp_mc_min_v     $mc_min_s"
echo "RESULT utp_mc_max_v     $mc_max_s"
.endc

.end
