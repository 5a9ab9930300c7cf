* pwcdc convert: one 64-conversion reading at +1 g, macro and readout in d_cosim
* ============================================================================
* convert.sp           whole macro and pwcdc_readout in dither mode
* ============================================================================

.include build/layout/pwcdc_core_wired.spice
.include benches/pins.spice

.param cs1=1.1p cs2=0.9p rtrim=8 otrim=16

VDD VDD 0 {vdd}

* ----------------------------------------------------------------------------
* Macro and its loads
* ----------------------------------------------------------------------------

XDUT VDD 0 IBIAS S1 S2 RTRIM0 RTRIM1 RTRIM2 RTRIM3
+    OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 DTH0 DTH1 DTH2 ST VO1 VO2 RST pwcdc_core

* counter synchroniser inputs and their wiring
CVO1 VO1 0 10f
CVO2 VO2 0 10f
CRST RST 0 10f

* ----------------------------------------------------------------------------
* Clock, counter reset and mode from the host rail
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

VDEN  DITHER_EN 0 {vddd}

* ----------------------------------------------------------------------------
* Readout
* ----------------------------------------------------------------------------

.model host_input  adc_bridge in_low={vddd/2} in_high={vddd/2}
.model core_input  adc_bridge in_low={vdd/2}  in_high={vdd/2}
.model readout     d_cosim    simulation="ivlng" sim_args=["convert_counter.vvp"]
.model flag        dac_bridge out_low=0 out_high=1
.model host_output dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

AHOST  [CLK RST_N DITHER_EN] [clk_bit rst_n_bit dither_en_bit] host_input
ACORE  [VO1 VO2 RST]         [vo1_bit vo2_bit conv_rst_bit]    core_input
AREAD  [clk_bit rst_n_bit vo1_bit vo2_bit conv_rst_bit dither_en_bit]
+      [valid n1_16 n1_15 n1_14 n1_13 n1_12 n1_11 n1_10 n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+       stalled n2_16 n2_15 n2_14 n2_13 n2_12 n2_11 n2_10 n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0
+       x_valid x_flag x_15 x_14 x_13 x_12 x_11 x_10 x_9 x_8 x_7 x_6 x_5 x_4 x_3 x_2 x_1 x_0
+       dth_2 dth_1 dth_0] readout
AFLAG  [x_valid]             [X_VALID_FLAG]                    flag

* dth drives the DTH pins through the host pad, like the trim pins
ADTH   [dth_0 dth_1 dth_2]   [DTHD0 DTHD1 DTHD2]               host_output
RDT0   DTHD0 DTH0 5k
RDT1   DTHD1 DTH1 5k
RDT2   DTHD2 DTH2 5k
CDT0   DTH0  0    50f
CDT1   DTH1  0    50f
CDT2   DTH2  0    50f

* self-test low, from the host rail through the same pad
VST    SD    0    0
RSTP   SD    ST   5k
CSTP   ST    0    50f

* KLU solves the same time points faster than the default solver
.option klu

.ic v(s1)=0 v(s2)=0
.save v(vo1) v(vo2) v(rst) v(clk) v(x_valid_flag)

.control
set wr_singlescale
set wr_vecnames

* compile the readout into the run folder
shell iverilog -g2012 -o convert_counter.vvp $ROOT/benches/convert_counter.sv $ROOT/rtl/pwcdc_counter.sv $ROOT/rtl/pwcdc_ratio.sv $ROOT/rtl/pwcdc_readout.sv
if $shellstatus > 0
  echo convert: iverilog failed
  quit 1
end

* stop once the ratio of the first reading is out
stop when v(x_valid_flag) > 0.5
tran 10n 300u
wrdata convert.data v(vo1) v(vo2) v(rst) v(clk)
eprvcd clk_bit rst_n_bit conv_rst_bit vo1_bit vo2_bit dither_en_bit valid stalled x_valid x_flag dth_0 dth_1 dth_2 n1_0 n1_1 n1_2 n1_3 n1_4 n1_5 n1_6 n1_7 n1_8 n1_9 n1_10 n1_11 n1_12 n1_13 n1_14 n1_15 n1_16 n2_0 n2_1 n2_2 n2_3 n2_4 n2_5 n2_6 n2_7 n2_8 n2_9 n2_10 n2_11 n2_12 n2_13 n2_14 n2_15 n2_16 x_0 x_1 x_2 x_3 x_4 x_5 x_6 x_7 x_8 x_9 x_10 x_11 x_12 x_13 x_14 x_15 > convert.vcd
.endc
.end
