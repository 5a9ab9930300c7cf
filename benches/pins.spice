* ============================================================================
* pins.spice           sensor halves, bias source and trim pin drivers
* ============================================================================
* Expects .param cs1 cs2 rtrim otrim from the deck.

* ----------------------------------------------------------------------------
* Sensor half
* ----------------------------------------------------------------------------
.subckt pwcdc_sensor PIN VSS c=1p
R1 PIN   PLATE 1k
C1 PLATE VSS   {c}
C2 PIN   VSS   0.25p
.ends pwcdc_sensor

XS1 S1 0 pwcdc_sensor c={cs1}
XS2 S2 0 pwcdc_sensor c={cs2}

* ----------------------------------------------------------------------------
* Bias current, 0.75 uA through 10 MOhm and 1 pF
* ----------------------------------------------------------------------------
IBIAS 0     IBIAS 0.75u
RBIAS IBIAS 0     10meg
CBIAS IBIAS 0     1p

* ----------------------------------------------------------------------------
* Trim pins from the host rail, 5 kOhm source and pad load
* ----------------------------------------------------------------------------
VRT0 RD0 0 {vddd*(floor(rtrim/1)-2*floor(rtrim/2))}
VRT1 RD1 0 {vddd*(floor(rtrim/2)-2*floor(rtrim/4))}
VRT2 RD2 0 {vddd*(floor(rtrim/4)-2*floor(rtrim/8))}
VRT3 RD3 0 {vddd*(floor(rtrim/8)-2*floor(rtrim/16))}
VOT0 OD0 0 {vddd*(floor(otrim/1)-2*floor(otrim/2))}
VOT1 OD1 0 {vddd*(floor(otrim/2)-2*floor(otrim/4))}
VOT2 OD2 0 {vddd*(floor(otrim/4)-2*floor(otrim/8))}
VOT3 OD3 0 {vddd*(floor(otrim/8)-2*floor(otrim/16))}
VOT4 OD4 0 {vddd*(floor(otrim/16)-2*floor(otrim/32))}
RRT0 RD0 RTRIM0 5k
RRT1 RD1 RTRIM1 5k
RRT2 RD2 RTRIM2 5k
RRT3 RD3 RTRIM3 5k
ROT0 OD0 OTRIM0 5k
ROT1 OD1 OTRIM1 5k
ROT2 OD2 OTRIM2 5k
ROT3 OD3 OTRIM3 5k
ROT4 OD4 OTRIM4 5k
CRT0 RTRIM0 0 50f
CRT1 RTRIM1 0 50f
CRT2 RTRIM2 0 50f
CRT3 RTRIM3 0 50f
COT0 OTRIM0 0 50f
COT1 OTRIM1 0 50f
COT2 OTRIM2 0 50f
COT3 OTRIM3 0 50f
COT4 OTRIM4 0 50f
