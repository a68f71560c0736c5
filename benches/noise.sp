violet-chop noise: input-referred white noise near 38.4 kHz at gain 64, held in phase A
.include ../spice/violet_chop.spice
.include fixture.inc

* ngspice has no periodic noise analysis, so this is .noise of the amplifier
* with its choppers held in phase A, an estimate of the chopped white noise.
* The first analysis has a noiseless bridge and gives the amplifier's own
* noise; the second adds the bridge's 2 kOhm. One amplifier serves both:
* with a second copy in the deck the operating point failed at fast_cold and
* with slow MOS at -20 C and 3.6 V.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 dc 0 ac 1
xamp vdda 0 vddd sig outp outn vddd 0 vddd 0 0 vddd fixture range_bit = 1 bridge_noise = 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vsig lin 1 38.4k 38.4k
let en_nv = 1e9 * inoise_spectrum
let gain_ac = onoise_spectrum / inoise_spectrum
print en_nv gain_ac

* SPECTRUM
* The unchopped amplifier's own input noise, flicker included. A sweep leaves
* its integrated noise as the current plot, and its densities in noise2.
noise v(outp, outn) vsig dec 10 1 10meg
setplot noise2
wrdata noise_spectrum.txt inoise_spectrum
alter @r.xamp.xbridge.rpos[noisy] = 1
alter @r.xamp.xbridge.rneg[noisy] = 1
noise v(outp, outn) vsig lin 1 38.4k 38.4k
let en_total_nv = 1e9 * inoise_spectrum
print en_total_nv

* LOOP OFF
* The same noiseless-bridge figure with rrl low: the integrator reset and
* Gm3's input nulled, its tail still on.
alter @r.xamp.xbridge.rpos[noisy] = 0
alter @r.xamp.xbridge.rneg[noisy] = 0
alter @e.xamp.xpins.errl[gain] = 0
noise v(outp, outn) vsig lin 1 38.4k 38.4k
let en_off_nv = 1e9 * inoise_spectrum
print en_off_nv
.endc
.end
