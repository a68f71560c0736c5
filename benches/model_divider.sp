violet-chop model fit: divider ratio at every code of both ranges, the divider alone
* The model command puts the kit, the cells, the SPICE levels above them and
* the fixture below the title line.
*
* The divider alone between ideal outputs at vdd/2 common mode, its select
* lines driven straight from the code under test at vdda and vssa, as the
* level shifters drive them. One DC sweep of the index visits both ranges and
* every code, each without and with an output step of 2 mV times the range's
* nominal gain: index = 64 * (gain 8) + 2 * code + (step).

vdda vdda 0 {vdd}
vindex index 0 0
rindex index 0 1k
bis64 is64 0 v = v(index) < 63.5 ? 1 : 0
bcode code 0 v = floor((v(index) - 64 * (1 - v(is64))) / 2 + 0.01)
bstepped stepped 0 v = v(index) - 64 * (1 - v(is64)) - 2 * v(code)
bsig sig 0 v = v(stepped) * (v(is64) > 0.5 ? 128m : 16m)

* OUTPUTS
boutp outp 0 v = {vdd / 2} + 0.5 * v(sig)
boutn outn 0 v = {vdd / 2} - 0.5 * v(sig)

* SELECT LINES
* The range under test takes the swept code, the other stays at its
* committed code.
bc64 c64 0 v = v(is64) > 0.5 ? v(code) : {trim64_code}
bc8 c8 0 v = v(is64) > 0.5 ? {trim8_code} : v(code)
brng rng 0 v = {vdd} * v(is64)
brng_b rng_b 0 v = {vdd} * (1 - v(is64))
.subckt select_lines vdda code c_4 c_4b c_3 c_3b c_2 c_2b c_1 c_1b c_0 c_0b
b4 c_4 0 v = v(vdda) * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
b3 c_3 0 v = v(vdda) * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
b2 c_2 0 v = v(vdda) * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
b1 c_1 0 v = v(vdda) * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
b0 c_0 0 v = v(vdda) * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
b4b c_4b 0 v = v(vdda) - v(c_4)
b3b c_3b 0 v = v(vdda) - v(c_3)
b2b c_2b 0 v = v(vdda) - v(c_2)
b1b c_1b 0 v = v(vdda) - v(c_1)
b0b c_0b 0 v = v(vdda) - v(c_0)
.ends select_lines
xsel64 vdda c64 c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b select_lines
xsel8 vdda c8 c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b select_lines

xdivider outp outn fbp fbn cm rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b vdda 0 feedback_divider

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Neighbouring codes differ by about 1 uV at fb, against nodes near 1.65 V.
* The first point after the change of range starts far from its solution and
* stops anywhere inside the convergence tolerance, while the others start next
* to theirs. At the sign-off's reltol of 1e-3 beta8 at code 0 read ten steps
* low, and at 1e-6 with the default vntol of 1 uV still 0.3 to 1.3 steps at
* the fast corners. These tolerances bound the error at 2 nV, and every step of
* both tables then lies within 0.15% of the median step at all five corners.
option reltol=1e-9 vntol=1e-12
dc vindex 0 127 1
let is64 = v(is64)
let code = v(code)
let stepped = v(stepped)
let out = v(outp) - v(outn)
let fb = v(fbp) - v(fbn)
wrdata divider.txt is64 code stepped out fb
.endc
.end
