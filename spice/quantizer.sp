* ------------------------------------------------------------------------------
* quantizer.sp    4-bit flash quantizer with its ladder and encoder
* ------------------------------------------------------------------------------
.subckt quantizer VDD VSS VDDD VSSD INP INN VQP VQN LATCH RST B0 B1 B2 B3

* ------------------------------------------------------------------------------
* Reference ladder
* ------------------------------------------------------------------------------
xladder VQP VQN VSS TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 ladder

* ------------------------------------------------------------------------------
* Comparator clocks
* ------------------------------------------------------------------------------
xflashclock VDD VSS LATCH CLKB CLKR flashclock

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
* Comparator k compares against TAPk and TAP(16-k), a threshold of
* (2k - 16) x 25 mV. The encoder reads Q, QB or both of each comparator, as
* its terms need, and leaves the rest open.
xcmp1  VDD VSS INP INN TAP1  TAP15 CLKB CLKR THERM1  THERMB1  comparator
xcmp2  VDD VSS INP INN TAP2  TAP14 CLKB CLKR THERM2  THERMB2  comparator
xcmp3  VDD VSS INP INN TAP3  TAP13 CLKB CLKR THERM3  THERMB3  comparator
xcmp4  VDD VSS INP INN TAP4  TAP12 CLKB CLKR THERM4  THERMB4  comparator
xcmp5  VDD VSS INP INN TAP5  TAP11 CLKB CLKR THERM5  THERMB5  comparator
xcmp6  VDD VSS INP INN TAP6  TAP10 CLKB CLKR THERM6  THERMB6  comparator
xcmp7  VDD VSS INP INN TAP7  TAP9  CLKB CLKR THERM7  THERMB7  comparator
xcmp8  VDD VSS INP INN TAP8  TAP8  CLKB CLKR THERM8  THERMB8  comparator
xcmp9  VDD VSS INP INN TAP9  TAP7  CLKB CLKR THERM9  THERMB9  comparator
xcmp10 VDD VSS INP INN TAP10 TAP6  CLKB CLKR THERM10 THERMB10 comparator
xcmp11 VDD VSS INP INN TAP11 TAP5  CLKB CLKR THERM11 THERMB11 comparator
xcmp12 VDD VSS INP INN TAP12 TAP4  CLKB CLKR THERM12 THERMB12 comparator
xcmp13 VDD VSS INP INN TAP13 TAP3  CLKB CLKR THERM13 THERMB13 comparator
xcmp14 VDD VSS INP INN TAP14 TAP2  CLKB CLKR THERM14 THERMB14 comparator
xcmp15 VDD VSS INP INN TAP15 TAP1  CLKB CLKR THERM15 THERMB15 comparator

* ------------------------------------------------------------------------------
* Encoder
* ------------------------------------------------------------------------------
* The encoder holds the mid code 8 while RST is high. After RST falls the
* code follows the last decision, which no DAC charge uses before the next
* latch.
xencoder VDDD VSSD RST
+ THERM2 THERM4 THERM6 THERM8 THERM10 THERM12 THERM14 THERM15
+ THERMB1 THERMB3 THERMB4 THERMB5 THERMB7 THERMB8 THERMB9 THERMB11 THERMB12 THERMB13
+ B0 B1 B2 B3 encoder

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xwire_inp   INP   VSS cparasitic c=30f
xwire_inn   INN   VSS cparasitic c=30f
xwire_latch LATCH VSS cparasitic c=20f

.ends quantizer
