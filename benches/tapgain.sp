FULTAP full-scale gain of tap 0 from one tone
* ---------------------------------------------------------------------------
* tapgain.sp    Full-scale gain of tap 0 from one 5 MHz tone
* ---------------------------------------------------------------------------

.include macro_bench.sp

.param codeoff0 = 31
.param dsel0    = 0
.param tstop    = 260n

.options method=gear reltol=1e-4
.tran 20p {tstop} 0 50p

.control
set num_threads=1
save v(outp) v(outn) v(genp) v(genn)
run
let outd = v(outp) - v(outn)
let txd  = v(genp) - v(genn)
wrdata tapgain.txt txd outd
rusage totaltime
.endc

.end
