* ---------------------------------------------------------------------------
* settings.sp    Static tap settings of the plain decks
* ---------------------------------------------------------------------------
* The command benches write stepping sources from fultap/schedule.py instead.

.func bitof(value, n) {floor(abs(value)/2^n) - 2*floor(abs(value)/2^(n+1))}

.param dsel0=0  dsel1=1  dsel2=2  dsel3=3
.param code0=0  code1=0  code2=0  code3=0
.param trim0=8  trim1=8  trim2=8  trim3=8

* ===========================================================================
* Delay codes
* ===========================================================================

Vdsel0_0  dsel0_0  0  {vddd*bitof(dsel0,0)}
Vdsel0_1  dsel0_1  0  {vddd*bitof(dsel0,1)}
Vdsel0_2  dsel0_2  0  {vddd*bitof(dsel0,2)}
Vdsel1_0  dsel1_0  0  {vddd*bitof(dsel1,0)}
Vdsel1_1  dsel1_1  0  {vddd*bitof(dsel1,1)}
Vdsel1_2  dsel1_2  0  {vddd*bitof(dsel1,2)}
Vdsel2_0  dsel2_0  0  {vddd*bitof(dsel2,0)}
Vdsel2_1  dsel2_1  0  {vddd*bitof(dsel2,1)}
Vdsel2_2  dsel2_2  0  {vddd*bitof(dsel2,2)}
Vdsel3_0  dsel3_0  0  {vddd*bitof(dsel3,0)}
Vdsel3_1  dsel3_1  0  {vddd*bitof(dsel3,1)}
Vdsel3_2  dsel3_2  0  {vddd*bitof(dsel3,2)}

* ===========================================================================
* Weights: magnitude bits 0 to 4, sign in bit 5
* ===========================================================================

Vcode0_0  code0_0  0  {vddd*bitof(code0,0)}
Vcode0_1  code0_1  0  {vddd*bitof(code0,1)}
Vcode0_2  code0_2  0  {vddd*bitof(code0,2)}
Vcode0_3  code0_3  0  {vddd*bitof(code0,3)}
Vcode0_4  code0_4  0  {vddd*bitof(code0,4)}
Vcode0_5  code0_5  0  {vddd*(code0<0)}
Vcode1_0  code1_0  0  {vddd*bitof(code1,0)}
Vcode1_1  code1_1  0  {vddd*bitof(code1,1)}
Vcode1_2  code1_2  0  {vddd*bitof(code1,2)}
Vcode1_3  code1_3  0  {vddd*bitof(code1,3)}
Vcode1_4  code1_4  0  {vddd*bitof(code1,4)}
Vcode1_5  code1_5  0  {vddd*(code1<0)}
Vcode2_0  code2_0  0  {vddd*bitof(code2,0)}
Vcode2_1  code2_1  0  {vddd*bitof(code2,1)}
Vcode2_2  code2_2  0  {vddd*bitof(code2,2)}
Vcode2_3  code2_3  0  {vddd*bitof(code2,3)}
Vcode2_4  code2_4  0  {vddd*bitof(code2,4)}
Vcode2_5  code2_5  0  {vddd*(code2<0)}
Vcode3_0  code3_0  0  {vddd*bitof(code3,0)}
Vcode3_1  code3_1  0  {vddd*bitof(code3,1)}
Vcode3_2  code3_2  0  {vddd*bitof(code3,2)}
Vcode3_3  code3_3  0  {vddd*bitof(code3,3)}
Vcode3_4  code3_4  0  {vddd*bitof(code3,4)}
Vcode3_5  code3_5  0  {vddd*(code3<0)}

* ===========================================================================
* Trims
* ===========================================================================

Vtrim0_0  trim0_0  0  {vddd*bitof(trim0,0)}
Vtrim0_1  trim0_1  0  {vddd*bitof(trim0,1)}
Vtrim0_2  trim0_2  0  {vddd*bitof(trim0,2)}
Vtrim0_3  trim0_3  0  {vddd*bitof(trim0,3)}
Vtrim1_0  trim1_0  0  {vddd*bitof(trim1,0)}
Vtrim1_1  trim1_1  0  {vddd*bitof(trim1,1)}
Vtrim1_2  trim1_2  0  {vddd*bitof(trim1,2)}
Vtrim1_3  trim1_3  0  {vddd*bitof(trim1,3)}
Vtrim2_0  trim2_0  0  {vddd*bitof(trim2,0)}
Vtrim2_1  trim2_1  0  {vddd*bitof(trim2,1)}
Vtrim2_2  trim2_2  0  {vddd*bitof(trim2,2)}
Vtrim2_3  trim2_3  0  {vddd*bitof(trim2,3)}
Vtrim3_0  trim3_0  0  {vddd*bitof(trim3,0)}
Vtrim3_1  trim3_1  0  {vddd*bitof(trim3,1)}
Vtrim3_2  trim3_2  0  {vddd*bitof(trim3,2)}
Vtrim3_3  trim3_3  0  {vddd*bitof(trim3,3)}
