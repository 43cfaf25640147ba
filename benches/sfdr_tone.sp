* ---------------------------------------------------------------------------
* sfdr_tone.sp    Tap 0 at full scale, output wave for SFDR
* ---------------------------------------------------------------------------

.include benches/macro_bench.sp
.include benches/settings.sp
.include benches/dut_onetap.sp

* ===========================================================================
* Run settings
* ===========================================================================
* One tone period after 65 ns puts every harmonic of 5 MHz on a bin.
* make sfdr-long records five.

.param code0    = 31
.param dsel0    = 2
.param tsettle  = 65n
.param periods  = 1

.csparam tstop  = {tsettle + periods/ftone}
.csparam txcm   = {vtxcm}
.csparam tstep  = {tmax}

* ===========================================================================
* Run
* ===========================================================================
* One analysis only, because Icarus cannot be loaded twice in one ngspice process.

.control
set num_threads=1

* stop on a failed operating point
optran 1 1 1 0 0 0

save v(outp) v(outn)
tran 0.1n $&tstop 0 $&tstep
let outd = v(outp) - v(outn)
if txcm gt 0.175
  wrdata sfdr_cm200 outd
else
  wrdata sfdr_cm150 outd
end
.endc
