FULTAP canceller off then on through the bench channel
* ---------------------------------------------------------------------------
* canceller.sp    Whole canceller off, then on, through a two-path channel
* ---------------------------------------------------------------------------

.include benches/macro_bench.sp
.include benches/dut_macro.sp

* ===========================================================================
* Run settings
* ===========================================================================
* The cancel bench sets the codes and channel per corner; these serve a hand run.

.param tstop    = 374.375n

* channel paths, gain per side and delay
.param gpath1 = 2.0e-4
.param tpath1 = 4n
.param gpath2 = -1.1e-4
.param tpath2 = 10.5n

* ===========================================================================
* Bench channel
* ===========================================================================
* ideal delay lines into each summing node

ECHIN   chin  0  genp  genn  1
TPATH1  chin  0  ch1   0  Z0=50 TD={tpath1}
RPATH1  ch1   0  50
TPATH2  chin  0  ch2   0  Z0=50 TD={tpath2}
RPATH2  ch2   0  50

GP1  0     sump  ch1  0  {gpath1}
GP2  0     sump  ch2  0  {gpath2}
GN1  sumn  0     ch1  0  {gpath1}
GN2  sumn  0     ch2  0  {gpath2}

* ===========================================================================
* Run
* ===========================================================================

.tran 20p {tstop} 0 {tmax}

.control
set num_threads=1
save v(outp) v(outn) v(genp) v(genn)
optran 1 1 1 0 0 0
run
let outd = v(outp) - v(outn)
let txd  = v(genp) - v(genn)
wrdata canceller.txt txd outd
rusage totaltime
.endc

.end
