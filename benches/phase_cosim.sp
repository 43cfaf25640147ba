Phase generator co-simulation at 320 MHz
* ---------------------------------------------------------------------------
* phase_cosim.sp    Ring order and release codes through d_cosim
* ---------------------------------------------------------------------------

.include cells/fultap_phase_cosim.sp

* ---------------------------------------------------------------------------
* Clock, reset and codes
* ---------------------------------------------------------------------------

.param period = 3.125n
.param tcq    = 0.13n

VCK    CK     0  pulse(0 {vddd} 0.5n 50p 50p {period/2 - 50p} {period})
RCK    CK     CKL  50
CCK    CKL    0  2f
VRSTN  RSTN   0  pwl(0 0 4.9n 0 4.95n {vddd})

* tap 0 steps from code 0 to 3 at 40 ns; taps 1 to 3 hold 1, 2 and 7
VD0    DSEL0  0  pwl(0 0 40n 0 40.05n {vddd})
VD1    DSEL1  0  pwl(0 0 40n 0 40.05n {vddd})
VD2    DSEL2  0  0
VD3    DSEL3  0  {vddd}
VD4    DSEL4  0  0
VD5    DSEL5  0  0
VD6    DSEL6  0  0
VD7    DSEL7  0  {vddd}
VD8    DSEL8  0  0
VD9    DSEL9  0  {vddd}
VD10   DSEL10 0  {vddd}
VD11   DSEL11 0  {vddd}

XPHASE CKL RSTN DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6 DSEL7 DSEL8 DSEL9 DSEL10 DSEL11
+      TRK0 TRK1 TRK2 TRK3 TRK4 REL0 REL1 REL2 REL3 REL4 REL5 REL6 REL7 REL8 REL9
+      REL10 REL11 REL12 REL13 REL14 REL15 REL16 REL17 REL18 REL19  fultap_phase_cosim

.csparam supply = {vddd}
.csparam cycle  = {period}

.control
set num_threads=1
tran 10p 100n 0 20p

* reset holds every output low
meas tran reset_high max v(trk0) from=0 to=4.9n
let reset_outputs = reset_high gt supply / 2

* ---------------------------------------------------------------------------
* Windows sampled in each half period
* ---------------------------------------------------------------------------
* Track bits are read in the CK-low half of a phase, release bits in the
* CK-high half of the next one.

let errors_track   = 0
let errors_release = 0
let errors_code    = 0
let codes          = vector(4)
let n = 6
while n < 30
  let low  = 0.5n + n * cycle + 0.75 * cycle
  let high = low + 0.5 * cycle
  let phase = 0
  let count = 0
  let p = 0
  while p < 5
    meas tran bit find v(trk$&p) at=$&low
    if bit gt supply / 2
      let phase = p
      let count = count + 1
    end
    let p = p + 1
  end
  if count ne 1
    let errors_track = errors_track + 1
  end

  let codes[0] = high lt 40n ? 0 : 3
  let codes[1] = 1
  let codes[2] = 2
  let codes[3] = 4
  let t = 0
  while t < 4
    let count = 0
    let path  = -1
    let p = 0
    while p < 5
      let node = 5 * t + p
      meas tran bit find v(rel$&node) at=$&high
      if bit gt supply / 2
        let path  = p
        let count = count + 1
      end
      let p = p + 1
    end
    if count ne 1
      let errors_release = errors_release + 1
    end
    * released path in phase q is q - 1 - k; tap 0 is not judged until its new code has been loaded, up to a turn and two cycles late
    let expected = phase - codes[t]
    let expected = expected - 5 * floor(expected / 5)
    let settled  = t gt 0 or high lt 40n or high gt 65n
    if settled and path ne expected
      let errors_code = errors_code + 1
    end
    let t = t + 1
  end
  let n = n + 1
end

echo "reset_outputs_high = $&reset_outputs"
echo "track_errors = $&errors_track"
echo "release_errors = $&errors_release"
echo "code_errors = $&errors_code"
.endc

.end
