* pwcdc convert: one 64-conversion reading at +1 g, macro and counter in d_cosim
* ============================================================================
* convert.sp           whole macro and pwcdc_counter, one reading
* ============================================================================

.include cells/pwcdc_core.spice
.include benches/fixture.spice

.param cs1=1.1p cs2=0.9p rtrim=8 otrim=16

VDD VDD 0 {vdd}

* ----------------------------------------------------------------------------
* Clock and counter reset from the host rail
* ----------------------------------------------------------------------------
* 50 MHz with 1 ns edges through 200 Ohm. CLK has no capacitor, because the
* time-step control held a 50 fF pin load to picosecond steps after every
* edge, which took 3.6 times the time points. rst_n is released 3 ns after
* the start, asynchronously to the clock.

VCLK  CLKD 0 PULSE(0 {vddd} 7n 1n 1n 9n 20n)
RCLK  CLKD CLK 200

VRSTN RSTND 0 PWL(0 0 3n 0 4n {vddd})
RRSTN RSTND RST_N 5k
CRSTN RST_N 0     50f

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------

.model host_input adc_bridge in_low={vddd/2} in_high={vddd/2}
.model core_input adc_bridge in_low={vdd/2}  in_high={vdd/2}
.model counter    d_cosim    simulation="ivlng" sim_args=["convert_counter.vvp"]
.model flag       dac_bridge out_low=0 out_high=1

AHOST  [CLK RST_N]    [clk_bit rst_n_bit]           host_input
ACORE  [VO1 VO2 RST]  [vo1_bit vo2_bit conv_rst_bit]  core_input
ACOUNT [clk_bit rst_n_bit vo1_bit vo2_bit conv_rst_bit]
+      [valid n1_15 n1_14 n1_13 n1_12 n1_11 n1_10 n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+       stalled n2_15 n2_14 n2_13 n2_12 n2_11 n2_10 n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0] counter
AVALID [valid] [VALID_FLAG] flag

* KLU solves the same time points faster than the default solver
.option klu

.ic v(s1)=0 v(s2)=0
.save v(vo1) v(vo2) v(rst) v(clk) v(valid_flag)

.control
set wr_singlescale
set wr_vecnames

* compile the counter into the run folder
shell iverilog -g2012 -o convert_counter.vvp $ROOT/benches/convert_counter.sv $ROOT/rtl/pwcdc_counter.sv
if $shellstatus > 0
  echo convert: iverilog failed
  quit 1
end

* stop once the first reading is loaded
stop when v(valid_flag) > 0.5
tran 10n 300u
wrdata convert.data v(vo1) v(vo2) v(rst) v(clk)
eprvcd clk_bit rst_n_bit conv_rst_bit vo1_bit vo2_bit valid stalled n1_0 n1_1 n1_2 n1_3 n1_4 n1_5 n1_6 n1_7 n1_8 n1_9 n1_10 n1_11 n1_12 n1_13 n1_14 n1_15 n2_0 n2_1 n2_2 n2_3 n2_4 n2_5 n2_6 n2_7 n2_8 n2_9 n2_10 n2_11 n2_12 n2_13 n2_14 n2_15 > convert.vcd
.endc
.end
