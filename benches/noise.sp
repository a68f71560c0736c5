violet-chop noise: input-referred white noise near 38.4 kHz at gain 64, held in phase A
.include ../spice/violet_chop.spice
.include fixture.inc

* ngspice has no periodic noise analysis, so this is .noise of the amplifier
* with its choppers held in phase A, an estimate of the chopped white noise.
* The first copy has a noiseless bridge and gives the amplifier's own noise;
* the second adds the bridge's 2 kOhm.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsig_own sig_own 0 dc 0 ac 1
vsig_all sig_all 0 dc 0 ac 1
xown vdda 0 vddd sig_own outp_own outn_own vddd 0 vddd 0 0 fixture range_bit = 1 bridge_noise = 0
xall vdda 0 vddd sig_all outp_all outn_all vddd 0 vddd 0 0 fixture range_bit = 1 bridge_noise = 1

.control
set num_threads=1
noise v(outp_own, outn_own) vsig_own lin 1 38.4k 38.4k
let en_nv = 1e9 * inoise_spectrum
let gain_ac = onoise_spectrum / inoise_spectrum
print en_nv gain_ac
noise v(outp_all, outn_all) vsig_all lin 1 38.4k 38.4k
let en_total_nv = 1e9 * inoise_spectrum
print en_total_nv
.endc
.end
