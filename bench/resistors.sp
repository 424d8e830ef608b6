* resistors.sp  R1 and R2 at the corner, with their substrate capacitance
*-------------------------------------------------------------------------------
* The same units as the filter: R1 is one unit, R2 four in series.
XR1     r1_a  r1_b  0    rppd w=2u l=31.45u b=0
XR2a    r2_a  r2_1  0    rppd w=2u l=31.45u b=0
XR2b    r2_1  r2_2  0    rppd w=2u l=31.45u b=0
XR2c    r2_2  r2_3  0    rppd w=2u l=31.45u b=0
XR2d    r2_3  r2_b  0    rppd w=2u l=31.45u b=0

*-------------------------------------------------------------------------------
* Ends at the analog ground
*-------------------------------------------------------------------------------
* The a ends carry 10 mV of DC and the AC drive; the b ends are either held by
* a source (resistance) or driven with the a ends (capacitance).
.param ac_b=0
Vr1_a   r1_a  0     dc {agnd + 0.01} ac 1
Vr1_b   r1_b  0     dc {agnd} ac {ac_b}
Vr2_a   r2_a  0     dc {agnd + 0.01} ac 1
Vr2_b   r2_b  0     dc {agnd} ac {ac_b}

.control
set num_threads=1
op
let r1_ohm = 0.01 / i(vr1_b)
let r2_ohm = 0.01 / i(vr2_b)
echo "r1_ohm = $&r1_ohm"
echo "r2_ohm = $&r2_ohm"

* Both ends together at 10 MHz: all the current goes into the substrate
alterparam ac_b=1
reset
ac lin 1 10Meg 10Meg
let cr1_ff = -imag(i(vr1_a) + i(vr1_b)) / (2 * pi * 10Meg) * 1e15
let cr2_ff = -imag(i(vr2_a) + i(vr2_b)) / (2 * pi * 10Meg) * 1e15
echo "cr1_ff = $&cr1_ff"
echo "cr2_ff = $&cr2_ff"
.endc
.end
