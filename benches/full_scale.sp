violet-chop full scale: held-phase DC sweep of the output to full scale, one range and one phase
* The full_scale command puts the kit, the cells, the SPICE levels above them,
* the fixture, full_scale_range, full_scale_phase and nodesets below the title line.
*
* The chop-period average of the chopped output is taken here as the mean of
* the two held phases. The input and output choppers reverse together, so the
* gain keeps its sign from phase to phase, while the first-stage offset, and
* with it the even-order bend of the pairs around their own offset, changes
* sign. Each phase alone therefore bends one way, and only the mean of the two
* stands for the amplifier as it runs.

* FULL SCALE
* Differential output each way, in volts, of each range. At gain 8 the pairs'
* tail mismatch bends the gain as the signal grows, and over the mismatch
* samples the deviation reached 0.1% at 0.44 V out at tt and at 0.345 V at
* slow_cold, so gain 8 is held to 0.3 V. The sweep runs 10% beyond full scale
* at the nominal gain, so that a held phase with a low gain still reaches it.
* With 3% the negative half of phase A fell short at slow_cold in sample 7.
.param full_scale64 = 1.0
.param full_scale8 = 0.3
.param full_scale = {full_scale_range > 0.5 ? full_scale64 : full_scale8}
.param full_scale_points = 20
.param full_scale_gain = {8 + 56 * full_scale_range}
.param full_scale_input = {1.1 * full_scale / full_scale_gain}
.param full_scale_step = {full_scale_input / full_scale_points}
.csparam full_scale = {full_scale}
.csparam full_scale_input = {full_scale_input}
.csparam full_scale_step = {full_scale_step}
.csparam full_scale_gain = {full_scale_gain}

* HELD PHASE
* Phase A has chop_a and steer_a high, phase B chop_b and steer_b. dump stays low.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vchop_a chop_a 0 {vddd * (1 - full_scale_phase)}
vsteer_a steer_a 0 {vddd * (1 - full_scale_phase)}
vchop_b chop_b 0 {vddd * full_scale_phase}
vsteer_b steer_b 0 {vddd * full_scale_phase}
vdump dump 0 0
vrrl_sample rrl_sample 0 {vddd}

* BRIDGE SIGNAL
* v(sig) is vrise - vfall. Each half of the sweep runs one source up from
* zero, so both halves start at the settled point and have a rising scale.
vrise sig fall 0
vfall 0 fall 0
xamp vdda 0 vddd sig outp outn chop_a chop_b steer_a steer_b dump rrl_sample fixture range_bit = {full_scale_range}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each point starts from its neighbour, so at reltol 1e-3 Newton stopped early
* by the same sign every time: at tt the outputs drifted 5.5 uV from those at
* 1e-6 by 1 V out. The tighter tolerance costs a few seconds.
option reltol=1e-6 vntol=1e-9
save outp outn sig
dc vrise 0 $&full_scale_input $&full_scale_step
let vin = v(sig)
let out = v(outp) - v(outn)
wrdata rise.txt vin out
dc vfall 0 $&full_scale_input $&full_scale_step
let vin = v(sig)
let out = v(outp) - v(outn)
wrdata fall.txt vin out
print full_scale full_scale_input full_scale_step full_scale_gain > settings.txt
.endc
.end
