* ---------------------------------------------------------------------------
* sfdr_tone.sp    Tap 0 at full scale, output wave for SFDR
* ---------------------------------------------------------------------------

.include benches/macro_bench.sp
.include benches/settings.sp
.include benches/dut_onetap.sp

* ===========================================================================
* Run settings
* ===========================================================================
* Tap 0 at +31 and delay code 2; the other three delay cells load the
* transmit pins and the idle DACs the summing nodes. One whole tone period
* after 65 ns of settling puts every harmonic of 5 MHz on a bin; make
* sfdr-long records five.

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
* One analysis only: Icarus cannot be loaded a second time in one ngspice
* process, so a second tran or an op before it leaves the phase generator
* without ports.

.control
set num_threads=1

* a failed operating point stops the run instead of falling back to a transient one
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
