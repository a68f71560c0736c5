// Real-number model of violet-chop, the chopper-stabilized bridge amplifier.
//
// The amplifier is one integrator seen from the bridge input. The first stage
// turns its input into a current, the output chopper steers that current into
// the Miller capacitors of the second stage, and the divider feeds a share of
// the output back to the second input pair:
//
//     x      = s * ( m * (vin + vres - r * beta * vout) + vos + n )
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
// The steering switches kick the output when they open and when they close:
// by KICK_OFF times the sign of the phase that ends and by KICK_ON times the
// sign of the phase that starts. A kick at the start of a dump is held until
// steering resumes, and the loop then takes both out. At tt without mismatch
// these kicks make most of the ripple.
//
// Between two events every coefficient is constant, so the model steps the
// equation exactly: vout(t + h) = vx + (vout(t) - vx) * exp(-b * h), with
// b = wp + wu * s * m * r * beta and vx = wu * s * (m * (vin + vres) + vos + n) / b.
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
// The differential output clips at +-VSAT, and an unknown trim code reads as
// 16. Every parameter defaults to the fit at tt of the model bench
// (benches/run_model.py; tools/commit_model_fit.py writes it in), and a
// plusarg of the same name in lower case overrides it at run time, for
// example +a0=2.6e6 +beta64_16=0.015625 +seed=3 +noise=0.
`timescale 1ns/1ps

module violet_chop_model #(
    // OPEN LOOP: from the bridge input to the output, held in phase A
    parameter real    A0        = 2622057.94,     // DC gain, V/V
    parameter real    FP        = 2.22048606,     // dominant pole, Hz
    parameter real    SPEED64   = 1.05173431,     // gain 64: held closed-loop bandwidth over one pole's
    // GM RATIO: feedback pair over bridge pair, in each range
    parameter real    R64       = 0.99990381,
    parameter real    R8        = 0.999903807,
    // OFFSET AND NOISE, referred to the bridge input
    parameter real    VOS       = 2.35421532e-12, // first-stage offset, V
    parameter real    VRES64    = -9.80733551e-08, // offset left by chopping, gain 64, V
    parameter real    VRES8     = 8.66415049e-08, // the same at gain 8, V
    // STEERING KICKS: at the output, times the sign of the phase that ends or starts
    parameter real    KICK_OFF64 = 0.00036021383,  // steering opens, gain 64, V
    parameter real    KICK_ON64  = -0.000273548995, // steering closes, gain 64, V
    parameter real    KICK_OFF8  = 0.000360130223, // the same at gain 8, V
    parameter real    KICK_ON8   = -4.29626209e-05,
    parameter real    EN_WHITE  = 1.88028877e-08, // V/rtHz
    parameter real    F_CORNER  = 8759.6853,      // flicker corner, Hz
    parameter real    FLICKER_SLOPE = 1.14,       // flicker density falls as 1 / f^FLICKER_SLOPE
    parameter real    FLICKER_LOW_HZ  = 1e-3,
    parameter real    FLICKER_HIGH_HZ = 1e7,
    parameter integer SEED      = 1,
    parameter integer NOISE     = 1,              // 0: noiseless
    // TIME STEP
    parameter real    STEP_NS   = 20.0,           // tick between input events; 0: none
    // OUTPUT
    parameter real    VSAT      = 3.0             // the differential output clips at +-VSAT, V
) (
    input  logic       chop_a, chop_b, steer_a, steer_b, dump,   // the sequencer's five phases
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
    integer seed, noise_on;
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
        if (!$value$plusargs("seed=%d", seed)) seed = SEED;
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = NOISE;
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
            a = s_held == 0.0 ? 0.0 : wu * s_held * (m_held * (vin_held + vres_held) + vos + noise_over(h));
            b = wp + wu * s_held * m_held * r_held * beta_held;
            if (b * h > 1e-9 || b * h < -1e-9)
                v = a / b + (v - a / b) * $exp(-b * h);
            else
                v = v + (a - b * v) * h;
        end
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
        ready = 1;
        advance();
        if (step_ns > 0.0)
            forever #(step_ns) advance();
    end

    always @(chop_a, chop_b, steer_a, steer_b, dump, range_64, trim64, trim8, vin)
        advance();

endmodule
