FULTAP power deck, parameters and window only
* ---------------------------------------------------------------------------
* power_deck.sp    Test excerpt of the power deck as run
* ---------------------------------------------------------------------------
.param period   = 3.125n
.param tcq      = 0.13n
.param dsel0=0  dsel1=1  dsel2=2  dsel3=3
.param code0=0  code1=0  code2=0  code3=0
Vdsel0_0  dsel0_0  0  {vddd*bitof(dsel0,0)}
Vdsel3_1  dsel3_1  0  {vddd*bitof(dsel3,1)}
.param code0=9  code1=26  code2=-22  code3=-2
.param dsel2=4
.param tstop = 93.125n
.tran 20p {tstop} 0 {tmax}
.control
meas tran analog_ma  avg i(vdda) from=61.875n to=93.125n
meas tran digital_ma avg i(vddd) from=61.875n to=93.125n
.endc
.end
