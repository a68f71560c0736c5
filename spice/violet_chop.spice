* violet-chop: chopper-stabilized bridge instrumentation amplifier
.include switch_drivers.spice

* AMPLIFIER
* Everything but the divider, which also carries the common-mode sense, so
* both feedback loops close through the outp/outn nets between the two.
.subckt chop_amplifier vdda vssa vddd inp inn outp outn fbp fbn cm
+ chop_a chop_b steer_a steer_b dump range
+ trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b rrl_sample rrl

xbias vdda vssa vbp vbn vcn von_n voff_n von_p voff_p por bias

xdrivers vdda vssa vddd chop_a chop_b steer_a steer_b dump
+ range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ von_n voff_n von_p voff_p ca ca_b cb cb_b sa_n sb_n dx_n sa_p sb_p dx_p
+ rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b
+ rrl_sample rrl steer_a_hv steer_b_hv sample_hv sample_hv_b rrl_off switch_drivers

xinput vdda vssa inp inn fbp fbn o1 o2 ca ca_b cb cb_b sa_n sb_n dx_n sa_p sb_p dx_p
+ vbp vbn vcn vtop f1 f2 input_stage

xsecond vdda vssa o1 o2 outp outn vtop vbn cm second_stage

xrrl vdda vssa outp outn f1 f2 vbp vbn steer_a_hv steer_b_hv sample_hv sample_hv_b rrl_off por rrl
.ends chop_amplifier

* TOP LEVEL
.subckt violet_chop vdda vssa vddd inp inn outp outn
+ chop_a chop_b steer_a steer_b dump range
+ trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ rrl_sample rrl

xamplifier vdda vssa vddd inp inn outp outn fbp fbn cm
+ chop_a chop_b steer_a steer_b dump range
+ trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b rrl_sample rrl chop_amplifier

xdivider outp outn fbp fbn cm rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b vdda vssa feedback_divider
.ends violet_chop
