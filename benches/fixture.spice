* ============================================================================
* fixture.spice        sensor, bias source and pin drivers for pwcdc_core
* ============================================================================
* Expects .param cs1 cs2 rtrim otrim dth and a VDD net from the deck.

.include pins.spice

* Self-test low unless a deck sets st with alterparam. The pin changes to
* the other state at st_change, which no run reaches by default.
.param st=0 st_change=1

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
XDUT VDD 0 IBIAS S1 S2 RTRIM0 RTRIM1 RTRIM2 RTRIM3
+    OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 DTH0 DTH1 DTH2 ST VO1 VO2 RST pwcdc_core

* counter synchroniser inputs and their wiring
CVO1 VO1 0 10f
CVO2 VO2 0 10f
CRST RST 0 10f

* ----------------------------------------------------------------------------
* Dither pins from the host rail, 5 kOhm source and pad load
* ----------------------------------------------------------------------------
VDTH0 DD0 0 {vddd*(floor(dth/1)-2*floor(dth/2))}
VDTH1 DD1 0 {vddd*(floor(dth/2)-2*floor(dth/4))}
VDTH2 DD2 0 {vddd*(floor(dth/4)-2*floor(dth/8))}
RDTH0 DD0 DTH0 5k
RDTH1 DD1 DTH1 5k
RDTH2 DD2 DTH2 5k
CDTH0 DTH0 0 50f
CDTH1 DTH1 0 50f
CDTH2 DTH2 0 50f

* ----------------------------------------------------------------------------
* Self-test pin from the host rail, 5 kOhm source and pad load
* ----------------------------------------------------------------------------
VST SD 0 pwl(0 {vddd*st} {st_change} {vddd*st} {st_change+1n} {vddd*(1-st)})
RSTP SD ST 5k
CSTP ST 0  50f
