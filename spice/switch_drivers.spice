.subckt switch_drivers vdda vssa vddd
+ chop_a chop_b steer_a steer_b dump
+ range trim64_4 trim64_3 trim64_2 trim64_1 trim64_0 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ von_n voff_n von_p voff_p
+ ca ca_b cb cb_b
+ sa_n sb_n dx_n sa_p sb_p dx_p
+ rng rng_b c64_4 c64_4b c64_3 c64_3b c64_2 c64_2b c64_1 c64_1b c64_0 c64_0b
+ c8_4 c8_4b c8_3 c8_3b c8_2 c8_2b c8_1 c8_1b c8_0 c8_0b
+ rrl_sample rrl steer_a_hv steer_b_hv sample_hv sample_hv_b rrl_off

* INPUT CHOPPER PHASES
xshift_chop_a chop_a ca ca_b vdda vddd vssa level_shifter
xshift_chop_b chop_b cb cb_b vdda vddd vssa level_shifter

* STEERING PHASES
xshift_steer_a steer_a steer_a_hv steer_a_hv_b vdda vddd vssa level_shifter
xdrive_sa_n steer_a_hv_b sa_n von_n voff_n vssa swing_driver
xdrive_sa_p steer_a_hv sa_p voff_p von_p vssa swing_driver

xshift_steer_b steer_b steer_b_hv steer_b_hv_b vdda vddd vssa level_shifter
xdrive_sb_n steer_b_hv_b sb_n von_n voff_n vssa swing_driver
xdrive_sb_p steer_b_hv sb_p voff_p von_p vssa swing_driver

* DUMP PHASE
xshift_dump dump dump_hv dump_hv_b vdda vddd vssa level_shifter
xdrive_dx_n dump_hv_b dx_n von_n voff_n vssa swing_driver
xdrive_dx_p dump_hv dx_p voff_p von_p vssa swing_driver

* RANGE
xshift_range range rng rng_b vdda vddd vssa level_shifter

* GAIN 64 TRIM
xshift_trim64_4 trim64_4 c64_4 c64_4b vdda vddd vssa level_shifter
xshift_trim64_3 trim64_3 c64_3 c64_3b vdda vddd vssa level_shifter
xshift_trim64_2 trim64_2 c64_2 c64_2b vdda vddd vssa level_shifter
xshift_trim64_1 trim64_1 c64_1 c64_1b vdda vddd vssa level_shifter
xshift_trim64_0 trim64_0 c64_0 c64_0b vdda vddd vssa level_shifter

* GAIN 8 TRIM
xshift_trim8_4 trim8_4 c8_4 c8_4b vdda vddd vssa level_shifter
xshift_trim8_3 trim8_3 c8_3 c8_3b vdda vddd vssa level_shifter
xshift_trim8_2 trim8_2 c8_2 c8_2b vdda vddd vssa level_shifter
xshift_trim8_1 trim8_1 c8_1 c8_1b vdda vddd vssa level_shifter
xshift_trim8_0 trim8_0 c8_0 c8_0b vdda vddd vssa level_shifter

* RIPPLE-REDUCTION LOOP
xshift_rrl_sample rrl_sample sample_hv sample_hv_b vdda vddd vssa level_shifter
xshift_rrl rrl rrl_on rrl_off vdda vddd vssa level_shifter

.ends switch_drivers
