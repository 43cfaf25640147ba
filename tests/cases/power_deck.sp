FULTAP power deck, parameters and window only
* ---------------------------------------------------------------------------
* power_deck.sp    Test excerpt of the power deck as run
* ---------------------------------------------------------------------------
.param period   = 3.125n
.param tcq      = 0.13n
.param tswitch1 = 1  tswitch2 = 2  tswitch3 = 3  tswitch4 = 4
.param dsel0a=0  dsel0b=0  dsel0c=0  dsel0d=0  dsel0e=0
.param dsel1a=1  dsel1b=1  dsel1c=1  dsel1d=1  dsel1e=1
.param dsel2a=2  dsel2b=2  dsel2c=2  dsel2d=2  dsel2e=2
.param dsel3a=3  dsel3b=3  dsel3c=3  dsel3d=3  dsel3e=3
.param code0a=9  code1a=26  code2a=-22  code3a=-2
.param dsel2a=4
.param tstop = 93.125n
.tran 20p {tstop} 0 {tmax}
.control
meas tran analog_ma  avg i(vdda) from=61.875n to=93.125n
meas tran digital_ma avg i(vddd) from=61.875n to=93.125n
.endc
.end
