FULTAP whole-macro power from both supplies
* ---------------------------------------------------------------------------
* power.sp    Whole-macro supply power in normal operation
* ---------------------------------------------------------------------------

.include benches/macro_bench.sp
.include benches/settings.sp
.include benches/dut_macro.sp

* four taps active at mixed codes and delays
.param code0=9  code1=26  code2=-22  code3=-2
.param tstop = 93.125n

.tran 20p {tstop} 0 {tmax}

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(vddd)
optran 1 1 1 0 0 0
run

* average over two ring turns after start-up
meas tran analog_ma  avg i(vdda) from=61.875n to=93.125n
meas tran digital_ma avg i(vddd) from=61.875n to=93.125n
let analog_mw  = -1000 * analog_ma  * v(vdda)[0]
let digital_mw = -1000 * digital_ma * v(vddd)[0]
echo "analog_mw = $&analog_mw"   > power.txt
echo "digital_mw = $&digital_mw" >> power.txt
print analog_mw digital_mw
rusage totaltime
.endc

.end
