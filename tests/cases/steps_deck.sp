* Step-control test deck, a clock, a numeric PWL and two sources left unread
* ------------------------------------------------------------------------------
* steps_deck.sp    Sources of the step-control tests
* ------------------------------------------------------------------------------

.include steps_sources.inc

.param period = 390.625n
.param ramp   = 2u
.param settle = {4*period + ramp/4}

VCK   CK01 0 PULSE(0 1 0 1n 1n {period/2-1n} {period})
VSUP  SUP  0 PWL(0 0 {ramp} {vdd})
VODD  ODD  0 PWL(0 0 {later} 1)
VWAVE WAVE 0 SIN(0 1 1meg)

.control
tran 1n 4u
.endc

.end
