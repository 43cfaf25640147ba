FULTAP one tap through its delay codes and weights
* ---------------------------------------------------------------------------
* tap.sp    Tap 0 stages for delay, spectrum and model agreement
* ---------------------------------------------------------------------------

.include benches/macro_bench.sp
.include benches/dut_onetap.sp

* ===========================================================================
* Settings
* ===========================================================================
* The tap bench writes the stage schedule.

.param tstop = 820n

.tran 20p {tstop} 0 {tmax}

* ===========================================================================
* Run
* ===========================================================================
* One analysis only, because Icarus cannot be loaded twice in one ngspice process.

.control
set num_threads=1

* stop on a failed operating point
optran 1 1 1 0 0 0

save v(outp) v(outn) v(genp) v(genn) v(xdut.xtap0.xtap.holdp) v(xdut.xtap0.xtap.holdn)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)
+ v(xdut.xtap0.r0) v(xdut.xtap0.r1) v(xdut.xtap0.r2) v(xdut.xtap0.r3) v(xdut.xtap0.r4)
run
rusage all

* analog waves and switch gates of tap 0
let outd  = v(outp) - v(outn)
let txd   = v(genp) - v(genn)
let holdd = v(xdut.xtap0.xtap.holdp) - v(xdut.xtap0.xtap.holdn)
wrdata tap_wave outd txd holdd
wrdata tap_gates v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)
+ v(xdut.xtap0.r0) v(xdut.xtap0.r1) v(xdut.xtap0.r2) v(xdut.xtap0.r3) v(xdut.xtap0.r4)
.endc

.end
