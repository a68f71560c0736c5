violet-chop model: output held in one phase, one range at the committed codes
* The model command puts the kit, the cells, the SPICE levels above them, the
* fixture, range_bit (1: gain 64, 0: gain 8) and phase_b (0: phase A, 1:
* phase B) below the title line.
*
* The circuit of benches/model_chopped.sp with its phases held by sources, in
* the same device order, so that a mismatch sample is the same circuit in
* both. Half the difference of the two phases' outputs without signal is the
* square wave that chopping makes of the first-stage offset. A 2 mV bridge
* step gives the gain that refers it to the input, and a 10 nA probe into the
* folding nodes, where Gm3 corrects, the transconductance that refers the
* loop's correction to the input.
.option klu

* SUPPLIES AND PHASES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 0
vchop_a chop_a_raw 0 {vddd * (1 - phase_b)}
vchop_b chop_b_raw 0 {vddd * phase_b}
vsteer_a steer_a_raw 0 {vddd * (1 - phase_b)}
vsteer_b steer_b_raw 0 {vddd * phase_b}
vdump dump_raw 0 0
vrrl_sample rrl_sample_raw 0 {vddd}

* AMPLIFIER
xbuffers vddd 0 chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump rrl_sample_raw rrl_sample phase_buffers
xamp vdda 0 vddd sig outp outn chop_a chop_b steer_a steer_b dump rrl_sample fixture range_bit = {range_bit}
.nodeset v(outp) = {vdd / 2} v(outn) = {vdd / 2}

* CORRECTION PROBE
* Into f1 and out of f2 of the amplifier inside the fixture
icorr xamp.xdut.xamplifier.f2 xamp.xdut.xamplifier.f1 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out = v(outp) - v(outn)
print out > held_op.txt
dc vsig 0 2m 2m
let out = v(outp) - v(outn)
wrdata held_step.txt out
dc icorr 0 10n 10n
let out = v(outp) - v(outn)
wrdata held_correction.txt out
.endc
.end
