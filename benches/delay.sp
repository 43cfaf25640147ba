FULTAP tap delay against delay code, one tap at full scale
* ---------------------------------------------------------------------------
* delay.sp    Tap 0 delay for codes 0 to 4 in one run
* ---------------------------------------------------------------------------

.include macro_bench.sp
.include dut_onetap.sp

* ===========================================================================
* Settings
* ===========================================================================
* Tap 0 runs at +31 and trim 8 and takes delay code k in stage k; the other
* three delay cells load TX and the idle DACs load the summing nodes. Each stage
* settles 35 ns after its code change and measures over 62.5 ns.

.param tswitch1 = 127.5n  tswitch2 = 225n  tswitch3 = 322.5n  tswitch4 = 420n
.param tstop    = 517.5n
.param dsel0a=0  dsel0b=1  dsel0c=2  dsel0d=3  dsel0e=4
.param code0a=31 code0b=31 code0c=31 code0d=31 code0e=31

.tran 20p {tstop} 0 {tmax}

* ===========================================================================
* Run
* ===========================================================================
* One analysis only: Icarus cannot be loaded twice in one ngspice process.

.control
set num_threads=1

* a failed operating point stops the run instead of falling back to a transient one
optran 1 1 1 0 0 0

save v(outp) v(outn) v(genp) v(genn) v(xdut.xtap0.holdp) v(xdut.xtap0.holdn)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)
+ v(xdut.r0_0) v(xdut.r0_1) v(xdut.r0_2) v(xdut.r0_3) v(xdut.r0_4)
run
rusage all

* analog waves and switch gates of tap 0
let outd  = v(outp) - v(outn)
let txd   = v(genp) - v(genn)
let holdd = v(xdut.xtap0.holdp) - v(xdut.xtap0.holdn)
wrdata delay_wave outd txd holdd
wrdata delay_gates v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)
+ v(xdut.r0_0) v(xdut.r0_1) v(xdut.r0_2) v(xdut.r0_3) v(xdut.r0_4)
.endc

.end
