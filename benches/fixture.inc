* One amplifier in its testbench: the bridge, the strapped static pins and the next stage's load

* TRIM CODES
* Written by make trim from the codes that the trim bench picks at tt.
.param trim64_code = 16
.param trim8_code = 16

* BRIDGE
* Excited from vdda: vdda/2 plus and minus half of v(sig), each side through 1 kOhm.
.subckt bridge vdda vssa sig inp inn noisy = 1
bpos pos vssa v = 0.5 * v(vdda, vssa) + 0.5 * v(sig, vssa)
bneg neg vssa v = 0.5 * v(vdda, vssa) - 0.5 * v(sig, vssa)
rpos pos inp 1k noisy = {noisy}
rneg neg inn 1k noisy = {noisy}
.ends bridge

* STATIC PINS
* Strapped to vddd or vssa, so they follow vddd when it ramps.
.subckt static_pins vddd vssa range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0
+ trim8_4 trim8_3 trim8_2 trim8_1 trim8_0 rrl range_bit = 1 rrl_bit = 1
erange range vssa vddd vssa {range_bit}
errl rrl vssa vddd vssa {rrl_bit}
e64_4 trim64_4 vssa vddd vssa {floor(trim64_code / 16) - 2 * floor(trim64_code / 32)}
e64_3 trim64_3 vssa vddd vssa {floor(trim64_code / 8) - 2 * floor(trim64_code / 16)}
e64_2 trim64_2 vssa vddd vssa {floor(trim64_code / 4) - 2 * floor(trim64_code / 8)}
e64_1 trim64_1 vssa vddd vssa {floor(trim64_code / 2) - 2 * floor(trim64_code / 4)}
e64_0 trim64_0 vssa vddd vssa {trim64_code - 2 * floor(trim64_code / 2)}
e8_4 trim8_4 vssa vddd vssa {floor(trim8_code / 16) - 2 * floor(trim8_code / 32)}
e8_3 trim8_3 vssa vddd vssa {floor(trim8_code / 8) - 2 * floor(trim8_code / 16)}
e8_2 trim8_2 vssa vddd vssa {floor(trim8_code / 4) - 2 * floor(trim8_code / 8)}
e8_1 trim8_1 vssa vddd vssa {floor(trim8_code / 2) - 2 * floor(trim8_code / 4)}
e8_0 trim8_0 vssa vddd vssa {trim8_code - 2 * floor(trim8_code / 2)}
.ends static_pins

* AMPLIFIER IN ITS FIXTURE
* 10 pF on each output stands for the ADC buffer that follows.
.subckt fixture vdda vssa vddd sig outp outn chop_a chop_b steer_a steer_b dump rrl_sample
+ range_bit = 1 bridge_noise = 1 rrl_bit = 1
xbridge vdda vssa sig inp inn bridge noisy = {bridge_noise}
xpins vddd vssa range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0 rrl
+ static_pins range_bit = {range_bit} rrl_bit = {rrl_bit}
xdut vdda vssa vddd inp inn outp outn chop_a chop_b steer_a steer_b dump range
+ trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0 rrl_sample rrl violet_chop
cloadp outp vssa 10p
cloadn outn vssa 10p
.ends fixture
