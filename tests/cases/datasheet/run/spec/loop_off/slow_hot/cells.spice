* The cells of bench loop_off
* input_stage, extracted by Magic
.subckt input_stage vdda vssa inp inn fbp fbn o1 o2 ca ca_b cb cb_b sa_n sb_n dx_n sa_p sb_p dx_p vbp vbn vcn vtop
.ends
* feedback_divider
.subckt feedback_divider outp outn fbp fbn cm rng rng_b vdda vssa
.ends
* bias
.subckt bias vdda vssa vbp vbn vcn von_n voff_n von_p voff_p
.ends
* second_stage
.subckt second_stage vdda vssa o1 o2 outp outn vtop vbn cm
.ends
* level_shifter
.subckt level_shifter in out out_b vdda vddd vssa
.ends
* swing_driver
.subckt swing_driver in out hi lo vssa
.ends
