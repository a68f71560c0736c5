violet-chop lock-up: recovery from both outputs at vdda, gain 64, held in phase A
.include ../spice/violet_chop.spice
.include fixture.inc

* Both outputs start at vdda with the first-stage outputs low, as when the
* supplies ramp ahead of the first stage. The fb pair is then off, and only the
* common-mode loop can pull the outputs back.
.csparam tstop = 160u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 2m
xamp vdda 0 vddd sig outp outn vddd 0 vddd 0 0 vddd fixture range_bit = 1
.ic v(outp) = {vdd} v(outn) = {vdd} v(xamp.xdut.xamplifier.o1) = 0 v(xamp.xdut.xamplifier.o2) = 0
* The ripple loop's integrator sits between leaks of a few gigaohms, and the
* tight operating point below fails every stepping without a start there.
.nodeset v(xamp.xdut.xamplifier.xrrl.in_p) = 0.9 v(xamp.xdut.xamplifier.xrrl.in_m) = 0.9
+ v(xamp.xdut.xamplifier.xrrl.int_out) = 0.9 v(xamp.xdut.xamplifier.xrrl.hold) = 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* REFERENCE
* The operating point is the reference, so it is solved to a tighter
* tolerance than the transient: at reltol=1e-3 the differential output
* could land 4 mV (3%) from the settled one, outside the 1% band.
* At 1e-6 the operating point no longer converges with the ripple loop, and
* 1e-5 agrees with 1e-4 within 12 uV.
option reltol=1e-5
op
* The transient's own starting point must agree as closely: the ripple
* loop's integrator keeps any error of it on its capacitor, and at 1e-3 a
* 0.7 mV error there left the output 1.4 mV (1%) off at slow_cold.
option reltol=1e-4
let final = v(outp) - v(outn)
let final_cm = (v(outp) + v(outn)) / 2
tran 100n $&tstop
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
wrdata lockup.txt out cm
let final = op1.final
let final_cm = op1.final_cm
print final final_cm > settings.txt
.endc
.end
