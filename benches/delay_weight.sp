FULTAP tap delay against weight, one tap at delay code 2
* ---------------------------------------------------------------------------
* delay_weight.sp    Tap 0 delay at weights +31 and +8
* ---------------------------------------------------------------------------

.include macro_bench.sp
.include dut_onetap.sp

* ===========================================================================
* Settings
* ===========================================================================
* Tap 0 runs at delay code 2 and trim 8, at +31 in the first stage and +8 in
* the second; the other three delay cells and the idle DACs load it. The
* stages follow the delay bench's first two, so the same windows measure them.

.param tswitch1 = 107.5n
.param tstop    = 205n
.param dsel0a=2  dsel0b=2  dsel0c=2  dsel0d=2  dsel0e=2
.param code0a=31 code0b=8  code0c=8  code0d=8  code0e=8

.tran 20p {tstop} 0 {tmax}

* ===========================================================================
* Run
* ===========================================================================
* One analysis only: Icarus cannot be loaded twice in one ngspice process.

.control
set num_threads=1

* a failed operating point stops the run instead of falling back to a transient one
optran 1 1 1 0 0 0

save v(outp) v(outn) v(genp) v(genn)
run
rusage all

let outd  = v(outp) - v(outn)
let txd   = v(genp) - v(genn)
wrdata delay_weight_wave outd txd
.endc

.end
