* ---------------------------------------------------------------------------
* dut_onetap.sp    One macro tap as the device under test
* ---------------------------------------------------------------------------

.include benches/onetap.sp

XDUT vdda 0 vddd 0 txp txn sump sumn outp outn ck rstn
+ dsel0_0 dsel0_1 dsel0_2 dsel1_0 dsel1_1 dsel1_2 dsel2_0 dsel2_1 dsel2_2 dsel3_0 dsel3_1 dsel3_2
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ fultap_onetap
