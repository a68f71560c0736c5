violet-chop model fit: input-referred noise spectrum held in phase A, gain 64
* The model command puts the kit, the cells, the SPICE levels above them and
* the fixture below the title line.
*
* As benches/noise.sp, over the whole band: .noise of the amplifier with its
* choppers held in phase A and a noiseless bridge, so the spectrum is the
* amplifier's own, white plus flicker. No KLU: it does not serve .noise.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 dc 0 ac 1
xamp vdda 0 vddd sig outp outn vddd 0 vddd 0 0 vddd fixture range_bit = 1 bridge_noise = 0
.nodeset v(outp) = {vdd / 2} v(outn) = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vsig dec 10 0.1 1meg
setplot noise1
let en = inoise_spectrum
wrdata noise_spectrum.txt en
.endc
.end
