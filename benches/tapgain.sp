FULTAP full-scale gain of tap 0 from one tone
* ---------------------------------------------------------------------------
* tapgain.sp    Full-scale gain of tap 0 from one tone
* ---------------------------------------------------------------------------

.include benches/macro_bench.sp
.include benches/dut_onetap.sp

* ===========================================================================
* Settings
* ===========================================================================
* The trim benches write the stage schedule.

.param tstop = 127.5n

.tran 20p {tstop} 0 {tmax}

.control
set num_threads=1
optran 1 1 1 0 0 0
save v(outp) v(outn) v(genp) v(genn)
run
let outd = v(outp) - v(outn)
let txd  = v(genp) - v(genn)
wrdata tapgain.txt txd outd
rusage totaltime
.endc

.end
