* The chop sequencer in d_cosim, and the kit buffers that bring its phases to the amplifier

* SEQUENCER
* One d_cosim instance per ngspice run, and no second transient in the same run:
* Icarus can't restart its simulation. Decks that need several runs put the
* amplifiers side by side and let one sequencer drive them all.
.subckt sequencer_drive vssa rst_n chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw rrl_sample_raw

* CLOCK
* 1.2288 MHz, rising edges at a quarter period and every period after. The
* clock reaches only the sequencer model, so it stays digital: analog clock
* edges made four times as many timepoints in the whole-circuit decks.
vcontrol control vssa 1
.model clock_osc d_osc(cntl_array = [0 1] freq_array = [1.2288e6 1.2288e6]
+ duty_cycle = 0.5 init_phase = 270 rise_delay = 1p fall_delay = 1p)
aclock control clock_d clock_osc

.model logic_in adc_bridge(in_low = {vddd / 2} in_high = {vddd / 2})
alogic_in [rst_n] [rst_n_d] logic_in

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/chop_sequencer.vvp"]
asequencer [clock_d rst_n_d] [chop_a_d chop_b_d steer_a_d steer_b_d dump_d rrl_sample_d] sequencer

* POWER-ON HOLD
* Icarus sees no reset edge when rst_n is low from time zero, so the flops only
* take their reset values at the first clock edges, and d_cosim reports every
* output low until then. The hold forces phase A over the operating point and
* the first clock cycle, so rst_n must stay low for at least 1 us.
vhold hold vssa pwl(0 {vddd} 800n {vddd} 802n 0)
.model hold_in adc_bridge(in_low = {vddd / 2} in_high = {vddd / 2})
ahold_in [hold] [hold_d] hold_in
.model hold_inverter d_inverter(rise_delay = 10p fall_delay = 10p)
.model hold_or d_or(rise_delay = 10p fall_delay = 10p)
.model hold_and d_and(rise_delay = 10p fall_delay = 10p)
ahold_n hold_d hold_n_d hold_inverter
ahold_chop_a [chop_a_d hold_d] chop_a_held hold_or
ahold_steer_a [steer_a_d hold_d] steer_a_held hold_or
ahold_chop_b [chop_b_d hold_n_d] chop_b_held hold_and
ahold_steer_b [steer_b_d hold_n_d] steer_b_held hold_and
ahold_dump [dump_d hold_n_d] dump_held hold_and
ahold_rrl_sample [rrl_sample_d hold_d] rrl_sample_held hold_or

* OUT OF THE LOGIC
* The series resistors stand for the output resistance of the sequencer's gates.
.model logic_out dac_bridge(out_low = 0 out_high = {vddd} t_rise = 1n t_fall = 1n)
alogic_out [chop_a_held chop_b_held steer_a_held steer_b_held dump_held rrl_sample_held]
+ [chop_a_dac chop_b_dac steer_a_dac steer_b_dac dump_dac rrl_sample_dac] logic_out
rout_chop_a chop_a_dac chop_a_raw 1k
rout_chop_b chop_b_dac chop_b_raw 1k
rout_steer_a steer_a_dac steer_a_raw 1k
rout_steer_b steer_b_dac steer_b_raw 1k
rout_dump dump_dac dump_raw 1k
rout_rrl_sample rrl_sample_dac rrl_sample_raw 1k
.ends sequencer_drive

* PHASE BUFFERS
.subckt phase_buffers vddd vssa chop_a_raw chop_b_raw steer_a_raw steer_b_raw dump_raw
+ chop_a chop_b steer_a steer_b dump rrl_sample_raw rrl_sample
xbuffer_chop_a chop_a chop_a_raw vddd vssa sg13g2_buf_1
xbuffer_chop_b chop_b chop_b_raw vddd vssa sg13g2_buf_1
xbuffer_steer_a steer_a steer_a_raw vddd vssa sg13g2_buf_1
xbuffer_steer_b steer_b steer_b_raw vddd vssa sg13g2_buf_1
xbuffer_dump dump dump_raw vddd vssa sg13g2_buf_1
xbuffer_rrl_sample rrl_sample rrl_sample_raw vddd vssa sg13g2_buf_1
* Wire loads of the phase lines, about 100 um of route each from the logic to
* the level shifters at 0.1 fF/um. Without them the start-up amplifier's
* buffers, on a logic supply of 0.65 V during the ramp, stopped closed_loop at
* two slow cold crossings ('timestep too small' on a buffer's output).
cw_chop_a chop_a vssa 10f
cw_chop_b chop_b vssa 10f
cw_steer_a steer_a vssa 10f
cw_steer_b steer_b vssa 10f
cw_dump dump vssa 10f
cw_rrl_sample rrl_sample vssa 10f
.ends phase_buffers
