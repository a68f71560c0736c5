// Real-number model of violet-chop, the chopper-stabilized bridge amplifier.
//
// The amplifier is one integrator seen from the bridge input. The first stage
// turns its input into a current, the output chopper steers that current into
// the Miller capacitors of the second stage, and the divider feeds a share of
// the output back to the second input pair:
//
//     x      = s * ( m * (vin + vres - r * beta * vout) + vos - I / GM1 + n )
//     dvout  = (wu * x - wp * vout) dt,        wu = A0 * wp,  wp = 2 pi FP * k
//
//     m      input and feedback chopper: +1 in chop_a, -1 in chop_b; while
//            neither conducts the pair gates hold their last state
//     s      output chopper: +1 while steer_a, -1 while steer_b, 0 otherwise
//            (dump, or between phases: no current reaches the outputs)
//     beta   divider ratio of the selected range at its trim code
//     r      gm of the feedback pair over gm of the bridge pair
//     vres   offset that chopping leaves, referred to the bridge input
//     vos    first-stage offset, referred to the bridge input
//     n      first-stage input noise: white plus flicker
//     k      SPEED64 at gain 64, 1 at gain 8
//     I      correction of the ripple-reduction loop, below
//
// One pole whose loop crosses where the held loop gain does settles slower
// than the amplifier at gain 64, whose higher poles raise its closed-loop
// bandwidth by about 5%. k scales the pole and the gain-bandwidth together, so
// the model's closed-loop bandwidth at gain 64 is the held amplifier's and its
// DC gain is unchanged. At gain 8 the closed loop is second order, and the
// model keeps the crossing there.
//
// Held in phase A (s = m = 1) the closed-loop gain is
// 1 / (r * beta) / (1 + 1 / (A0 * r * beta)). Chopped, vos and the flicker
// noise enter through s alone, so the output chopper moves them to the chop
// frequency. The loop crosses over well above the chop frequency, so the
// output settles within each phase and vos becomes a square wave of
// 2 * vos * gain peak to peak, while the chop-period average keeps the signal
// and vres.
//
// The ripple-reduction loop senses the differential output on two
// capacitors that are parked in phase A and reach its integrator in phase B,
// so each chop period adds the A-to-B edge, the output at the fall of
// steer_b less the output at the fall of steer_a. The hold follows the
// integrator while rrl_sample is high and keeps its value when it falls, and
// Gm3 turns the held value into a differential current at the folding nodes,
// where the first-stage offset current is:
//
//     u     += RRL_K * (vout(steer_b falls) - vout(steer_a falls) + RRL_EDGE0), as steer_b falls
//     du     = -RRL_SLEW * tanh(u / (RRL_SLEW * RRL_TAU)) dt
//     uh     = u while rrl_sample is high; from its fall on
//              u + RRL_PEDESTAL + RRL_OVERSHOOT * (u - uh before the rise),
//              drooping by RRL_DROOP * dt
//     I      = c(RRL_OP + uh) - c(RRL_OP),   c(y) = y / (1 + |y / RRL_REACH|^RRL_KNEE)^(1 / RRL_KNEE)
//
//     u      integrator, as the correction it asks for without the clamp, A;
//            zero at the operating point, where Gm3 already gives c(RRL_OP)
//     RRL_EDGE0     edge that the switches' charge stands for each period
//     RRL_PEDESTAL  step of the hold when its switch opens
//     RRL_OVERSHOOT share of its step that the hold overshoots by in its
//            half-cycle, and keeps
//     RRL_DROOP     the held correction's drift while the hold is open
//     RRL_SLEW, RRL_TAU  leak across the integrator: a time constant near
//            zero, a largest rate further out (RRL_SLEW = 0: linear)
//     GM1    the bridge pair's transconductance as seen at the folding nodes
//
// vos, fitted at the operating point, already holds Gm3's c(RRL_OP), so I
// is zero until the loop moves. The correction changes only while
// rrl_sample is high, inside a dump, so each whole chop period carries one
// constant correction. With the output settled in both phases the edge is
// -2 * gain * (vos - I / GM1), so one sample removes q = -2 * gain * RRL_K / GM1
// of the ripple. +rrl=0 takes the loop out (I = 0).
//
// The steering switches kick the output when they open and when they close:
// by KICK_OFF times the sign of the phase that ends and by KICK_ON times the
// sign of the phase that starts. A kick at the start of a dump is held until
// steering resumes, and the loop then takes both out. At tt without mismatch
// these kicks make most of the ripple.
//
// Between two events every coefficient is constant, so the model steps the
// equation exactly: vout(t + h) = vx + (vout(t) - vx) * exp(-b * h), with
// b = wp + wu * s * m * r * beta and
// vx = wu * s * (m * (vin + vres) + vos - I / GM1 + n) / b.
// Events are any change of an input and, every STEP_NS, a tick that only
// refreshes vout.
//
// Noise, seeded by SEED: the one-sided input spectrum is
// EN_WHITE^2 * (1 + (F_CORNER / f)^FLICKER_SLOPE), the fit to .noise held in
// phase A. The white part is drawn afresh for each step, with the variance
// that gives its integral over the step the right spread. The flicker part is
// a sum of Ornstein-Uhlenbeck processes, two a decade from FLICKER_LOW_HZ up
// to ten times the corner (at most FLICKER_HIGH_HZ), each stepped exactly.
//
// The loop's leak is stepped exactly too: sinh(u / a) falls as
// exp(-t / RRL_TAU), with a = RRL_SLEW * RRL_TAU.
//
// The differential output clips at +-VSAT, and an unknown trim code reads as
// 16. Every parameter defaults to the fit at tt of the model bench
// (benches/run_model.py; tools/commit_model_fit.py writes it in), and a
// plusarg of the same name in lower case overrides it at run time, for
// example +a0=2.6e6 +beta64_16=0.015625 +seed=3 +noise=0 +rrl=0.
`timescale 1ns/1ps

module violet_chop_model #(
    // OPEN LOOP: from the bridge input to the output, held in phase A
    parameter real    A0        = 2589603.81,     // DC gain, V/V
    parameter real    FP        = 2.24734815,     // dominant pole, Hz
    parameter real    SPEED64   = 1.05332404,     // gain 64: held closed-loop bandwidth over one pole's
    // GM RATIO: feedback pair over bridge pair, in each range
    parameter real    R64       = 0.99990139,
    parameter real    R8        = 0.99990139,
    // OFFSET AND NOISE, referred to the bridge input
    parameter real    VOS       = 0.000113514148, // first-stage offset, V
    parameter real    VRES64    = 2.54147221e-07,  // offset left by chopping, gain 64, V
    parameter real    VRES8     = 5.64570764e-07, // the same at gain 8, V
    // STEERING KICKS: at the output, times the sign of the phase that ends or starts
    parameter real    KICK_OFF64 = 0.000358129234, // steering opens, gain 64, V
    parameter real    KICK_ON64  = -0.000229610312, // steering closes, gain 64, V
    parameter real    KICK_OFF8  = 0.000358709142, // the same at gain 8, V
    parameter real    KICK_ON8   = 0.000907536952,
    parameter real    EN_WHITE  = 1.88835202e-08, // V/rtHz
    parameter real    F_CORNER  = 9709.56749,     // flicker corner, Hz
    parameter real    FLICKER_SLOPE = 1.13,       // flicker density falls as 1 / f^FLICKER_SLOPE
    parameter real    FLICKER_LOW_HZ  = 1e-3,
    parameter real    FLICKER_HIGH_HZ = 1e7,
    parameter integer SEED      = 1,
    parameter integer NOISE     = 1,              // 0: noiseless
    // RIPPLE-REDUCTION LOOP: block run of rrl; the hold from the chopped run, GM1 from the held one
    parameter integer RRL       = 1,              // 0: loop off
    parameter real    RRL_K     = -2.26981427e-06, // correction per volt of A-to-B edge, A/V
    parameter real    RRL_EDGE0 = -9.86583011e-05, // V
    parameter real    RRL_PEDESTAL = -2.02352937e-09, // A
    parameter real    RRL_OVERSHOOT = 0.0328077801,
    parameter real    RRL_DROOP = 2.0828741e-05,   // A/s
    parameter real    RRL_OP    = -3.68921046e-08, // Gm3's output at the operating point, A
    parameter real    RRL_REACH = 1.95294933e-06,  // A
    parameter real    RRL_KNEE  = 3.4,
    parameter real    RRL_TAU   = 0.00447519806,   // s
    parameter real    RRL_SLEW  = 0.000168252717,  // A/s
    parameter real    GM1       = 0.000328780291,  // S
    // TIME STEP
    parameter real    STEP_NS   = 20.0,           // tick between input events; 0: none
    // OUTPUT
    parameter real    VSAT      = 3.0             // the differential output clips at +-VSAT, V
) (
    input  logic       chop_a, chop_b, steer_a, steer_b, dump,   // the sequencer's phases
    input  logic       rrl_sample,                                // the loop's hold: high samples
    input  logic       range_64,                                  // pin range: 1 selects gain 64, 0 gain 8
    input  logic [4:0] trim64, trim8,                             // trim codes
    input  real        vin,                                       // bridge differential input, V
    output real        vout                                       // differential output, V
);

    localparam real PI = 3.14159265358979;
    localparam integer CODES = 32;
    localparam integer POLES = 20;                // flicker processes, at most

    // DIVIDER
    // Ratio (fbp - fbn) / (outp - outn) at each code, from the fit at tt.
    real beta64 [0:CODES-1];
    real beta8  [0:CODES-1];

    // PARAMETERS IN FORCE
    real a0, fp, speed64, r64, r8, vos, vres64, vres8, kick_off64, kick_on64, kick_off8, kick_on8;
    real en_white, f_corner, slope, step_ns, vsat;
    real rrl_k, rrl_edge0, rrl_pedestal, rrl_overshoot, rrl_droop, rrl_op, rrl_reach, rrl_knee, rrl_tau, rrl_slew;
    real gm1;
    integer seed, noise_on, rrl_on;
    bit ready = 0;

    // FLICKER PROCESSES
    integer poles;
    real tau [0:POLES-1];
    real sigma [0:POLES-1];
    real flicker [0:POLES-1];
    real flicker_at [0:POLES-1];    // when each was last stepped, s
    real flicker_total;

    // STATE
    real    v;                  // the output
    realtime t_last;            // time of the last event, ns
    real    s_held, m_held;     // choppers over the interval now running
    real    beta_held, r_held, vin_held, vres_held;
    real    speed_held = 1.0;
    real    m_gates;            // input chopper state the pair gates hold

    // LOOP STATE
    real    u = 0.0;            // integrator, A
    real    u_held = 0.0;       // hold, A
    real    u_before = 0.0;     // hold before rrl_sample rose
    realtime t_opened = 0;      // when the hold last opened, ns
    real    v_sensed;           // output at the fall of steer_a
    bit     sensing = 0;        // between the falls of steer_a and steer_b
    real    offset_held = 0.0;  // -I / GM1 over the interval now running
    logic   steer_a_was, steer_b_was, sample_was;

    // FIT AT TT
    // The divider table of the fit at tt, written with the parameter defaults
    // above by tools/commit_model_fit.py from the model bench's log (make model-defaults).
    task automatic set_betas_tt;
        // BETAS TT BEGIN
        beta64[0] = 0.0157499339;
        beta64[1] = 0.0157421229;
        beta64[2] = 0.0157343119;
        beta64[3] = 0.0157265009;
        beta64[4] = 0.01571869;
        beta64[5] = 0.015710879;
        beta64[6] = 0.015703068;
        beta64[7] = 0.015695257;
        beta64[8] = 0.015687446;
        beta64[9] = 0.015679635;
        beta64[10] = 0.0156718241;
        beta64[11] = 0.0156640131;
        beta64[12] = 0.0156562021;
        beta64[13] = 0.0156483911;
        beta64[14] = 0.0156405801;
        beta64[15] = 0.0156327691;
        beta64[16] = 0.0156249582;
        beta64[17] = 0.0156171472;
        beta64[18] = 0.0156093362;
        beta64[19] = 0.0156015252;
        beta64[20] = 0.0155937142;
        beta64[21] = 0.0155859032;
        beta64[22] = 0.0155780923;
        beta64[23] = 0.0155702813;
        beta64[24] = 0.0155624703;
        beta64[25] = 0.0155546593;
        beta64[26] = 0.0155468483;
        beta64[27] = 0.0155390374;
        beta64[28] = 0.0155312264;
        beta64[29] = 0.0155234154;
        beta64[30] = 0.0155156044;
        beta64[31] = 0.0155077934;
        beta8[0] = 0.125999367;
        beta8[1] = 0.125936864;
        beta8[2] = 0.125874357;
        beta8[3] = 0.125811849;
        beta8[4] = 0.125749341;
        beta8[5] = 0.125686834;
        beta8[6] = 0.125624326;
        beta8[7] = 0.125561819;
        beta8[8] = 0.125499311;
        beta8[9] = 0.125436804;
        beta8[10] = 0.125374296;
        beta8[11] = 0.125311789;
        beta8[12] = 0.125249281;
        beta8[13] = 0.125186774;
        beta8[14] = 0.125124267;
        beta8[15] = 0.125061759;
        beta8[16] = 0.124999252;
        beta8[17] = 0.124936744;
        beta8[18] = 0.124874237;
        beta8[19] = 0.12481173;
        beta8[20] = 0.124749222;
        beta8[21] = 0.124686715;
        beta8[22] = 0.124624208;
        beta8[23] = 0.1245617;
        beta8[24] = 0.124499193;
        beta8[25] = 0.124436686;
        beta8[26] = 0.124374179;
        beta8[27] = 0.124311671;
        beta8[28] = 0.124249164;
        beta8[29] = 0.124186657;
        beta8[30] = 0.12412415;
        beta8[31] = 0.124061643;
        // BETAS TT END
    endtask

    function automatic real plusarg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    function real gauss();
        // unit normal from the seeded generator
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic read_parameters;
        integer k;
        a0       = plusarg("a0", A0);
        fp       = plusarg("fp", FP);
        speed64  = plusarg("speed64", SPEED64);
        r64      = plusarg("r64", R64);
        r8       = plusarg("r8", R8);
        vos      = plusarg("vos", VOS);
        vres64   = plusarg("vres64", VRES64);
        vres8    = plusarg("vres8", VRES8);
        kick_off64 = plusarg("kick_off64", KICK_OFF64);
        kick_on64  = plusarg("kick_on64", KICK_ON64);
        kick_off8  = plusarg("kick_off8", KICK_OFF8);
        kick_on8   = plusarg("kick_on8", KICK_ON8);
        en_white = plusarg("en_white", EN_WHITE);
        f_corner = plusarg("f_corner", F_CORNER);
        slope    = plusarg("flicker_slope", FLICKER_SLOPE);
        step_ns  = plusarg("step_ns", STEP_NS);
        vsat     = plusarg("vsat", VSAT);
        rrl_k    = plusarg("rrl_k", RRL_K);
        rrl_edge0 = plusarg("rrl_edge0", RRL_EDGE0);
        rrl_pedestal = plusarg("rrl_pedestal", RRL_PEDESTAL);
        rrl_overshoot = plusarg("rrl_overshoot", RRL_OVERSHOOT);
        rrl_droop = plusarg("rrl_droop", RRL_DROOP);
        rrl_op   = plusarg("rrl_op", RRL_OP);
        rrl_reach = plusarg("rrl_reach", RRL_REACH);
        rrl_knee = plusarg("rrl_knee", RRL_KNEE);
        rrl_tau  = plusarg("rrl_tau", RRL_TAU);
        rrl_slew = plusarg("rrl_slew", RRL_SLEW);
        gm1      = plusarg("gm1", GM1);
        if (!$value$plusargs("seed=%d", seed)) seed = SEED;
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = NOISE;
        if (!$value$plusargs("rrl=%d", rrl_on)) rrl_on = RRL;
        set_betas_tt();
        for (k = 0; k < CODES; k++) begin
            beta64[k] = plusarg($sformatf("beta64_%0d", k), beta64[k]);
            beta8[k]  = plusarg($sformatf("beta8_%0d", k), beta8[k]);
        end
    endtask

    // Flicker spectrum K / f^alpha with K = EN_WHITE^2 * F_CORNER^alpha, from
    // processes at corners fk spaced M to a decade with variances
    // c * fk^(1 - alpha): their sum is c * M / ln(10) / sin(alpha pi / 2) / f^alpha,
    // so c = K * ln(10) * sin(alpha pi / 2) / M. Processes run up to ten
    // times the corner, where flicker is a tenth of white or less.
    task set_flicker;
        real per_decade, fk, scale;
        per_decade = 2.0;
        poles = 0;
        flicker_total = 0.0;
        if (!noise_on || !(f_corner > 0.0)) return;
        scale = en_white * en_white * f_corner ** slope * $ln(10.0) * $sin(slope * PI / 2.0) / per_decade;
        fk = FLICKER_LOW_HZ;
        while (fk <= FLICKER_HIGH_HZ * 1.0001 && fk <= 10.0 * f_corner && poles < POLES) begin
            tau[poles] = 1.0 / (2.0 * PI * fk);
            sigma[poles] = $sqrt(scale * fk ** (1.0 - slope));
            flicker[poles] = sigma[poles] * gauss();   // start stationary
            flicker_at[poles] = $realtime * 1e-9;
            flicker_total = flicker_total + flicker[poles];
            poles = poles + 1;
            fk = fk * 10.0 ** (1.0 / per_decade);
        end
    endtask

    // PHASES
    function real steering();
        if (steer_a === 1'b1 && steer_b !== 1'b1) return 1.0;
        if (steer_b === 1'b1 && steer_a !== 1'b1) return -1.0;
        return 0.0;                           // dump, both off, or both on
    endfunction

    function real chopping();
        if (chop_a === 1'b1 && chop_b !== 1'b1) return 1.0;
        if (chop_b === 1'b1 && chop_a !== 1'b1) return -1.0;
        if (chop_a === 1'b1 && chop_b === 1'b1) return 0.0;   // both pairs' inputs shorted
        return m_gates;                                       // both open: the gates hold
    endfunction

    // LOOP
    function real clamp(input real y);
        return y / (1.0 + $pow($abs(y / rrl_reach), rrl_knee)) ** (1.0 / rrl_knee);
    endfunction

    function real leak(input real value, input real h);
        real scale;
        if (!(rrl_tau > 0.0)) return value;
        if (!(rrl_slew > 0.0)) return value * $exp(-h / rrl_tau);
        scale = rrl_slew * rrl_tau;
        return scale * $asinh($sinh(value / scale) * $exp(-h / rrl_tau));
    endfunction

    // Senses the A-to-B edge, integrates it and holds the result; called
    // with the output carried to now and before the kicks of this event.
    task ripple_loop;
        if (steer_a_was === 1'b1 && steer_a !== 1'b1) begin
            v_sensed = v;
            sensing = 1;
        end
        if (steer_b_was === 1'b1 && steer_b !== 1'b1 && sensing) begin
            u = u + rrl_k * (v - v_sensed + rrl_edge0);
            sensing = 0;
        end
        if (rrl_sample === 1'b1 && sample_was !== 1'b1)
            u_before = u_held + rrl_droop * ($realtime - t_opened) * 1e-9;
        if (rrl_sample === 1'b1) begin
            u_held = u;
            t_opened = $realtime;
        end else if (sample_was === 1'b1) begin
            u_held = u + rrl_pedestal + rrl_overshoot * (u - u_before);
            t_opened = $realtime;
        end
        steer_a_was = steer_a;
        steer_b_was = steer_b;
        sample_was = rrl_sample;
        offset_held = rrl_on ? -(clamp(rrl_op + u_held + rrl_droop * ($realtime - t_opened) * 1e-9)
                                 - clamp(rrl_op)) / gm1 : 0.0;
    endtask

    function integer code_of(input logic [4:0] code);
        return $isunknown(code) ? 16 : code;
    endfunction

    // NOISE OVER ONE STEP OF h SECONDS
    // The white part is fresh for each step. A flicker process is held
    // between its own steps, which come at an eighth of its time constant:
    // each call steps the fastest processes that are due, from the fastest
    // down, and a slower one waits at most one step of a faster one.
    function real noise_over(input real h);
        integer k;
        real total, decay, now, since;
        if (!noise_on) return 0.0;
        // white: the mean over h of one-sided density en^2 has variance en^2 / (2 h)
        total = en_white * $sqrt(1.0 / (2.0 * h)) * gauss() + flicker_total;
        now = $realtime * 1e-9;
        for (k = poles - 1; k >= 0; k--) begin
            since = now - flicker_at[k];
            if (since < tau[k] / 8.0) break;
            decay = $exp(-since / tau[k]);
            flicker_total = flicker_total - flicker[k];
            flicker[k] = flicker[k] * decay + sigma[k] * $sqrt(1.0 - decay * decay) * gauss();
            flicker_total = flicker_total + flicker[k];
            flicker_at[k] = now;
        end
        return total;
    endfunction

    // STEP
    // Carries the output from the last event to now with the coefficients of
    // that interval, then takes the inputs that hold from now on. A change of
    // steering kicks the output first.
    task advance;
        real h, wp, wu, a, b, s_now, kick_off, kick_on;
        if (!ready) return;
        h = ($realtime - t_last) * 1e-9;
        if (h > 0.0) begin
            wp = 2.0 * PI * fp * speed_held;
            wu = a0 * wp;
            a = s_held == 0.0 ? 0.0
                : wu * s_held * (m_held * (vin_held + vres_held) + vos + offset_held + noise_over(h));
            b = wp + wu * s_held * m_held * r_held * beta_held;
            if (b * h > 1e-9 || b * h < -1e-9)
                v = a / b + (v - a / b) * $exp(-b * h);
            else
                v = v + (a - b * v) * h;
            u = leak(u, h);
        end
        ripple_loop();
        t_last = $realtime;
        m_gates = chopping();
        m_held = m_gates;
        s_now = steering();
        if (range_64 === 1'b0) begin
            beta_held = beta8[code_of(trim8)];
            speed_held = 1.0;
            r_held = r8;
            vres_held = vres8;
            kick_off = kick_off8;
            kick_on = kick_on8;
        end else begin
            beta_held = beta64[code_of(trim64)];
            speed_held = speed64;
            r_held = r64;
            vres_held = vres64;
            kick_off = kick_off64;
            kick_on = kick_on64;
        end
        if (s_now != s_held) begin
            v = v + kick_off * s_held + kick_on * s_now;
            s_held = s_now;
        end
        if (v > vsat) v = vsat;
        if (v < -vsat) v = -vsat;
        vin_held = vin;
        vout = v;
    endtask

    initial begin
        read_parameters();
        set_flicker();
        v = 0.0;
        t_last = $realtime;
        m_gates = 1.0;
        s_held = steering();
        steer_a_was = steer_a;
        steer_b_was = steer_b;
        sample_was = rrl_sample;
        ready = 1;
        advance();
        if (step_ns > 0.0)
            forever #(step_ns) advance();
    end

    always @(chop_a, chop_b, steer_a, steer_b, dump, rrl_sample, range_64, trim64, trim8, vin)
        advance();

endmodule
