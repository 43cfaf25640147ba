FULTAP one tap at full scale, output spectrum at TX CM 0.20 V
* ---------------------------------------------------------------------------
* sfdr_cm200.sp    One tap at full scale, TX CM 0.20 V
* ---------------------------------------------------------------------------

.include benches/sfdr_tone.sp

.param vtxcm = 0.2

.end
