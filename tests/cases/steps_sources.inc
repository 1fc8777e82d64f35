* ------------------------------------------------------------------------------
* steps_sources.inc    Input step of the step-control test deck
* ------------------------------------------------------------------------------

VSTEP STEP 0 PWL(0 0 {settle} 0
+ 2.100e-6 1) $ rises where no clock corner lies
