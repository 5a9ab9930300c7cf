* ============================================================================
* fixture.spice        sensor, bias source and pin drivers for pwcdc_core
* ============================================================================
* Expects .param cs1 cs2 rtrim otrim and a VDD net from the deck.

.include pins.spice

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
XDUT VDD 0 IBIAS S1 S2 RTRIM0 RTRIM1 RTRIM2 RTRIM3
+    OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 VO1 VO2 RST pwcdc_core

* counter synchroniser inputs and their wiring
CVO1 VO1 0 10f
CVO2 VO2 0 10f
CRST RST 0 10f
