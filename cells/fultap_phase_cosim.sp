* ---------------------------------------------------------------------------
* fultap_phase_cosim.sp    Phase generator RTL run by Icarus in ngspice
* ---------------------------------------------------------------------------

.subckt fultap_phase_cosim CKL RSTN DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6 DSEL7 DSEL8 DSEL9 DSEL10 DSEL11
+ TRK0 TRK1 TRK2 TRK3 TRK4 REL0 REL1 REL2 REL3 REL4 REL5 REL6 REL7 REL8 REL9
+ REL10 REL11 REL12 REL13 REL14 REL15 REL16 REL17 REL18 REL19

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

AIN  [CKL RSTN DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6 DSEL7 DSEL8 DSEL9 DSEL10 DSEL11]
+    [ckl_d rstn_d dsel0_d dsel1_d dsel2_d dsel3_d dsel4_d dsel5_d dsel6_d dsel7_d dsel8_d
+     dsel9_d dsel10_d dsel11_d]  fultap_phase_in

.model fultap_phase_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------

ALOGIC  [ckl_d rstn_d dsel0_d dsel1_d dsel2_d dsel3_d dsel4_d dsel5_d dsel6_d dsel7_d dsel8_d
+        dsel9_d dsel10_d dsel11_d]
+       [trk0_d trk1_d trk2_d trk3_d trk4_d rel0_d rel1_d rel2_d rel3_d rel4_d rel5_d rel6_d
+        rel7_d rel8_d rel9_d rel10_d rel11_d rel12_d rel13_d rel14_d rel15_d rel16_d rel17_d
+        rel18_d rel19_d]  null  fultap_phase_vvp

* The delay is the flip-flops' clock-to-output less the 25 ps that the output
* bridge's edge takes to mid-supply. The benches set tcq from the kit's Liberty.
.model fultap_phase_vvp d_cosim simulation="ivlng" delay={tcq-25p} sim_args=["$ROOT/build/rtl/fultap_phase.vvp"]

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

AOUT [trk0_d trk1_d trk2_d trk3_d trk4_d rel0_d rel1_d rel2_d rel3_d rel4_d rel5_d rel6_d
+     rel7_d rel8_d rel9_d rel10_d rel11_d rel12_d rel13_d rel14_d rel15_d rel16_d rel17_d
+     rel18_d rel19_d]
+    [TRK0 TRK1 TRK2 TRK3 TRK4 REL0 REL1 REL2 REL3 REL4 REL5 REL6 REL7 REL8 REL9
+     REL10 REL11 REL12 REL13 REL14 REL15 REL16 REL17 REL18 REL19]  fultap_phase_out

.model fultap_phase_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

.ends fultap_phase_cosim
