FULTAP one tap at full scale, output spectrum at TX CM 0.15 V
* ---------------------------------------------------------------------------
* sfdr.sp    One tap at full scale, TX CM 0.15 V
* ---------------------------------------------------------------------------

.include benches/sfdr_tone.sp

.end
